* pomelo-dac bench: kicks that prove a DC point is the working one, for decks built on pomelo_core (instance xdac).
* Each source is 0 at DC, so the operating point is untouched; in a transient each injects 1 uA for 2 ns into one
* side of a loop (booster_n output, booster_p output, stage-1 output, main output), one after another. A stable
* point returns; an unstable equilibrium runs off to a latched state.
ikbn 0 xdac.xamp.BNG1 dc 0 pulse(0 1u 50n 0.2n 0.2n 2n 1)
ikbp 0 xdac.xamp.BPG1 dc 0 pulse(0 1u 150n 0.2n 0.2n 2n 1)
ikx 0 xdac.xamp.xcore.xota.X1 dc 0 pulse(0 1u 250n 0.2n 0.2n 2n 1)
ikout 0 OUTP dc 0 pulse(0 1u 350n 0.2n 0.2n 2n 1)
