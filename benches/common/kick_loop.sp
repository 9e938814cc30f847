* kicks into each loop, for decks built by loop_build.sp
ikbn 0 BNO1 dc 0 pulse(0 1u 50n 0.2n 0.2n 2n 1)
ikbp 0 BPO1 dc 0 pulse(0 1u 150n 0.2n 0.2n 2n 1)
ikx 0 xamp.xota.X1 dc 0 pulse(0 1u 250n 0.2n 0.2n 2n 1)
ikout 0 OUTP dc 0 pulse(0 1u 350n 0.2n 0.2n 2n 1)
