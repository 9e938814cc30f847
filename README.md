# pomelo-dac

pomelo-dac is transistor-level IP for SKY130: a 10-bit fully differential voltage-output DAC with ±0.8 V and
±0.4 V differential ranges, on a 1.71–1.89 V supply from −40 to 125 °C. Its output amplifier is a gain-boosted
folded-cascode stage, sized by gm/Id, followed by an NMOS common-source stage; a full-scale step settles to 0.05 %
within 250 ns into 2 pF per output.

## Block diagram

```
 VREFP VREFN (bench, through 1 ohm + 100 nF)         fb_network (per side)                      amp
   |     |                                                                         +-------------------------+
 +-+-----+----+  LP   Ra = R/3      Rb = 2R/3                                      |  ota_main               |
 | r2r_ladder |---o---[ ]---o TP---[ ]---o OUTN     (Ca || Ra, Cb || Rb: lead)    |   stage 1: NMOS-input   |
 +------------+   |         |                                                    |   folded cascode,       |
 D[9:0] --------> +- sw_hi -+- sw_lo --> GP ------------------------------------> | INP  gain-boosted       |
 (kit buffers)      (NMOS Kelvin taps, body on the tap)                          |   stage 2: NMOS CS,     |
 +------------+   mirror image: LN, TN, Rb to OUTP      GN --------------------> | INN  Miller Cc + Rz     |
 | r2r_ladder |---- LN (references swapped: the complement)                      |  booster_p  booster_n   |
 +------------+                                                                  |  cmfb_main  bias_casc   |
 RANGE_HI: 1 = gate at L, gain 1 (+-0.8 V); 0 = gate at T, gain 1/2 (+-0.4 V)    | OUTP              OUTN  |
                                                                                 +---+---------------+-----+
 IBIAS (bench, 10 uA) --> bias_casc; VCM (bench, 0.9 V) --> cmfb_main                 +-- 2 pF        +-- 2 pF
```

