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
test`) on a clean clone of d50a63b with an empty HOME, 2026-12-21: 18.5 minutes on 8 cores, 97 CPU-minutes (user and
system time of `/usr/bin/time` around it). A second run on 9a80918 (docs and a schematic comment changed) gave the same
table in 22.3 minutes and 122 CPU-minutes on the same machine. The table
is written by `tools/results_table.py` from that run's `build/signoff/config_pomelo/spec/values.csv`, with each row's
state from signoff's own report. Each cell is the worst value at that corner over both ranges and, for rows with
mismatch samples, over the fixed-seed samples (20 for `inl`, `output_cm_error`, `output_offset` and
`fs_ratio_mismatch`, 10 for `function_mismatch`, 4 for `startup_mismatch`, all at tt, and `output_cm_error` and
`output_offset` at ss_cold as well). `glitch_*`, `output_*`, `*_mismatch`,
`function_typ_fs_*` and `inl_corners` are the project's own rows; `sfdr` and `noise_stretch` are stretch rows and
gate nothing. The datasheet (`docs/datasheet.md`) gives the same run's figures
as minimum, typical and maximum.

| row | limit | tt | ss_hot | ss_cold | ff_cold | from | state |
|---|---|---|---|---|---|---|---|
| ota_dc_gain | >= 90 dB | 144.505 | 140.253 | 141.745 | 146.759 | schematic | met |
| phase_margin | >= 60 deg | 73.8102 | 75.4661 | 77.8161 | 71.4781 | schematic | met |
| settling | <= 250 ns | 147.74 | 152.723 | 143.342 | 132.224 | schematic | met |
| noise | <= 80 nV/rtHz | 63.6579 | 73.0951 | 61.2989 | 58.5702 | schematic | met |
| inl | <= 1 LSB | 0.503852 | - | - | - | schematic | met |
| fs_ratio | 1.998 to 2.002 | 1.99995 | 1.99989 | 1.99992 | 1.99997 | schematic | met |
| supply_current | <= 1.4 mA | 1.00949 | - | - | - | schematic | met |
| sfdr | >= 66 dBc | 76.7 | 76.7 | 76.73 | 76.72 | schematic | stretch: met |
| noise_stretch | <= 50 nV/rtHz | 63.6579 | 73.0951 | 61.2989 | 58.5702 | schematic | stretch: missed |
| function_typ | <= 1 LSB | 0.1171 | - | - | - | schematic | met |
| function | <= 1 LSB | 0.0679802 | 0.0566618 | 0.0619762 | 0.081736 | schematic | met |
| full_scale_high | 1.568 to 1.632 V | 1.59818 | 1.59816 | 1.59809 | 1.59818 | schematic | met |
| full_scale_low | 0.784 to 0.816 V | 0.799109 | 0.799121 | 0.799075 | 0.799103 | schematic | met |
| cm_phase_margin | >= 45 deg | 68.0572 | 76.3753 | 76.3035 | 59.7768 | schematic | met |
| booster_p_phase_margin | >= 45 deg | 69.5903 | 71.8195 | 70.2669 | 67.3117 | schematic | met |
| booster_n_phase_margin | >= 45 deg | 80.5393 | 81.9695 | 80.6664 | 78.7356 | schematic | met |
| booster_p_cm_phase_margin | >= 45 deg | 64.404 | 67.5813 | 65.8863 | 59.8345 | schematic | met |
| booster_n_cm_phase_margin | >= 45 deg | 62.0042 | 65.4962 | 65.5524 | 58.7569 | schematic | met |
| booster_p_above_crossover | >= 1 | 3.28369 | 3.49396 | 3.48575 | 3.18136 | schematic | met |
| booster_p_below_p2 | >= 1 | 3.82719 | 4.26038 | 3.95273 | 3.37833 | schematic | met |
| booster_n_above_crossover | >= 1 | 2.6015 | 2.62659 | 2.81549 | 2.70351 | schematic | met |
| booster_n_below_p2 | >= 1 | 4.83079 | 5.66728 | 4.89372 | 3.97545 | schematic | met |
| startup | <= 10 us | 1.132 | 1.149 | 1.225 | 1.07 | schematic | met |
| model_settling | <= 15 % | 12.86 | - | - | - | schematic | met |
| logic_bench_failures | <= 0 | 0 | - | - | - | configured | met |
| logic_bench_checks | >= 100 | 1593 | - | - | - | configured | met |
| logic_reset | <= 0 | 0 | - | - | - | configured | met |
| flow_drc | <= 0 | 0 | - | - | - | configured | met |
| flow_antenna | <= 0 | 0 | - | - | - | configured | met |
| setup_slack_slow | >= 0 ns | 37.4584 | - | - | - | configured | met |
| setup_slack_fast | >= 0 ns | 38.9809 | - | - | - | configured | met |
| hold_slack_slow | >= 0 ns | 0.1159 | - | - | - | configured | met |
| hold_slack_fast | >= 0 ns | 0.1057 | - | - | - | configured | met |
| glitch_impulse | <= 0.6 nV s | 0.286108 | 0.411923 | 0.374722 | 0.19975 | schematic | met |
| glitch_peak | <= 40 mV | 15.0338 | 15.8718 | 18.6162 | 13.5798 | schematic | met |
| output_cm_error | -25 to 25 mV | 8.42284 | - | -7.73147 | - | schematic | met |
| output_offset | -10 to 10 mV | 4.79852 | - | 4.81332 | - | schematic | met |
| fs_ratio_mismatch | 1.998 to 2.002 | 1.99887 | - | - | - | schematic | met |
| startup_mismatch | <= 10 us | 0.7992 | - | - | - | schematic | met |
| function_mismatch | <= 1 LSB | 0.29493 | - | - | - | schematic | met |
| function_typ_fs_high | 1.568 to 1.632 V | 1.59819 | - | - | - | schematic | met |
| function_typ_fs_low | 0.784 to 0.816 V | 0.799107 | - | - | - | schematic | met |
| inl_corners | <= 1 LSB | 0.182369 | 0.153141 | 0.174475 | 0.21021 | schematic | met |

The project row `headroom` (least VDS − Vdsat over every stack device of the amplifier, configuration `schematic`)
is 82.2 mV at tt, 83.5 mV at ss_hot, 74.6 mV at ss_cold and 64.9 mV at ff_cold, and `headroom_mismatch` is at least
71.8, 63.5, 62.2 and 54.9 mV over 20 fixed-seed samples at each of those corners (same run). Over the 20 samples
the output common mode sits −6.6 to +8.4 mV from VCM at tt and −7.7 to +6.9 mV at ss_cold (sigma 4.1 and 4.0 mV),
and the offset is −4.2 to +4.8 mV and −4.4 to +4.8 mV (sigma 2.6 and 2.7 mV). Over the six crossings that the
specification's ranges allow beyond these corners every row is met (`docs/crossings.md`, `docs/crossings_table.md`,
schematic, `make crossings` on b8de489, 2026-12-21), the CM loop's phase margin at least 63.0°.

Where the margins are thinnest: the noise at ss_hot (73.1 of 80 nV/√Hz), the headroom under mismatch at ff_cold
(54.9 of 50 mV, ota_main's stage-1 sinks MNS), and the model's agreement (12.9 % of 15 %). The 50 nV/√Hz stretch
goal is missed at every corner. The glitch rows take the worst of the carries 127 ↔ 128, 255 ↔ 256 and 511 ↔ 512:
0.20 to 0.41 nV·s with a peak of 14 to 19 mV, the untrimmed 128 → 127 the worst edge. Each carry's final is the
level its hold settles to (the mean of its last 0.5 µs), which must lie within 0.4 mV of the code's DC point. The
major carry is set by the MIM delay trims on the ladders' two top legs (0.85 to 1.66 nV·s and 59 to 83 mV without
them). The function run with the sequencer's routed gates on transistors (`function_typ`, tt) deviates 0.117 LSB
from the endpoint lines, and its two spans (1.5982 and 0.7991 V) show that the sequencer switched the range; it is
the longest single job of CI. Every operating point is found by Newton from a starting guess that follows the corner
and the code (`make guesses`); no run log of the CI run shows ngspice's transient operating point. Every figure read
at a DC point is read only once a kicked transient from that same point has returned to it, every device of the
amplifier is in saturation there by at least 25 mV (its triode devices within their own windows), each booster's
output common mode lies within 100 mV of its reference, and at code 512 the point's offset and output common mode
lie within their rows' limits, because a latch can be stable.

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
| ota_main | 187.0 × 67.8 | 12676 | 1481 | `ota_dc_gain` 140.2 dB (ss_hot) | `docs/plots/ota_main_layout.png` |
| booster_p | 31.4 × 67.5 | 2117 | 276 | `booster_p_phase_margin` 68.7° (ff_cold) | `docs/plots/booster_p_layout.png` |
| booster_n | 45.5 × 69.4 | 3154 | 407 | `booster_n_phase_margin` 78.9° (ff_cold) | `docs/plots/booster_n_layout.png` |
| cmfb_main | 64.1 × 101.9 | 6533 | 410 | `cm_phase_margin` 60.0° (ff_cold) | `docs/plots/cmfb_main_layout.png` |

Each is clean in Magic's DRC and the kit's KLayout deck and matches its schematic in LVS (`signoff run
signoff/CELL.toml`, same run as the table).

### Planted faults

| fault | slip | caught by (same run) |
|---|---|---|
| `booster_n_straight` | booster_n wired straight instead of crossed | `ota_dc_gain` −88.2 to −31.8 dB at every corner |
| `ladder_msb_leg_length` | the MSB leg's upper unit at L = 112.91 µm instead of 121.91 µm | `inl_corners` (the model's INL from the ladder table) 9.52 to 9.56 LSB at every corner |
| `layout_booster_p_spine_short` | a metal3 spine one pitch off in booster_p's script | LVS of `booster_p.toml` |
| `seq_toggle_range` | the sequencer toggles range_hi instead of setting it to the request | `logic_bench_failures`: 8 |

## Commands

On a fresh machine of this kind (the EDA tools, OpenROAD-flow-scripts and the SKY130 kit installed, `signoff` on the
PATH):

    make sim        # the main job: the whole DAC at typical (amplifier cells extracted), a full-scale step and
                    # the function sequence with its 10 mismatch samples; prints the figures and writes
                    # build/sim/step.png (2.3 minutes on 8 cores, 9 CPU-minutes, after the netlists and layouts)
    make test       # what CI runs: the measurement-code tests, then `signoff run` on every configuration

`.ci/run` installs what these use (Debian packages, pytest), then runs `make test` and prints `signoff/pending`.
Other targets: `make netlist` (xschem → `build/netlist/`), `make layout` (the four Magic scripts →
`build/layout/`), `make flow` (the sequencer through the kit's stock OpenROAD flow → `build/flow/`, and its gate
netlist for ngspice → `build/netlist/pomelo_seq_gates.spice`), `make plots` (the datasheet's curves →
`docs/plots/`), `make crossings` (the crossings, outside CI → `docs/crossings_table.md`), `make benches`
(regenerates the code-sequence decks), `make guesses` (the starting guesses of the DC solution at each corner →
`benches/common/guess.sp` and the nodeset includes, to be run after any change to a schematic; `make test` fails
while they are stale), `make gmid`, `make clean`.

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
