# pomelo-dac

pomelo-dac is transistor-level IP for SKY130: a 10-bit fully differential voltage-output DAC with ±0.8 V and
±0.4 V differential ranges, on a 1.71–1.89 V supply from −40 to 125 °C. Its output amplifier is a gain-boosted
folded-cascode stage, sized by gm/Id, followed by an NMOS common-source stage; a full-scale step settles to 0.05 %
within 250 ns into 2 pF per output. A range sequencer in the kit's standard cells (`rtl/pomelo_seq.sv`) changes range
with the ladders parked at midscale, and a real-number SystemVerilog model (`model/pomelo_dac.sv`) serves chip
simulations. The datasheet is `docs/datasheet.md`.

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

Every binding row is met at all four locked corners, and so is every project row: `signoff run signoff/pomelo.toml`
ends in SIGNOFF PASS. The four amplifier cells (ota_main, booster_p, booster_n, cmfb_main) are simulated as their
extracted netlists (Magic, capacitance only) in every row; the ladders, the feedback network and the bias stay
schematics with junction areas and estimated wire loads, and signoff labels such a mixed run "schematic" in the
table's `from` column ("configured" for the sequencer's RTL and flow rows). The figures come from `.ci/run` (`make
test`) on a clean clone of 62f7ae5 with an empty HOME, 2026-12-21: 33 minutes on 8 cores, 199 CPU-minutes. The table
is written by `tools/results_table.py` from that run's `build/signoff/config_pomelo/spec/values.csv`, with each row's
state from signoff's own report. Each cell is the worst value at that corner over both ranges and, for rows with
mismatch samples, over the fixed-seed samples at tt (20 for `inl`, `output_cm_error`, `output_offset` and
`fs_ratio_mismatch`, 10 for `function_mismatch`, 4 for `startup_mismatch`). `glitch_*`, `output_*`, `*_mismatch`,
`function_typ_fs_*` and `inl_corners` are the project's own rows; `sfdr` and `noise_stretch` are stretch rows and
gate nothing. The datasheet (`docs/datasheet.md`) gives the same run's figures
as minimum, typical and maximum.

| row | limit | tt | ss_hot | ss_cold | ff_cold | from | state |
|---|---|---|---|---|---|---|---|
| ota_dc_gain | >= 90 dB | 143.718 | 138.931 | 141.62 | 145.527 | schematic | met |
| phase_margin | >= 60 deg | 74.1908 | 75.8965 | 78.5422 | 71.7643 | schematic | met |
| settling | <= 250 ns | 144.478 | 152.288 | 144.967 | 131.359 | schematic | met |
| noise | <= 80 nV/rtHz | 63.8378 | 73.4532 | 61.7132 | 58.5257 | schematic | met |
| inl | <= 1 LSB | 0.503852 | - | - | - | schematic | met |
| fs_ratio | 1.998 to 2.002 | 1.99995 | 1.99989 | 1.99983 | 1.99989 | schematic | met |
| supply_current | <= 1.4 mA | 0.976221 | - | - | - | schematic | met |
| sfdr | >= 66 dBc | 76.7 | 76.7 | 76.73 | 76.72 | schematic | stretch: met |
| noise_stretch | <= 50 nV/rtHz | 63.8378 | 73.4532 | 61.7132 | 58.5257 | schematic | stretch: missed |
| function_typ | <= 1 LSB | 0.117035 | - | - | - | schematic | met |
| function | <= 1 LSB | 0.0679804 | 0.0566611 | 0.0619761 | 0.0817372 | schematic | met |
| full_scale_high | 1.568 to 1.632 V | 1.59818 | 1.59816 | 1.59809 | 1.59818 | schematic | met |
| full_scale_low | 0.784 to 0.816 V | 0.799108 | 0.799122 | 0.799075 | 0.799102 | schematic | met |
| cm_phase_margin | >= 45 deg | 68.9871 | 74.0774 | 84.6618 | 61.3522 | schematic | met |
| booster_p_phase_margin | >= 45 deg | 69.575 | 71.8082 | 70.357 | 67.2657 | schematic | met |
| booster_n_phase_margin | >= 45 deg | 80.3767 | 81.9042 | 80.5799 | 78.4801 | schematic | met |
| booster_p_cm_phase_margin | >= 45 deg | 63.8071 | 66.9958 | 64.8742 | 59.3817 | schematic | met |
| booster_n_cm_phase_margin | >= 45 deg | 65.773 | 69.8035 | 69.8772 | 62.6752 | schematic | met |
| booster_p_above_crossover | >= 1 | 3.2699 | 3.47508 | 3.50052 | 3.15915 | schematic | met |
| booster_p_below_p2 | >= 1 | 3.94563 | 4.39275 | 4.08497 | 3.42282 | schematic | met |
| booster_n_above_crossover | >= 1 | 2.53869 | 2.55186 | 2.74833 | 2.59688 | schematic | met |
| booster_n_below_p2 | >= 1 | 5.08208 | 5.98199 | 5.20298 | 4.16392 | schematic | met |
| startup | <= 10 us | 0.9758 | 0.9748 | 1.056 | 0.9766 | schematic | met |
| model_settling | <= 15 % | 10.2 | - | - | - | schematic | met |
| logic_bench_failures | <= 0 | 0 | - | - | - | configured | met |
| logic_bench_checks | >= 100 | 1593 | - | - | - | configured | met |
| logic_reset | <= 0 | 0 | - | - | - | configured | met |
| flow_drc | <= 0 | 0 | - | - | - | configured | met |
| flow_antenna | <= 0 | 0 | - | - | - | configured | met |
| setup_slack_slow | >= 0 ns | 37.4584 | - | - | - | configured | met |
| setup_slack_fast | >= 0 ns | 38.9809 | - | - | - | configured | met |
| hold_slack_slow | >= 0 ns | 0.1159 | - | - | - | configured | met |
| hold_slack_fast | >= 0 ns | 0.1057 | - | - | - | configured | met |
| glitch_impulse | <= 0.6 nV s | 0.285375 | 0.411155 | 0.373354 | 0.380894 | schematic | met |
| glitch_peak | <= 40 mV | 14.9056 | 15.8006 | 18.374 | 13.3616 | schematic | met |
| output_cm_error | -25 to 25 mV | -19.3303 | - | - | - | schematic | met |
| output_offset | -10 to 10 mV | 5.06515 | - | - | - | schematic | met |
| fs_ratio_mismatch | 1.998 to 2.002 | 1.99894 | - | - | - | schematic | met |
| startup_mismatch | <= 10 us | 0.3729 | - | - | - | schematic | met |
| function_mismatch | <= 1 LSB | 0.295012 | - | - | - | schematic | met |
| function_typ_fs_high | 1.568 to 1.632 V | 1.5982 | - | - | - | schematic | met |
| function_typ_fs_low | 0.784 to 0.816 V | 0.799107 | - | - | - | schematic | met |
| inl_corners | <= 1 LSB | 0.182369 | 0.153141 | 0.174475 | 0.21021 | schematic | met |

