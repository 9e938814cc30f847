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
       {P0}
   * - R1
     - The input pair that noise needs puts a summing-node pole at 17 to 60 MHz against an 18 to 24 MHz crossover.
     - high
     - R = 10 kOhm; MIM lead caps across Ra and Rb (Ra Ca = Rb Cb).
     - Bench ``loop`` prints the feedback factor's -3 dB frequency ``f_in_mhz``; rows ``phase_margin`` and
       ``noise``. {R1}
   * - R2
     - Range-tap switches in a dead zone at 0.93 to 0.95 V: Ron 10 to 150 kOhm at ss_cold.
     - high
     - NMOS-only tap switches with the body on the tap node.
     - Rows ``phase_margin`` and ``noise`` at ss_cold. {R2}
   * - R3
     - The main common-mode loop crosses above the output pole when its error amplifier has gain.
     - high
     - Degenerated low-gain error pair mirrored into stage 1's sinks.
     - Row ``cm_phase_margin`` (bench ``cmloop``). {R3}
   * - R4
     - With both outputs at a rail the string holds the input pair off, a stable latch.
     - high
     - CM trim range above the folding current; start-up restarts from forced states.
     - Row ``startup`` (supply ramp and eight forced states, both ranges); row ``startup_mismatch``. {R4}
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
       which fails ``ota_dc_gain`` at every corner. {R6}
   * - R7
     - With the kit's PMOS threshold a PMOS stage 2 leaves booster_p no room at ss_cold.
     - high
     - NMOS stage 2; booster_p's output a single NMOS sink; a headroom bench.
     - Project row ``headroom`` (configuration ``schematic``). {R7}
   * - R8
     - A slow doublet could pass a settling bench that judges against its own hold's end; the booster window had no
       single run.
     - high
     - ``settle`` judges against each final code's DC point with 2.5 us holds; ``boost`` measures the whole
       window in one run.
     - Rows ``settling``, ``booster_*_above_crossover``, ``booster_*_below_p2``. {R8}
   * - case 1
     - The references' source impedance adds code-dependent INL that summed bit weights cannot see.
     - high
     - The benches feed the references through 1 Ohm; the ``inl`` bench runs every code on shared references.
     - Row ``inl``. {C1}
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
     - benches/post.py ``working_point``; tests ``test_working_point_*``, ``test_settled_deck_*``. {L1}
   * - L2
     - Start-up validity looked at the outputs only: with BPG1/2 pinned at 0 V a case read valid at 0 us.
     - high
     - A case counts as started only when vod is within 0.8 mV and the output CM, X1/X2, BPG1/2 and BNG1/2 within
       50 mV of the reference; the reference is proved by a kicked transient; a forced level within 0.3 V of the
       net's working level is left out with a note.
     - Row ``startup``; tests ``test_startup_*``. {L2}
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
     - Rows ``settling`` and ``phase_margin``; crossings table. {L4}
   * - L5
     - Glitch unmeasured: full-scale edges kicked about 17 mV the wrong way and 511 to 512 overshot by 29 to
       37 mV.
     - medium
     - {L5fix}
     - Bench ``glitch``; project row ``glitch``. {L5}
   * - L6
     - A .nodeset in the IP netlist did not help at -40 C.
     - medium
     - The .nodeset is out of spice/amp.spice; each bench has its own starting guess; every point is proved by the
       kicked transient, and a bench whose log shows ngspice's transient operating point says so in a note.
       The cause inside ngspice's stepping was not found (design failures, "no DC solution from a cold start").
     - Every DC bench (L1).
   * - L7
     - Bias references followed the poly corner: MNT at -2.5 mV of margin at ff, 1.71 V, 125 C, res low.
     - high
     - Weak replica diodes set VREFBN and VREFBP (no poly); trims 36/1.5.
     - Project row ``headroom``; crossings table. {L7}
   * - L8
     - Rz 524 Ohm against 1/gm2 = 491 Ohm hot and low.
     - medium
     - Rz res_high_po 2x4 um (about 0.75 kOhm at tt).
     - Rows ``booster_*_below_p2``, ``phase_margin``; crossings table. {L8}
   * - L9
     - No amplifier mismatch run: output CM sigma 25 mV, reference sigma 16 to 19 mV, input offset sigma 1.44 mV.
     - high
     - cmfb_main's mirrors, tails and fixed sinks and bias_casc's mirrors sized for matching (design failures).
     - Project rows ``output_cm_error``, ``output_offset``, ``fs_ratio_mismatch`` (20 samples),
       ``function_mismatch`` (10), ``startup_mismatch`` (4), ``headroom_mismatch`` (20). {L9}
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
     - Not built yet (the sequencer is not built).
     - Open (pending ``sequencer``).
   * - D4
     - CI time with every sample and configuration added.
     - medium
     - Start-up 4 samples on the latch cases, function 10; CPU time counted before adding samples.
     - {D4}
   * - D5
     - A model slew fitted from stage 2 reads 45 to 70 V/us and settles 44 % fast.
     - medium
     - Not built yet (the model's dynamic part is not built).
     - Open (pending ``model_dynamics``).

Runs
----

{RUNS}