Leaf cells (xschem schematics in `xschem/`): `r2r_ladder`, `fb_network`, `ota_main`, `booster_p`, `booster_n`,
`cmfb_main`, `bias_casc`. Hand-written SPICE above them: `spice/amp.spice` (`amp_core`, whose loops are on ports for
the benches' probes, and `amp`, which joins them) and `spice/pomelo_core.spice` (two ladders, the network, the amp).
The amplifier's four cells `ota_main`, `booster_p`, `booster_n` and `cmfb_main` are drawn in Magic by one script each
in `layout/` (`make layout`), clean in DRC (Magic and the kit's KLayout deck) and LVS, and every row simulates their
extracted netlists (capacitance only). Each cell's design note, with the reason for every size, is in `docs/blocks/`,
the review record in `doc/design_review.rst`, and the design failures in `docs/failures.md`. The gm/Id curves of the
kit's devices (`make gmid`, tt, 27 °C, schematic) are in `docs/plots/gmid.png`.

## Results

Every binding row that has its part built is met at all four locked corners, and so is every project row. The four
amplifier cells (ota_main, booster_p, booster_n, cmfb_main) are simulated as their extracted netlists (Magic,
capacitance only) in every row; the ladders, the feedback network and the bias stay schematics with junction areas
and estimated wire loads, and signoff labels such a mixed run "schematic" in the table's `from` column. The figures
come from `signoff run signoff/pomelo.toml` as `.ci/run` calls it (`make test`) on a clean clone of f27ae63 (62 minutes on 8 cores, 388 CPU-minutes),
2026-12-20; the table is written by `tools/results_table.py` from that run's
`build/signoff/config_pomelo/spec/values.csv`. Each cell is the worst value at that corner over both ranges and,
for rows with mismatch samples, over the fixed-seed samples at tt (20 for `inl`, `output_cm_error`, `output_offset`
and `fs_ratio_mismatch`, 10 for `function_mismatch`, 4 for `startup_mismatch`). The verdict is SIGNOFF OPEN: the rows
with no value belong to parts not built yet (`signoff/pending`). `glitch_*`, `output_*`, `*_mismatch` are the
project's own rows; `sfdr` and `noise_stretch` are stretch rows and gate nothing.

| row | limit | tt | ss_hot | ss_cold | ff_cold | from | state |
|---|---|---|---|---|---|---|---|
| ota_dc_gain | >= 90 dB | 143.718 | 138.931 | 141.759 | 145.516 | schematic | met |
| phase_margin | >= 60 deg | 75.9318 | 77.7545 | 80.3565 | 73.0688 | schematic | met |
| settling | <= 250 ns | 122.073 | 145.282 | 139.656 | 127.863 | schematic | met |
| noise | <= 80 nV/rtHz | 63.8375 | 73.4526 | 61.7121 | 58.5259 | schematic | met |
| inl | <= 1 LSB | 0.391088 | - | - | - | schematic | met |
| fs_ratio | 1.998 to 2.002 | 1.99995 | 1.99989 | 2.00002 | 2.00015 | schematic | met |
| supply_current | <= 1.4 mA | 0.976221 | - | - | - | schematic | met |
| sfdr | >= 66 dBc | - | - | - | - | - | no value: part not built (pending) |
| noise_stretch | <= 50 nV/rtHz | 63.8375 | 73.4526 | 61.7121 | 58.5259 | schematic | stretch: missed |
| function_typ | <= 1 LSB | 0.171651 | - | - | - | schematic | met |
| function | <= 1 LSB | 0.067981 | 0.0566615 | 0.0619754 | 0.0817313 | schematic | met |
| full_scale_high | 1.568 to 1.632 V | 1.59818 | 1.59816 | 1.59809 | 1.59818 | schematic | met |
| full_scale_low | 0.784 to 0.816 V | 0.799108 | 0.799122 | 0.799075 | 0.799102 | schematic | met |
| cm_phase_margin | >= 45 deg | 68.9649 | 74.0471 | 84.5814 | 61.2951 | schematic | met |
| booster_p_phase_margin | >= 45 deg | 69.518 | 71.7614 | 70.3734 | 67.1865 | schematic | met |
| booster_n_phase_margin | >= 45 deg | 80.3757 | 81.9031 | 80.6901 | 78.6475 | schematic | met |
| booster_p_cm_phase_margin | >= 45 deg | 63.8066 | 66.9951 | 64.8863 | 59.3854 | schematic | met |
| booster_n_cm_phase_margin | >= 45 deg | 65.7737 | 69.8037 | 69.8554 | 62.6629 | schematic | met |
| booster_p_above_crossover | >= 1 | 3.19527 | 3.39584 | 3.37784 | 3.09544 | schematic | met |
| booster_p_below_p2 | >= 1 | 3.97068 | 4.4166 | 4.11591 | 3.49861 | schematic | met |
| booster_n_above_crossover | >= 1 | 2.48632 | 2.49849 | 2.64845 | 2.56281 | schematic | met |
| booster_n_below_p2 | >= 1 | 5.10289 | 6.00285 | 5.24944 | 4.22573 | schematic | met |
| startup | <= 10 us | 0.9758 | 0.9748 | 1.015 | 0.9764 | schematic | met |
| model_settling | <= 15 % | - | - | - | - | - | no value: part not built (pending) |
| logic_bench_failures | <= 0 | - | - | - | - | - | no value: part not built (pending) |
| logic_bench_checks | >= 100 | - | - | - | - | - | no value: part not built (pending) |
| logic_reset | <= 0 | - | - | - | - | - | no value: part not built (pending) |
| flow_drc | <= 0 | - | - | - | - | - | no value: part not built (pending) |
| flow_antenna | <= 0 | - | - | - | - | - | no value: part not built (pending) |
| setup_slack_slow | >= 0 ns | - | - | - | - | - | no value: part not built (pending) |
| setup_slack_fast | >= 0 ns | - | - | - | - | - | no value: part not built (pending) |
| hold_slack_slow | >= 0 ns | - | - | - | - | - | no value: part not built (pending) |
| hold_slack_fast | >= 0 ns | - | - | - | - | - | no value: part not built (pending) |
| glitch_impulse | <= 2.5 nV s | 1.1452 | 1.66008 | 1.4998 | 0.853552 | schematic | met |
| glitch_peak | <= 100 mV | 66.6499 | 71.3464 | 82.5112 | 59.0265 | schematic | met |
| output_cm_error | -25 to 25 mV | -18.5815 | - | - | - | schematic | met |
| output_offset | -10 to 10 mV | 3.76871 | - | - | - | schematic | met |
| fs_ratio_mismatch | 1.998 to 2.002 | 2.00069 | - | - | - | schematic | met |
| startup_mismatch | <= 10 us | 0.3057 | - | - | - | schematic | met |
| function_mismatch | <= 1 LSB | 0.358413 | - | - | - | schematic | met |

The project row `headroom` (least VDS − Vdsat over every stack device of the amplifier, configuration `schematic`)
is 71.8 mV at tt, 51.2 mV at ss_hot, 56.7 mV at ss_cold and 58.7 mV at ff_cold, and at least 55.6 mV over 20
mismatch samples at tt. Over the six crossings that the specification's ranges allow beyond these corners every
row is met (`docs/crossings.md`, `docs/crossings_table.md`, schematic, `make crossings`, 2026-12-20).

Where the margins are thinnest: the noise at ss_hot (73.5 of 80 nV/√Hz), the headroom at ss_hot (51.2 of 50 mV) and
the output common-mode error under mismatch (−18.6 mV worst of 20, sigma 7.6 mV; limit ±25 mV). The 50 nV/√Hz stretch goal is missed at
every corner. The major-carry glitch (511 ↔ 512) is 0.85 to 1.66 nV·s with a peak of 59 to 83 mV: it is the
ladders' own, the MSB's leg reaching the ladder node before the lower bits' change arrives through the ladders'
distributed capacitance, and it is not mended (`signoff/pending`). The full-scale step's wrong-way kick is 1.8 mV
at tt (17 mV with the earlier lead caps). At −40 °C every operating point is found by ngspice's transient operating
point; each bench proves its point by a kicked transient and says so in a note.

`docs/plots/step.png` (written by `make sim`, tt, amplifier cells extracted, 2026-12-20) shows the full-scale step
in both directions: about 90 ns of slewing, then the linear tail; settling takes 122 ns.

Conditions of every figure: VREFP = 1.4 V and VREFN = 0.6 V, each from a source of 1 Ω with 100 nF at the pins;
IBIAS = 10 µA; VCM = 0.9 V; 2 pF on each output; digital inputs from kit buffers (sky130_fd_sc_hd__buf_2). The
reference source resistance matters: with 10 Ω the ladders' code-dependent current gives 1.81 LSB of INL at tt
(`inl` bench with 10 Ω, no mismatch) against 0.18 LSB at 1 Ω.

### Drawn cells

| cell | size (µm) | area (µm²) | extracted wiring (fF) | its row, worst of the four corners (extracted) | picture |
|---|---|---|---|---|---|
| ota_main | 187.0 × 67.8 | 12676 | 1481 | `ota_dc_gain` 138.9 dB (ss_hot) | `docs/plots/ota_main_layout.png` |
| booster_p | 31.4 × 67.5 | 2117 | 276 | `booster_p_phase_margin` 68.5° (ff_cold) | `docs/plots/booster_p_layout.png` |
| booster_n | 37.3 × 67.4 | 2510 | 356 | `booster_n_phase_margin` 78.8° (ff_cold) | `docs/plots/booster_n_layout.png` |
| cmfb_main | 35.6 × 101.5 | 3617 | 291 | `cm_phase_margin` 61.7° (ff_cold) | `docs/plots/cmfb_main_layout.png` |

Each is clean in Magic's DRC and the kit's KLayout deck and matches its schematic in LVS (`signoff run
signoff/CELL.toml`, same run as the table). The planted layout fault `layout_booster_p_spine_short` (a metal3 spine
one pitch off, shorting booster_p's folding node to its output) fails LVS; the planted circuit fault
`booster_n_straight` fails `ota_dc_gain` at every corner (about −35 dB, measured at the state the circuit latches
in).

## Commands

On a fresh machine of this kind (the EDA tools, OpenROAD-flow-scripts and the SKY130 kit installed, `signoff` on the
PATH):

    make sim        # the main job: the whole DAC at typical (amplifier cells extracted), a full-scale step and
                    # the function sequence; prints the figures and writes build/sim/step.png
    make test       # what CI runs: the measurement-code tests, then `signoff run` on every configuration

`.ci/run` installs what these use (Debian packages, pytest), then runs `make test` and prints `signoff/pending`.
Other targets: `make netlist` (xschem → `build/netlist/`), `make layout` (the four Magic scripts →
`build/layout/`), `make flow` (the sequencer through the kit's stock OpenROAD flow → `build/flow/`, and its gate
netlist for ngspice → `build/netlist/pomelo_seq_gates.spice`), `make plots` (the datasheet's curves →
`docs/plots/`), `make crossings` (the crossings, outside CI → `docs/crossings_table.md`), `make benches`
(regenerates the code-sequence decks), `make gmid`, `make clean`.

## Sign-off

The project needs `signoff`, the project's sign-off command. Only a last line of **SIGNOFF PASS** is signed off.
While rows or parts stand in `signoff/pending`, the verdict is SIGNOFF OPEN; CI fails on SIGNOFF FAIL or SIGNOFF
ERROR. `make test` runs every configuration in `signoff/`:

| configuration | kind | what it holds |
|---|---|---|
| `pomelo.toml` | models | every row of the specification (`signoff/pomelo.limits.toml`, an equal copy of the lock) and the project's own rows, at the locked corners (tt; ss at 1.71 V and 125 °C; ss at 1.71 V and −40 °C; ff at 1.89 V and −40 °C), with the four drawn cells extracted |
| `ota_main.toml`, `booster_p.toml`, `booster_n.toml`, `cmfb_main.toml` | analog | one drawn cell each: DRC, LVS, extraction and one row on the extracted netlist; `booster_p.toml` holds the layout fault |
| `schematic.toml` | models | the rows that read device operating points by name (`headroom`), on schematics, because extraction renumbers devices |

`signoff/crossings/crossings.toml` holds the crossings' runs (`make crossings`, outside CI).

## Layout of the tree

`xschem/` leaf schematics · `spice/` levels above · `layout/` Magic scripts of the drawn cells · `rtl/` the range
sequencer · `flow/` its OpenROAD flow script, constraints, report reader and gate-netlist writer · `benches/` decks,
their shared includes (`benches/common/`), the measurement code (`benches/measure.py`, `benches/post.py`) and the
start-up bench · `model/` the real-number model, its fitting code and bench, and the INL bench · `tb/` the model's
and the sequencer's test benches and reset test · `tools/` gm/Id characterisation, `make sim`, `make plots`, the
results and datasheet tables and layout pictures · `signoff/` configurations, locked copies, pending list · `tests/`
tests of the measurement, fitting, report and plotting code, `cases/`, `faults/` · `doc/` the design review record ·
`docs/` the datasheet, block notes, the model's note, crossings, design failures, recorded attempts, plots.