The project row `headroom` (least VDS − Vdsat over every stack device of the amplifier, configuration `schematic`)
is 71.8 mV at tt, 51.2 mV at ss_hot, 56.7 mV at ss_cold and 58.7 mV at ff_cold, and at least 57.7 mV over 20
mismatch samples at tt. Over the six crossings that the specification's ranges allow beyond these corners every
row is met (`docs/crossings.md`, `docs/crossings_table.md`, schematic, `make crossings` on 9a4a61b, 2026-12-21).

Where the margins are thinnest: the noise at ss_hot (73.5 of 80 nV/√Hz), the headroom at ss_hot (51.2 of 50 mV), the
output common-mode error under mismatch (−19.3 mV worst of 20, sigma 6.5 mV; limit ±25 mV) and without mismatch at
ss_cold (−20.7 mV in the low range, the `loop` bench's operating point), and the model's agreement (10.2 % of 15 %).
The 50 nV/√Hz stretch goal is missed at every corner. The glitch rows take the worst of the carries 127 ↔ 128,
255 ↔ 256 and 511 ↔ 512: 0.29 to 0.41 nV·s with a peak of 13 to 18 mV. The untrimmed 128 → 127 is the worst edge
except at ff_cold, where 256 → 255 reads 0.38 nV·s, most of it a 67 µV offset between the settled transient and the
DC point of code 255, integrated over the 5 µs hold. The major carry alone is 0.12 to 0.27 nV·s with a peak of 7 to
17 mV, set by the MIM delay trims on the ladders' two top legs (0.85 to 1.66 nV·s and 59 to 83 mV without them). The
function run with the sequencer's routed gates on transistors (`function_typ`, tt) deviates 0.117 LSB from the
endpoint lines, and its two spans (1.5982 and 0.7991 V) show that the sequencer switched the range; it is the longest
single job of CI (about 22 minutes). At −40 °C every operating point is found by ngspice's transient operating point
(`signoff/pending`, `amp_convergence_cold`, three attempts in `docs/attempts/`). Every figure read at a DC point is
read only once a kicked transient from that same point has returned to it, and at code 512 only when the point's
offset and output common mode lie within their rows' limits, because a latch can be stable.

`docs/plots/fs_step.png` (written by `make plots`, tt, amplifier cells extracted, 2026-12-21) shows the full-scale step
in both directions: about 90 ns of slewing, then the linear tail; settling takes 144.5 ns. The datasheet shows the
other curves.

Conditions of every figure: VREFP = 1.4 V and VREFN = 0.6 V, each from a source of 1 Ω with 100 nF at the pins;
IBIAS = 10 µA; VCM = 0.9 V; 2 pF on each output; digital inputs from kit buffers (sky130_fd_sc_hd__buf_2), or from the
sequencer's gates in `func_typ`. The reference source resistance matters: with 10 Ω the ladders' code-dependent current
gives 1.81 LSB of INL at tt (`inl` bench with 10 Ω, no mismatch) against 0.18 LSB at 1 Ω.

### Drawn cells

| cell | size (µm) | area (µm²) | extracted wiring (fF) | its row, worst of the four corners (extracted) | picture |
|---|---|---|---|---|---|
| ota_main | 187.0 × 67.8 | 12676 | 1481 | `ota_dc_gain` 138.9 dB (ss_hot) | `docs/plots/ota_main_layout.png` |
| booster_p | 31.4 × 67.5 | 2117 | 276 | `booster_p_phase_margin` 68.6° (ff_cold) | `docs/plots/booster_p_layout.png` |
| booster_n | 37.3 × 67.4 | 2510 | 356 | `booster_n_phase_margin` 78.8° (ff_cold) | `docs/plots/booster_n_layout.png` |
| cmfb_main | 35.6 × 101.5 | 3617 | 291 | `cm_phase_margin` 61.8° (ff_cold) | `docs/plots/cmfb_main_layout.png` |

Each is clean in Magic's DRC and the kit's KLayout deck and matches its schematic in LVS (`signoff run
signoff/CELL.toml`, same run as the table).

### Planted faults

| fault | slip | caught by (same run) |
|---|---|---|
| `booster_n_straight` | booster_n wired straight instead of crossed | `ota_dc_gain` −34.7 to −36.8 dB at every corner |
| `ladder_msb_leg_length` | the MSB leg's upper unit at L = 112.91 µm instead of 121.91 µm | `inl_corners` (the model's INL from the ladder table) 9.5 LSB at every corner |
| `layout_booster_p_spine_short` | a metal3 spine one pitch off in booster_p's script | LVS of `booster_p.toml` |
| `seq_toggle_range` | the sequencer toggles range_hi instead of setting it to the request | `logic_bench_failures`: 8 |

