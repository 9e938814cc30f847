pomelo-dac design review record
===============================

One row per finding of the reviews of the design: of the plan (P0, R1 to R8), the second review of the plan (cases
1 to 3), the review of the first landing (L1 to L9) and the review of the plan for the drawn core (D1 to D5). Each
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
     - Row ``startup`` (supply ramp and eight forced states, both ranges); row ``startup_mismatch``. Worst 1.015 us (ss_cold); 0.31 us over 4 samples, latch cases.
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
     - Not built yet: the sequencer's rule stands in its pending entry.
     - Open (pending ``sequencer``).
   * - case 3
     - The common-mode loop cannot pull the amplifier out of the state with both outputs low.
     - high
     - Sinks at full trim above the folding sources.
     - Row ``startup``, cases ``out_low`` in both ranges.
   * - L1
     - A DC figure read on an unstable equilibrium: with booster_n wired straight, ``openloop`` read 146.6 dB at tt.
     - high
     - Every bench that reads a DC point runs a transient from it with 1 uA, 2 ns kicks into BNG1, BPG1, X1 and OUTP
       and refuses the figure unless the outputs and their common mode return within 1 mV and X1/X2, BPG1/2 and
       BNG1/2 within 10 mV; ``settle`` and ``glitch`` hold each final's inner nets to its DC point at the end of each hold.
       ``openloop`` measures the gain again about the state the circuit settled in.
     - benches/post.py ``working_point``; tests ``test_working_point_*``, ``test_settled_deck_*``. The planted fault now reads about -35 dB at every corner.
   * - L2
     - Start-up validity looked at the outputs only: with BPG1/2 pinned at 0 V a case read valid at 0 us.
     - high
     - A case counts as started only when vod is within 0.8 mV and the output CM, X1/X2, BPG1/2 and BNG1/2 within
       50 mV of the reference; the reference is proved by a kicked transient; a forced level within 0.3 V of the
       net's working level is left out with a note.
     - Row ``startup``; tests ``test_startup_*``. Worst 1.015 us (ss_cold).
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
     - Bench ``glitch``; project rows ``glitch_impulse`` (limit 0.6 nV s) and ``glitch_peak`` (40 mV). 0.12 to
       0.27 nV s, peak 7 to 17 mV over the corners (were 0.85 to 1.66 nV s and 59 to 83 mV).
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
       ``function_mismatch`` (10), ``startup_mismatch`` (4), ``headroom_mismatch`` (20). Worst of the samples: output CM error -19.3 mV (sigma 6.5 mV), offset 5.07 mV (sigma 2.6 mV), fs_ratio 1.99894, function 0.295 LSB, start-up 0.34 us, headroom 57.7 mV.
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

Runs
----

- Corner and mismatch figures: ``make test`` through ``.ci/run`` on a clean clone of 16b596a with an empty HOME,
  2026-12-21 (every configuration in signoff/; the four amplifier cells extracted, capacitance only), 47 minutes on 8
  cores, 248 CPU-minutes.
- Crossings: ``make crossings`` on 9a4a61b (with the ladders' delay trims), 2026-12-21, schematic; table in
  docs/crossings_table.md.
- Major-carry trims: a design-time deck of the two ladders and fb_network with both outputs held at 0.9 V, ideal code
  edges, at the four corners, 2026-12-21 (schematic); the DAC's glitch from ``signoff sim signoff/pomelo.toml glitch
  --corner C`` at each corner, 2026-12-21 (amplifier cells extracted).
- Convergence attempts: design-time decks of the whole DAC at ss_cold and tt, 2026-12-21 (recorded attempts,
  ``amp_convergence_cold``).
- Glitch cause: a 0.5 us transient of the glitch deck at tt saving LP, LN, GP and GN (schematic ladders, amplifier
  cells extracted), 2026-12-20; full-scale kick read from the ``settle`` run at tt.
- Mismatch sensitivities: a 1 mV ``delvto`` on each of the amplifier's 80 devices in turn at tt, 2026-12-20.
