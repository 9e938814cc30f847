# pomelo-dac: review table

Each finding of the design review of the plan (pomelo-dac: design review) and of the second review of the plan, with
the bench, row or test that covers it and its figure at the typical corner. Figures are from the schematic, from
`signoff run signoff/pomelo.toml` through `.ci/run` on a clean clone of commit 0e7e1bf (2026-12-20), unless the line says
otherwise; the corner
figures are in the README's table.

## Design review of the plan

| finding | what covers it | figure at tt (schematic) |
|---|---|---|
| P0 single-stage amplifier inside a resistive network | ota_main is two-stage (boosted folded cascode, then an NMOS common source, Miller Cc + Rz); rows `ota_dc_gain` (bench `openloop`, gain at the amp pins with the real load) and `fs_ratio` (bench `ratio`) | gain_db = 145.0 dB; fs_ratio = 1.99995 |
| R1 summing-node pole from the input pair that noise needs | R = 10 kOhm; MIM lead caps across Ra and Rb in fb_network (Ra Ca = Rb Cb); bench `loop` prints the loop's PM in each range and `f_in_mhz`; row `noise` | PM 91.6 deg high range, 87.5 deg low range; noise 64.3 nV/rtHz |
| R2 range-tap switches in a dead zone | NMOS-only tap switches in fb_network, body tied to the tap node; rows `phase_margin` and `noise` at ss_cold | tap Ron 89 / 80 Ohm tt, 457 / 345 Ohm ss_cold (fb_network design note) |
| R3 main common-mode loop above the output pole | cmfb_main: degenerated low-gain error pair mirrored into stage 1's sinks; row `cm_phase_margin` (bench `cmloop`, Middlebrook probe at the amp outputs) | PM 78.0 deg, f_cm 9.2 MHz |
| R4 start-up latch with both outputs at a rail | sinks plus CM trim take 225-265 uA against 191 uA folding sources (ota_main design note); row `startup` (bench `startup`: supply ramp and restarts from each forced state of the review, both ranges) | see the README's table |
| R5 loop benches cannot excite the loop through the top cell | `openloop`, `loop`, `cmloop`, `boost` build the DAC from two r2r_ladder, fb_network and amp_core (spice/amp.spice), whose loops are on ports, with the source or probe in series at the amp's pins | - |
| R6 booster sign and bias pins | crossed wiring in amp_core (spice/amp.spice); booster ports VBNC/VBPC; rows `booster_n_phase_margin`, `booster_p_phase_margin` (bench `boost`: a loop that is positive feedback at DC reads a margin of 0 or less); planted fault `booster_n_straight` (booster_n wired straight) fails `ota_dc_gain` | crossed: gain_db = 145.0 dB, booster loops 74 / 85 deg. Straight: at ss_cold and ff_cold the operating point latches and gain_db reads -31.9 / -34.1 dB; at tt the DC solution sits on the unstable equilibrium, gain_db still reads 146.6 dB and the booster_n loop -94.6 deg. A DC-based bench can sit on an unstable equilibrium: the loop benches, not the gain alone, show a wrong sign. |
| R7 headroom with the kit's PMOS threshold | NMOS common-source stage 2; booster_p's output a single NMOS sink; project row `headroom` (least VDS - Vdsat, codes 0, 512, 1023) | margin_mv = 77.6 at code 512 (booster_n's output loads ML1/ML2); 51.6 at ss_cold |
| R8 slow doublet could pass settling; booster window ungated | `settle` judges against the DC operating point of each final code, holds 2.5 us; `boost` measures both booster loops, fc in both ranges and p2 in one run; rows `booster_*_above_crossover`, `booster_*_below_p2` | t_settle 176 / 179 ns; UGF/fc 3.28 (P) 2.14 (N); p2/UGF 3.85 (P) 5.90 (N) |

## Second review of the plan (cases found by reading; each was run as said)

| case | finding | what was run, and what covers it |
|---|---|---|
| 1 the reference source impedance adds INL that summed bit weights cannot see | held | The inl bench first summed bit weights; at 1 Ohm its `superposition_lsb` (sum of single-bit steps against each code's own DC run) is 0.60 LSB at tt, almost all of it the code-dependent drop on the shared references. With the plan's 10 Ohm the `inl` bench gives 1.81 LSB at tt without mismatch (0.18 LSB at 1 Ohm). The benches feed the references through 1 Ohm (the limit the datasheet will state at the pins), and the inl bench runs every code of both ladders on the shared references (1024 operating points a sample) so the model's ladder table holds that drop. Row `inl`. |
| 2 the sequencer acts on a change of range_in | not built yet | The sequencer is not built. Its rule, written into its pending entry: a sequence starts whenever the registered range request differs from range_hi (after reset, and again at the end of each sequence), and range_hi is set to the request, never toggled; its bench must hold range_in at 0 through reset and reverse a request while busy. |
| 3 the common-mode loop cannot pull the amplifier out of the state with both outputs low | held | The first cut of ota_main/cmfb_main latched with both outputs at 0 V (design failures). Fixed: folding sources 191 uA, sinks with the CM trim at full range 225-265 uA. Row `startup`, cases `out_low` in both ranges. |