## Commands

On a fresh machine of this kind (the EDA tools, OpenROAD-flow-scripts and the SKY130 kit installed, `signoff` on the
PATH):

    make sim        # the main job: the whole DAC at typical (amplifier cells extracted), a full-scale step and
                    # the function sequence with its 10 mismatch samples; prints the figures and writes
                    # build/sim/step.png (about 4 minutes on 8 cores, 15 CPU-minutes, after the netlists and layouts)
    make test       # what CI runs: the measurement-code tests, then `signoff run` on every configuration

`.ci/run` installs what these use (Debian packages, pytest), then runs `make test` and prints `signoff/pending`.
Other targets: `make netlist` (xschem → `build/netlist/`), `make layout` (the four Magic scripts →
`build/layout/`), `make flow` (the sequencer through the kit's stock OpenROAD flow → `build/flow/`, and its gate
netlist for ngspice → `build/netlist/pomelo_seq_gates.spice`), `make plots` (the datasheet's curves →
`docs/plots/`), `make crossings` (the crossings, outside CI → `docs/crossings_table.md`), `make benches`
(regenerates the code-sequence decks), `make gmid`, `make clean`.

## Sign-off

The project needs `signoff`, the project's sign-off command. Only a last line of **SIGNOFF PASS** is signed off.
signoff reads the rows of `signoff/pending` whose keys name a configuration and a check (`pomelo:spec:ROW`): a row
that fails under such a key turns the verdict into SIGNOFF OPEN. The rows whose keys have no colon are the project's
own list of parts not built and goals not met, which signoff prints and does not judge, so a run can end in SIGNOFF
PASS while they stand. CI fails on SIGNOFF FAIL or SIGNOFF ERROR. In the run of the table every configuration ends in SIGNOFF PASS. `make test` runs every configuration in `signoff/`:

| configuration | kind | what it holds |
|---|---|---|
| `pomelo.toml` | models | every row of the specification (`signoff/pomelo.limits.toml`, an equal copy of the lock) and the project's own rows, at the locked corners (tt; ss at 1.71 V and 125 °C; ss at 1.71 V and −40 °C; ff at 1.89 V and −40 °C), with the four drawn cells extracted; the model's bench, the sequencer's bench, reset test and flow rows; three of the four planted faults |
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
