pomelo-dac design review record
===============================

One row per finding of the reviews of the design: of the plan (P0, R1 to R8), the second review of the plan (cases
1 to 3), the review of the first landing (L1 to L9), the review of the plan for the drawn core (D1 to D5) and the
review of the signed-off 10-bit DAC (S1 to S15, and its lesser points) and the review of the proven-points landing
(V1 to V5; its V6 and V7, on the datasheet, are open). Each
row gives the failing case, its severity, the fix or the reason for none, and the test, bench or run that covers it.
Figures are from the schematic unless marked extracted (ota_main, booster_p, booster_n and cmfb_main drawn in Magic,
capacitance extracted); the run that gave them is named in the last section.

Severity: *high* breaks a binding row or the function; *medium* erodes a margin that extraction or a corner would
take; *low* misleads a reader or a bench without changing the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - P0
     - A single folded-cascode stage drives the ~2R feedback string: loaded gain about 30 dB, range-dependent gain
       error about 1 %.
     - high
     - ota_main is two-stage: boosted folded cascode, then an NMOS common source with Miller Cc and Rz.
     - Rows ``ota_dc_gain`` (bench ``openloop``, gain at the amp pins with the real load) and ``fs_ratio``.
       Worst 138.9 dB (ss_hot); fs_ratio 1.99983 to 1.99995.
   * - R1
     - The input pair that noise needs puts a summing-node pole at 17 to 60 MHz against an 18 to 24 MHz crossover.
     - high
     - R = 10 kOhm; MIM lead caps across Ra and Rb (Ra Ca = Rb Cb).
     - Bench ``loop`` prints the feedback factor's -3 dB frequency ``f_in_mhz``; rows ``phase_margin`` and
       ``noise``. Worst phase margin 71.8 deg (ff_cold); noise 73.5 nV/rtHz at ss_hot.
   * - R2
     - Range-tap switches in a dead zone at 0.93 to 0.95 V: Ron 10 to 150 kOhm at ss_cold.
     - high
     - NMOS-only tap switches with the body on the tap node.
     - Rows ``phase_margin`` and ``noise`` at ss_cold. ss_cold: 78.5 deg, 61.7 nV/rtHz.
   * - R3
     - The main common-mode loop crosses above the output pole when its error amplifier has gain.
     - high
     - Degenerated low-gain error pair mirrored into stage 1's sinks.
     - Row ``cm_phase_margin`` (bench ``cmloop``). Worst 61.4 deg (ff_cold); 61.8 deg with cmfb_main alone extracted.
   * - R4
     - With both outputs at a rail the string holds the input pair off, a stable latch.
     - high
     - CM trim range above the folding current; start-up restarts from forced states.
     - Row ``startup`` (supply ramp and eight forced states, both ranges); row ``startup_mismatch``. Worst 1.056 us (ss_cold); 0.37 us over 4 samples, latch cases.
   * - R5
     - AC on a reference is pure common mode at code 512, so a loop bench built on pomelo_core measures rounding.
     - medium
     - The loop benches build the DAC from the leaf cells, with the probe in series at the amp's pins.
     - Benches ``openloop``, ``loop``, ``cmloop``, ``boost`` (benches/common/loop_build.sp).
   * - R6
     - A booster wired straight is positive feedback and latches the cascode gates.
     - high
     - Crossed wiring in amp_core; booster ports VBNC and VBPC.
     - Rows ``booster_n_phase_margin`` and ``booster_p_phase_margin``; planted fault ``booster_n_straight``,
       which fails ``ota_dc_gain`` at every corner. Booster loops at least 67.3 deg (P) and 78.5 deg (N); with the fault -34.7 to -36.8 dB over the four corners.
   * - R7
     - With the kit's PMOS threshold a PMOS stage 2 leaves booster_p no room at ss_cold.
     - high
     - NMOS stage 2; booster_p's output a single NMOS sink; a headroom bench.
     - Project row ``headroom`` (configuration ``schematic``). Worst 51.2 mV (ss_hot); at least 57.7 mV over 20 samples at tt.
   * - R8
     - A slow doublet could pass a settling bench that judges against its own hold's end; the booster window had no
       single run.
     - high
     - ``settle`` judges against each final code's DC point with 2.5 us holds; ``boost`` measures the whole
       window in one run.
     - Rows ``settling``, ``booster_*_above_crossover``, ``booster_*_below_p2``. Settling worst 152.3 ns (ss_hot); UGF/fc at least 3.16 (P) and 2.54 (N); p2/UGF at least 3.42 (P) and 4.16 (N).
   * - case 1
     - The references' source impedance adds code-dependent INL that summed bit weights cannot see.
     - high
     - The benches feed the references through 1 Ohm; the ``inl`` bench runs every code on shared references.
     - Row ``inl``. 0.504 LSB, worst of 20 samples; 0.15 to 0.21 LSB over the corners without mismatch (``inl_corners``).
   * - case 2
     - A sequencer that acts on a change of range_in misses a request held through reset.
     - medium
     - pomelo_seq compares the registered request with range_hi on every edge, not a change of range_in, and reset
       enters the end of a sequence with range_hi at 0, so a request held at 1 through reset is served after release.
     - Row ``logic_bench_failures`` (``tb/seq_bench.sv``: range_in held at 0 and at 1 through reset, reset in the
       middle of a sequence); ``func_typ`` starts with the request held at 1 through reset.
   * - case 3
     - The common-mode loop cannot pull the amplifier out of the state with both outputs low.
     - high
     - Sinks at full trim above the folding sources.
     - Row ``startup``, cases ``out_low`` in both ranges.
   * - L1
     - A DC figure read on an unstable equilibrium: with booster_n wired straight, ``openloop`` read 146.6 dB at tt.
     - high
     - The benches ``openloop``, ``offset``, ``ratio``, ``headroom`` and the start-up reference run a transient from
       their DC point with 1 uA, 2 ns kicks into BNG1, BPG1, X1 and OUTP and refuse the figure unless the outputs and
       their common mode return within 1 mV and X1/X2, BPG1/2 and BNG1/2 within 10 mV; ``settle`` and ``glitch`` hold
       each final's inner nets to its DC point at the end of each hold. ``openloop`` measures the gain again about
       the state the circuit settled in. The AC benches, ``noise`` and ``supply`` joined them later (S1).
     - benches/post.py ``working_point``; tests ``test_working_point_*``, ``test_settled_deck_*``. The planted fault now reads about -35 dB at every corner.
   * - L2
     - Start-up validity looked at the outputs only: with BPG1/2 pinned at 0 V a case read valid at 0 us.
     - high
     - A case counts as started only when vod, the output CM and the inner nets X1/X2, BPG1/2 and BNG1/2 are back
       at the reference (bands as in S3); the reference is proved by a kicked transient; a forced level within 0.3 V
       of the net's working level is left out with a note.
     - Row ``startup``; tests ``test_startup_*``. Worst 1.056 us (ss_cold).
   * - L3
     - Loop sweeps started at 1 kHz, where the main loop's phase is -89.9 deg, so p2 and the loop's sign hinged on
       one point.
     - medium
     - Every sweep starts at 0.01 Hz, two decades below the dominant pole; the measurement refuses a first point
       more than 10 deg from a multiple of 180 deg.
     - Tests ``test_a_sweep_that_starts_above_the_dominant_pole_is_refused``,
       ``test_a_positive_feedback_loop_with_a_low_doublet_is_not_passed``,
       ``test_boost_window_takes_the_faster_range_in_either_order``, ``test_startup_*``.
   * - L4
     - Lead caps twice too large: Ra Ca = 17.6 ns in the signal path, settling 230.8 ns at ss_hot.
     - medium
     - Units of 12x12 um, sized for about 70 deg at the worst corner; Rz 2x4 um.
     - Rows ``settling`` and ``phase_margin``; crossings table. Settling worst 152.3 ns (ss_hot), at most 147.1 ns over the six crossings; phase margin at least 71.8 deg.
   * - L5
     - Glitch unmeasured: full-scale edges kicked about 17 mV the wrong way and 511 to 512 overshot by 29 to
       37 mV.
     - medium
     - The full-scale kick came from the summing node's step through Ca + Cb, and the smaller lead caps (L4) cut it
       from 17 to 1.8 mV. The major-carry spike was the ladders' own: the MSB's leg reached the ladder node about
       0.6 ns ahead of bits 0 to 8, which arrive through the series units' poly capacitance (72 mV at LP - LN). A
       MIM at the midpoints of the MSB and bit-8 legs (435 and 231 fF) equalises the first-moment delays; the
       ladder pair's spike is 4 to 21 mV over the corners.
     - Bench ``glitch``; project rows ``glitch_impulse`` (limit 0.6 nV s) and ``glitch_peak`` (40 mV), which now
       take every carry of S9. The major carry: 0.12 to 0.27 nV s, peak 7 to 17 mV over the corners (were 0.85 to
       1.66 nV s and 59 to 83 mV).
   * - L6
     - A .nodeset in the IP netlist did not help at -40 C.
     - medium
     - The .nodeset is out of spice/amp.spice; each bench has its own starting guess; every point is proved by the
       kicked transient, and a bench whose log shows ngspice's transient operating point says so in a note.
       Three recorded attempts located the cause: the DC solution's basin around the stage-1 and booster outputs
       is narrow (a guess on X1, X2, BPG and BNG at the solution converges at ss_cold), and the benches' guess is
       the typical one. Still open (pending ``amp_convergence_cold``).
     - Every DC bench (L1).
   * - L7
     - Bias references followed the poly corner: MNT at -2.5 mV of margin at ff, 1.71 V, 125 C, res low.
     - high
     - Weak replica diodes set VREFBN and VREFBP (no poly); trims 36/1.5.
     - Project row ``headroom``; crossings table. Least margin over the six crossings 50.9 mV (ss, 1.71 V, 125 C, res low).
   * - L8
     - Rz 524 Ohm against 1/gm2 = 491 Ohm hot and low.
     - medium
     - Rz res_high_po 2x4 um (about 0.75 kOhm at tt).
     - Rows ``booster_*_below_p2``, ``phase_margin``; crossings table. booster_p p2/UGF at least 3.50 at the corners and 3.22 over the crossings (1.17 before).
   * - L9
     - No amplifier mismatch run: output CM sigma 25 mV, reference sigma 16 to 19 mV, input offset sigma 1.44 mV.
     - high
     - cmfb_main's mirrors, tails and fixed sinks and bias_casc's mirrors sized for matching (design failures).
     - Project rows ``output_cm_error``, ``output_offset``, ``fs_ratio_mismatch`` (20 samples),
       ``function_mismatch`` (10), ``startup_mismatch`` (4), ``headroom_mismatch`` (20). Worst of the samples: output CM error -19.3 mV (sigma 6.5 mV), offset 5.07 mV (sigma 2.6 mV), fs_ratio 1.99894, function 0.295 LSB, start-up 0.37 us, headroom 57.7 mV.
   * - D1
     - ``headroom`` reads device operating points by name, which extraction renumbers.
     - high
     - Schematic-only rows in a second configuration of kind models, signoff/schematic.toml; X1/X2, BPG, BNG, BPS
       and BNS labelled on metal in ota_main.
     - Configuration ``schematic``.
   * - D2
     - Start-up refused mismatch samples by a fixed CM window.
     - medium
     - The reference is proved by the kicked transient; the CM error has its own row.
     - Rows ``startup_mismatch``, ``output_cm_error``.
   * - D3
     - Gates on transistors in the long function run would take 35 to 50 CPU-minutes.
     - medium
     - The sequencer's routed netlist (147 cells, 1902 transistors) runs as kit cells in ``func_typ``; the sequence
       keeps reset, every major carry and two range changes in 10 us with 0.3 us holds. Its gates cost about 2.7
       CPU-minutes per microsecond at 20 MHz, so the run stays over the 15 CPU-minute aim.
     - Row ``function_typ`` (bench ``func_typ``, tt).
   * - D4
     - CI time with every sample and configuration added.
     - medium
     - Start-up 4 samples on the latch cases, function 10; CPU time counted before adding samples.
     - CI (``.ci/run``, every configuration) took 47 minutes on 8 cores (248 CPU-minutes) on 16b596a, over the
       30-minute aim. The longest job is ``func_typ`` with the sequencer's gates (33 minutes alone); the glitch and
       start-up decks' longest time step was raised, and the longest runs start first. CPU-minutes of the pomelo
       configuration by bench in that run: ratio 49, func_typ 33, func 25, startup 22, model 18 (four corners, because
       the stretch row ``sfdr`` reads it everywhere), inl 15, boost 11, the ladder fault 10, startup_latch 9, offset 9,
       the rest under 7 each; 240 in all.
   * - D5
     - A model slew fitted from stage 2 reads 45 to 70 V/us and settles 44 % fast.
     - medium
     - The slew is fitted from a whole-amplifier step (9.31 V/us per output at tt), the loop's crossover and the
       network's lead and lag from an AC run of the whole DAC in each range.
     - Row ``model_settling`` (bench ``model``, tt): 10.2 % (129.75 ns against 144.48 ns).
   * - S1
     - The AC benches read unproven points: with booster_n wired straight, ``loop`` read 74.21 deg and ``cmloop``
       68.99 deg on a latched amplifier; ``loop``, ``cmloop``, ``boost`` and ``supply`` never called the working-point
       check, ``noise`` did not tie its kicked transient to its analysis's point, and the check compared the last
       sample of the kicked transient only.
     - high
     - Each of these benches writes the operating point that its analysis uses and runs the kicked transient from it
       (``boost`` once in each range, ``supply`` in the transient that it reads); the figure is refused unless the
       transient starts at that point, its largest deviation over the last 100 ns stays within the windows, and, at
       code 512, vod lies within the ``output_offset`` limits and the output common mode within the
       ``output_cm_error`` limits of VCM. The last test is needed because a latch can be stable: at ss_cold and
       ff_cold ngspice's transient operating point lands straight in the latched state (vod 1.673 V with the fault)
       and the kicks return to it. ``openloop`` keeps its rule of measuring the gain where the circuit settles.
       ``model``, ``ratio``, ``offset`` and ``headroom`` also check that each kicked transient starts at the point
       their figures were read at, and ``headroom`` holds its code-512 point to the two rows as well.
     - Tests in ``tests/test_working_point.py`` (a latched kick record typed in from the fault run, a ringing tail,
       a kick from another point, the stable latch, the offset and CM bounds both ways, missing records). Fault
       run at tt (``signoff sim signoff/pomelo.toml loop cmloop --corner tt`` on a copy with
       tests/faults/booster_n_straight.patch, 2026-12-21): ``loop`` refused in both ranges and ``cmloop`` refused,
       each with "not the working point: vod moved 1.69e+03 mV after the kicks". The same at the four corners
       (``--out build/fault_all``, same day): every run of both benches refused, at ss_hot by the kicks (vod moved
       1.65 V), at ss_cold and ff_cold by the offset bound (vod 1673 and 1706 mV at code 512) or because the
       transient's own operating point was not the analysis's (the AC run's point latched, the transient's at vod
       8 uV). A [[fault]] of the same patch on ``cm_phase_margin`` was tried in the clean-clone CI run of 2e379fe
       and taken out: signoff counts a refused figure as a crash, which is no catch, and its fault check wants a
       passing item turned into a failing one. The planted fault ``booster_n_straight`` keeps failing
       ``ota_dc_gain`` with a value at every corner (-34.7 to -36.8 dB, same day). Clean figures unchanged at the
       four corners (``signoff sim ... loop cmloop boost noise supply openloop``, 2026-12-21).
   * - S2
     - ``func_typ`` judged each range against its own endpoint line, so a range switch stuck high or low for the
       whole run read 3e-11 LSB.
     - high
     - ``func_typ`` prints each range's span (codes 0 and 1023 in each range) as ``fs_hi_v`` and ``fs_lo_v``; the
       project rows ``function_typ_fs_high`` and ``function_typ_fs_low`` hold them to the locked ``full_scale_high``
       and ``full_scale_low`` limits at tt. The reader refuses a run without both ranges.
     - Tests in ``tests/test_function_range.py``: records built from ``benches/func_typ.codes`` with the range
       stuck high (low span 1.6 V) and stuck low (high span 0.8 V), each outside the locked limits. A copy with
       the DAC's RANGE_HI held at 0 V in ``func_typ`` (``signoff sim ... func_typ --corner tt``, 2026-12-21,
       amplifier cells extracted): ``function_typ`` still met at 0.118 LSB, ``function_typ_fs_high`` missed at
       0.799 V.
   * - S3
     - The start-up bench judged vod within 0.8 mV in both ranges (the low range's 0.05 % is 0.4 mV) and the output
       common mode within 50 mV (the row says 10 mV), accepted a reference that is a stable latch, and forced no
       differential latch.
     - high
     - A case counts as started when vod is within 0.05 % of its range's span (0.8 mV high, 0.4 mV low) of the
       reference, the output common mode within 10 mV of the reference's and the inner nets within 50 mV. The
       reference is refused unless its vod and output CM error lie within the ``output_offset`` and
       ``output_cm_error`` limits. Four differential latch cases in both ranges: OUTP and OUTN at opposite rails
       both ways (``out_pn``, ``out_np``) and X1 and X2 the same (``x_pn``, ``x_np``); ``startup_latch`` runs them
       as well. Each forced net is held at its rail by a bench switch (0.01 ohm, opens at 0.6 ns) instead of an
       .ic, because ngspice's transient operating point dropped the .ic: ``bp_low`` in the high range started at
       the working level and read 0 us at tt. The bench now fails a forced case whose first sample is more than
       10 mV from its rail.
     - Rows ``startup`` and ``startup_mismatch``; tests in ``tests/test_startup.py`` (each range's band and the CM
       band with known crossings, a tail valid in the high range and not in the low, references refused and
       accepted both ways, missing and garbled limit rows, the new cases). ``signoff sim signoff/pomelo.toml
       startup`` at the four corners (2026-12-21): worst 0.976 us at tt, 0.975 at ss_hot, 1.056 at ss_cold and
       0.977 at ff_cold; the new cases at tt 0.14 to 0.25 us. ``startup_latch`` over its 4 samples at tt: 0.373 us
       worst; the split cases 0.332 us worst. References at ss_cold sit -19.9 and -20.8 mV from VCM, 4 mV inside
       the ``output_cm_error`` limit (the margin work, S6, re-centres them).
   * - S4
     - ``make sim`` stops on a fresh clone: ``sim`` does not depend on ``layout``.
     - low
     - ``sim`` depends on ``layout``; the README gives the run's cost.
     - ``make sim`` on a fresh clone of 62f7ae5 plus this change, with an empty HOME, 2026-12-21: it drew the
       layouts, ran ``settle`` and ``func`` at tt (144.5 ns, 0.068 LSB; 0.295 LSB worst of the 10 samples) and wrote
       build/sim/step.png, in 4 minutes on 8 cores (15 CPU-minutes).
   * - S5
     - tools/results_table.py decided met or missed from min and max itself, and a pytest re-ran the logic fault
       that signoff's [[fault]] ``seq_toggle_range`` runs.
     - medium
     - The table takes each row's state from signoff's report.json (the item's status, pending where the pending
       list holds it, and signoff's note for a stretch row); it fails on a missing, garbled or silent report. The
       duplicate test is gone.
     - Tests in ``tests/test_results_table.py`` (states that the values alone would contradict, in both
       directions; missing, garbled and incomplete reports).
   * - S6
     - Under fixed-seed mismatch at ss_cold the output CM error reaches -35.3 mV and a seed finds no operating
       point; the headroom misses 50 mV at ss_hot (16.5 mV), ss_cold (38.8 mV) and ff_cold (41.2 mV).
     - high
     - The headroom's spread came from bias_casc: a 1 mV gate shift on each of its devices in turn (ss_hot,
       design-time deck) moved booster_n's cascode margin by 4.0 mV for M0, 3.1 mV for MP3 and 2.6 to 2.7 mV for MN1
       and MP0, and M0 was a 2/1 unit. The NMOS mirror units became 4/2 (all copies of one another), MP2 and MP3 two
       unit fingers at 20 uA with the replicas they feed doubled, and the replica diodes MNR (two 0.84/2.5 fingers)
       and MPR (1.4/1) got four and five times their area, sized so that VREFBN falls 31 mV at ss_hot. booster_n's
       cascodes MC1/MC2 (4/0.5) and loads ML1/ML2 with their CMFB diodes (16/1) run at half density. In cmfb_main
       (with S7) the trims' CMC diodes carry 3 I(ME2) with nothing subtracted, which re-centred the CM error at every
       corner (+2.6, +0.4, +0.2, +4.3 mV without mismatch), and the error pair is 160/1 so that its tails keep their
       margin at ss_cold. A first try with the PMOS copies at L = 2 failed (design failures).
     - Rows ``output_cm_error`` and ``output_offset`` now sample 20 fixed seeds at tt and at ss_cold, and
       ``headroom_mismatch`` 20 at each of the four corners. Before the final CI run: CM error -7.2 to 7.7 mV at tt
       and -8.5 to 6.2 mV at ss_cold, offset -4.1 to 5.2 mV (``signoff sim signoff/pomelo.toml offset --corner tt``
       and ``--corner ss_cold``, amplifier cells extracted, 2026-12-21); headroom under mismatch at least 65.6,
       51.8, 48.9 and 54.9 mV at tt, ss_hot, ss_cold and ff_cold with the 80/1 pair, 62.2 mV at ss_cold with the
       160/1 pair (``signoff sim signoff/schematic.toml headroom``, same day). Every seed at both sampled corners
       found its point by Newton: no log of those runs shows the transient operating point. Counted before adding
       them (same runs, user time): the 20 offset samples at ss_cold 2.2 CPU-minutes, the 80 headroom samples
       8.8 CPU-minutes. The clean-clone CI figures are in the last section.
   * - S7
     - The CM loop's degeneration follows the poly while its pole follows the transistors (51.7 deg at ss, res low,
       125 C), and MNF removes its current ahead of MND, so the CM gain has a dead zone.
     - medium
     - cmfb_main's poly RD became MD, a 1/1 NMOS in triode with its gate on VDD (about 5.3 kOhm at tt, 3.2 to
       9.5 kOhm over the corners), so the loop's transconductance follows the transistors as its poles do; MNF1/MNF2
       are gone, so I(MND) = 3 I(ME2) over the whole range; the tails are 4.25/3, the length that tracks the
       stage-1 sinks over temperature. MD is the one triode device of a drawn cell in V1's list (found by its size).
     - ``make crossings`` on b8de489 (2026-12-21, schematic, docs/crossings_table.md): ``cm_phase_margin`` 63.0 deg
       at the worst crossing (ss, RC low, -40 C), 64.9 and 65.3 deg at the two 125 C crossings that read 53.5 and
       51.7 deg before; at least 55 deg at all six. Row ``cm_phase_margin`` at the four corners; start-up cases
       ``out_low`` and ``x_high`` for the range.
   * - S8
     - Noise is 73.5 of 80 nV/rtHz at ss_hot; the CM trims MNT give 23 nV/rtHz of it.
     - medium
     - Open, with S6: trims re-sized within the CM loop's and start-up's budgets, and three recorded attempts at
       the 50 nV/rtHz stretch row.
     - Open (``noise_stretch`` in signoff/pending).
   * - S9
     - The glitch bench covered 511 <-> 512 only; 127 <-> 128 gives 0.375 nV s and 18.3 mV at ss_cold.
     - medium
     - The glitch bench runs every carry of benches/glitch.codes (127 <-> 128, 255 <-> 256, 511 <-> 512, 5 us holds,
       each against the DC point of its final code) and the rows take the worst. Limits unchanged.
     - Rows ``glitch_impulse`` and ``glitch_peak``; tests in ``tests/test_glitch.py`` (the worst carry in each of
       the six places, the long steps between carries left out, broken records). ``signoff sim signoff/pomelo.toml glitch``
       at the four corners (2026-12-21, amplifier cells extracted): worst impulse 0.285 nV s at tt, 0.411 at ss_hot,
       0.373 at ss_cold (each 128 -> 127) and 0.381 at ff_cold (256 -> 255); worst peak 14.9, 15.8, 18.4 and
       13.4 mV (128 -> 127). 511 <-> 512 reads as before (0.122 nV s and 10.1 mV at tt). At ff_cold the transient
       settles 67 uV (0.04 LSB) from the DC point of code 255, found by ngspice's transient operating point, and that
       offset over the 5 us hold is 0.33 of the 0.381 nV s; the measurement keeps the DC point as the final. A copy
       with the MSB trim CD9 cut to 2 x 2 um (``--corner tt``, same day): 1.74 nV s and 97.4 mV at 512 -> 511, both
       rows missed, the other carries unchanged.
   * - S10
     - The ladders' MIM delay trims do not track the poly's capacitance over the kit's cap corners, and they cost
       about 22 ns of settling.
     - medium
     - Open: a poly delay element sized from the drawn ladder, both ladders' conducting halves on one driver net.
       This comes with the drawing of the ladder.
     - Open.
   * - S11
     - The reference bus resistance is not modelled: a 4.7 ohm bus is about 0.85 LSB of INL.
     - high
     - Open: star-routed references with a budget of about 1 ohm, measured by resistance extraction of the drawn
       ladder and added to the benches' reference source. This comes with the drawing of the ladder.
     - Open.
   * - S12
     - fs_ratio under mismatch leaves about 2.7 ohm for the network's routing; the tap switches' well junctions are
       not modelled.
     - medium
     - Open: Kelvin taps, Ra and Rb interleaved, the row on the extracted network. This comes with the drawing of
       the network.
     - Open.
   * - S13
     - Power-up is tried only from a VDD ramp with the references, VCM and IBIAS present from t = 0.
     - medium
     - Starting guesses per corner are built (``make guesses``, tools/guess.py; V1's section of the margin work): a
       guess that follows the corner and the code, from a supply-ramp transient and Newton at each locked corner.
       Open: IBIAS after VDD, a slower ramp and the recorded sweeps both ways at the cold corners, in the power-up
       work that follows.
     - Starting guesses: no run log of the clean-clone CI run (last section) shows ngspice's transient operating
       point; docs/attempts/amp_convergence_cold.md. Power-up orders: open (``power_up_orders`` in signoff/pending).
   * - S14
     - The integrator's view lacks area, supply current over corners, DNL, PSRR, INL against reference resistance,
       input timing, model parameter files, and an error on an X code.
     - medium
     - Open, with S13.
     - Open.
   * - S15
     - CI takes 47 minutes on 8 cores, over the 30-minute aim; func_typ alone 33.
     - medium
     - The starting guesses (S13) end the transient operating points that cost about 2 CPU-minutes each at -40 C;
       with the mismatch samples added for S6 the clean-clone CI run of d50a63b took 18.5 minutes on 8 cores and
       97 CPU-minutes (user and system time of ``/usr/bin/time`` around ``.ci/run``), against 33 minutes and 199
       CPU-minutes for 62f7ae5. Open: func_typ in parallel parts, the CPU-minutes by bench, in the CI work that
       follows.
     - The clean-clone CI run of d50a63b (last section).
   * - S lesser
     - Lesser points of the same review.
     - low
     - Mended: the drawn boosters' schematics lost their stale wire-load notes; case 2 names the built sequencer;
       L1 names the benches that it covered then; the README says what the pending list does to the verdict;
       ``amp_convergence_cold`` no longer says that every bench's point is proved; the kick check judges the last
       100 ns (S1); the model's agreement is taken edge by edge (rise against rise, fall against fall), so that
       opposite errors cannot cancel (10.2 % at tt either way). Listed, not mended: ota_main's extracted INP
       (30.4 fF) against INN (26.0 fF) and booster_p's outputs (42.3 and 40.7 fF), Cc as a single plate with no
       dummy ring, which need ota_main and booster_p redrawn; the VREFBN and VREFBP replica diodes (0.53 and
       0.28 um2) and booster_p's output at 0.22 V at ss_cold, which the margin work (S6) re-sizes.
     - docs/model.md (agreement); ``tests/test_model_fit.py``
       (``test_settle_error_opposite_edges_do_not_cancel``).
   * - V1
     - A proved point holds only vod and vcm: with booster_n's CMFB pair swapped, BNG sits at 1.77 V at ff_cold, the
       N cascodes in triode, and ``loop``, ``cmloop`` and ``offset`` print passing figures.
     - high
     - After each operating point that a figure is read at, the deck lists every MOSFET (benches/common/
       sat_write.sp: ``show m : vds vdsat id l w``, extracted devices included, names cut to 21 characters and so
       taken by cell). The point is refused unless every amplifier device has abs(VDS) - abs(Vdsat) of at least
       25 mV (the kit's gm/gds is about 10 there, 2 to 6 at 0 mV), each device of the triode list lies within its
       own VDS window (bias_casc's MNC0 and MPC0 by name, 0.15 to 0.40 V; cmfb_main's MD by its size, 0 to 25 mV),
       at most the 12 drawn dummies carry no current, and each booster's output CM lies within 100 mV of its
       VREFBP or VREFBN (its sense pairs are fully steered at about 150 mV). Added to the kicked transient and the
       midscale bounds. Every DC reader uses it: the AC benches, noise, supply (now with its own operating point),
       offset, ratio, headroom, settle's finals, the model's block runs, the start-up reference and the glitch
       finals.
     - tests/test_saturation.py (the two slips' listings typed in, healthy, dummies, the triode windows, a missing
       or garbled listing, the booster CM window, either order of the worst). Slip runs on copies with
       tests/faults/booster_n_cmfb_swapped.patch and tests/faults/cmfb_main_sense_swapped.patch (``signoff sim
       ... --schematic --samples 0``, 2026-12-21): with booster_n's pair swapped, ``loop``, ``cmloop``, ``offset``
       and ``startup`` refused at tt by the kicks (bng1 moved 571 mV) and ``glitch`` by saturation (9 devices, worst
       -349 mV); at ff_cold all five refused by saturation (worst -329.9 mV), where the old check passed loop at
       71.25/70.76 deg, cmloop at 62.44 deg, offset at 0.016/0.73 mV and glitch at 0.202 nV s. With cmfb_main's
       sense pair swapped, ``loop``, ``cmloop`` and ``startup`` refused at tt by the kicks (vcm moved 866 mV),
       ``offset`` and ``glitch`` by saturation; at ff_cold all five refused. Those runs were on the design of
       6f0a4b2 with its old guess. On the design of d50a63b (the same patches and command, 2026-12-21) every run
       of the five benches at tt and ff_cold is refused by its kicks (booster_n's pair: bng1 moved 594 and 754 mV;
       cmfb_main's pair: vcm moved 874 and 958 mV), since Newton from the new guess lands on the slipped circuit's
       unstable equilibrium. Not [[fault]] entries: signoff counts a refused figure as no catch.
   * - V2
     - The start-up reference is taken inside a latch: with the same slip at ff_cold BNG sits at 1.77 V, and
       ``bp_high_r0`` counts as valid inside the latch.
     - high
     - The reference goes through the same check as every other point (V1), and its kicked transient must start at
       its own operating point.
     - tests/test_startup.py; the slip runs of V1 (``startup`` refused at tt and ff_cold).
   * - V3
     - Glitch finals unproved: a record with vod latched at 1.68 V and every code's DC point at that latch reads
       0 nV s on every carry.
     - high
     - Each code's DC point is held as in V1, and the first hold (code 127) carries the kicks and must return to
       its point.
     - tests/test_glitch.py; the slip runs of V1 (``glitch`` refused at tt and ff_cold).
   * - V4
     - ``offset`` reads on a dead amplifier: with cmfb_main's sense pair swapped (tt, sample 2) both outputs sit at
       6.9 mV and ``offset_mv`` 0.054 passes.
     - high
     - Covered by V1's check.
     - The slip runs of V1: offset samples 2 and 3 at tt refused by saturation.
   * - V5
     - The glitch impulse counts the settled offset: the area of abs(vod - DC final) over a 5 us hold makes a
       120 uV gap 0.6 nV s (0.33 of 0.381 nV s at ff_cold).
     - medium
     - Each carry's final is the mean of vod over its hold's last 0.5 us; it must lie within 0.4 mV of the code's
       held DC point (half the 0.8 mV settling band, against the transient operating point's 120 uV), and the area
       is taken against it over the whole hold. The glitch rows' texts name the three carries.
     - tests/test_glitch.py. ``signoff sim signoff/pomelo.toml glitch --corner C`` (amplifier cells extracted,
       design of 6f0a4b2, 2026-12-21): 0.2853, 0.4110, 0.3733 and 0.1991 nV s at tt, ss_hot, ss_cold and ff_cold,
       where 256 -> 255 at ff_cold fell from 0.38 to 0.047 nV s.

Runs
----

- Margin work (S6, S7, S13, V1 to V5): ``.ci/run`` on a clean clone of d50a63b with an empty HOME, 2026-12-21:
  every configuration in signoff/ ends in SIGNOFF PASS (the four amplifier cells extracted), 18.5 minutes on 8
  cores, 97 CPU-minutes; none of its 423 run logs shows ngspice's transient operating point. A second clean-clone
  run on 9a80918 gave the same figures in 22.3 minutes and 122 CPU-minutes, again with no transient operating point. Crossings: ``make
  crossings`` on b8de489, 2026-12-21. Design-time runs: ``signoff sim signoff/schematic.toml headroom`` at each
  corner with 20 samples, ``signoff sim signoff/pomelo.toml offset`` at tt and ss_cold, ``boost`` at ss_cold and
  ff_cold, and a 1 mV gate shift on each bias_casc device in turn (ss_hot), 2026-12-21.
- Earlier corner and mismatch figures: ``make test`` through ``.ci/run`` on a clean clone of 62f7ae5 with an empty HOME,
  2026-12-21 (every configuration in signoff/; the four amplifier cells extracted, capacitance only): every
  configuration ends in SIGNOFF PASS, 33 minutes on 8 cores, 199 CPU-minutes. The earlier run on 16b596a (47
  minutes, 248 CPU-minutes) gave the same figures but for ``startup`` (1.015 us worst, was judged with the looser
  bands of S3), ``startup_mismatch`` (0.34 us) and the glitch rows (the major carry alone then). A run on 2e379fe
  failed the faults check (S1).
- Earlier crossings: ``make crossings`` on 9a4a61b (with the ladders' delay trims), 2026-12-21, schematic; the table
  in docs/crossings_table.md is now that of b8de489.
- Major-carry trims: a design-time deck of the two ladders and fb_network with both outputs held at 0.9 V, ideal code
  edges, at the four corners, 2026-12-21 (schematic); the DAC's glitch from ``signoff sim signoff/pomelo.toml glitch
  --corner C`` at each corner, 2026-12-21 (amplifier cells extracted).
- Convergence attempts: design-time decks of the whole DAC at ss_cold and tt, 2026-12-21 (recorded attempts,
  ``amp_convergence_cold``).
- Glitch cause: a 0.5 us transient of the glitch deck at tt saving LP, LN, GP and GN (schematic ladders, amplifier
  cells extracted), 2026-12-20; full-scale kick read from the ``settle`` run at tt.
- Mismatch sensitivities: a 1 mV ``delvto`` on each of the amplifier's 80 devices in turn at tt, 2026-12-20.
- Proved points (S1): ``signoff sim signoff/pomelo.toml loop cmloop boost noise supply openloop`` at the four corners,
  2026-12-21 (amplifier cells extracted); the same benches ``loop`` and ``cmloop`` on a copy with
  tests/faults/booster_n_straight.patch applied, at tt and then at the four corners; ``ratio`` and ``offset`` at tt
  with their 20 samples, and ``signoff sim signoff/schematic.toml headroom --corner tt --samples 0``.
- Glitch at every carry (S9): ``signoff sim signoff/pomelo.toml glitch`` at the four corners, 2026-12-21.
- Start-up (S3): ``signoff sim signoff/pomelo.toml startup`` at the four corners and ``startup_latch`` with its four
  samples at tt, before and after the repair, 2026-12-21 (amplifier cells extracted).
