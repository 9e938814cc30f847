* kicks into each loop, for decks on pomelo_core
* zero at DC; a stable point returns after them, an unstable equilibrium runs off to a latched state
ikbn 0 xdac.xamp.BNG1 dc 0 pulse(0 1u 50n 0.2n 0.2n 2n 1)
ikbp 0 xdac.xamp.BPG1 dc 0 pulse(0 1u 150n 0.2n 0.2n 2n 1)
ikx 0 xdac.xamp.xcore.xota.X1 dc 0 pulse(0 1u 250n 0.2n 0.2n 2n 1)
ikout 0 OUTP dc 0 pulse(0 1u 350n 0.2n 0.2n 2n 1)
