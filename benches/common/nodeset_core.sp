* pomelo-dac bench: a starting guess for the amplifier's DC solution in decks built on pomelo_core (instance xdac),
* from the typical operating point. Newton then converges directly at 27 C; at -40 C ngspice still falls back to its
* transient operating point. The kicked transients, not this guess, show that a point is the working one.
.nodeset v(xdac.xamp.xcore.xota.x1)=0.7 v(xdac.xamp.xcore.xota.x2)=0.7 v(xdac.xamp.xcore.bps1)=1.5
.nodeset v(xdac.xamp.xcore.bps2)=1.5 v(xdac.xamp.bpg1)=0.4 v(xdac.xamp.bpg2)=0.4 v(xdac.xamp.xcore.bns1)=0.3
.nodeset v(xdac.xamp.xcore.bns2)=0.3 v(xdac.xamp.bng1)=1.1 v(xdac.xamp.bng2)=1.1
