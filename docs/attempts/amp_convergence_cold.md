# amp_convergence_cold

At -40 C no deck of the whole DAC finds its operating point by Newton, gmin stepping or source stepping; each falls
back to ngspice's transient operating point, whose result the kicked transient then proves. The best figure is
that every bench passes its working-point check at ss_cold and ff_cold this way (CI run of f27ae63, 2026-12-20), at
a cost of about 2 CPU-minutes for each operating point.

## Attempt 1: a .nodeset in the IP netlist
- What: a `.nodeset` of the stage-1 outputs, the boosters' outputs and the cascode sources at their typical levels
  inside amp_core (spice/amp.spice).
- Why: a DC solution that converges from a good guess was expected to fail only for lack of one.
- Result: no change at -40 C, with or without it (ss_cold and ff_cold, every amp_core deck). The nodeset was taken
  out of the product netlist; the benches keep their own (benches/common/nodeset_core.sp). 2026-12-20.

## Attempt 2: more stepping, shunts, iteration limits
- What: `itl1` 2000 and 10000, `gminsteps` and `srcsteps` 200, `itl2` 500, and a 1e10 or 1e12 Ohm shunt on every
  node, on the whole DAC at ss_cold, code 512, high range. Blocks alone, the low range and the amplifier driven from
  ideal ladder nodes were run the same way.
- Why: a floating node or a too-short stepping schedule would fail in this way.
- Result: every variant fell back to the transient operating point. Each block converges alone, and so does the DAC
  in the low range; the high range fails, and so does the amplifier with fb_network fed through 10 kOhm from ideal
  sources. 2026-12-20.

## Attempt 3: tolerances, the range switch, and the basin of the starting guess
- What: on the same deck, `reltol` 1e-4 and 1e-2, `vntol` 1e-5 with `abstol` 1e-10, `noopiter`, and the high-range
  switches MHP/MHN replaced by 1 Ohm (design-time decks, 2026-12-21). Then the solution that the transient
  operating point found was written with `wrnodev` and given back as `.nodeset` on subsets of the nodes.
- Why: a Newton iteration that cycles because of numerical noise against a loop gain of about 1e7 would converge
  with a looser tolerance; a near-off switch in the loop would show up when replaced.
- Result: no tolerance helped (so the iteration does not cycle at the tolerance), and neither did the switch. With
  the solution as a guess on all 282 nodes Newton converges at once; a guess on X1, X2, BPG1, BPG2, BNG1 and BNG2
  alone (the stage-1 outputs and the boosters' outputs) is enough at ss_cold, and no subset of them is. At tt the
  same holds for the full-scale codes: code 512 converges in 31 iterations from the benches' guess, code 0 needs
  true gmin stepping (about 3000 iterations), and X1 and X2 within about 10 mV of their solution (0.717 and
  0.672 V) bring it to 53 to 78 iterations. The benches' guess comes from tt (BPG 0.4 V, X 0.7 V), while at ss_cold
  BPG sits at 0.22 V and X at 0.75 V.

## Outcome: a starting guess that follows the corner and the code
- What: `tools/guess.py` (`make guesses`) runs the whole DAC from a supply ramp at each locked corner and in each
  range through codes 0, 256, 512, 768 and 1023, then lets Newton solve from the end of each hold, and the
  amplifier-alone deck of the model once per corner. It writes the levels of 32 nets (every amp_core net, X1 and
  X2, cmfb_main's DA and DB, LP, LN and the network's taps) and 73 logic levels of the ladders' drivers into
  `benches/common/guess.sp` and the nodeset includes. A deck takes the locked corner nearest in temperature and
  supply (an `alterparam` of `$temp` in a control block of its own, then `reset`) and a line in code between the
  five codes.
- Why: attempt 3 showed that a guess at the solution converges at once, and that the basin moves with corner and
  code.
- Result: with the old six-net guess Newton still failed at ff_cold and at tt code 0 in the low range; with
  cmfb_main's DA and DB set as well it converges at once. Every bench at the four corners (`signoff sim
  signoff/pomelo.toml BENCH --corner C --samples 0`, amplifier cells extracted, 2026-12-21) and four mismatch
  samples of offset and headroom at ss_cold find their points by Newton; ratio at ff_cold takes 17 s of CPU
  against 157 s with the old guess. The generator must run ngspice in the same compatibility mode as signoff
  (`ngbehavior=hsa`): without it the DC points lie 5 to 28 mV away (design failures).

## Where it stands
No operating point of the locked corners falls back to the transient operating point (see the review record for
the run that shows it). The crossings take the nearest locked corner's guess; `make crossings` on b8de489
(2026-12-21) found every point by Newton as well. A design change makes the guess stale, which `tools/guess.py
--check` (in `make test`) reports until `make guesses` is run again.
