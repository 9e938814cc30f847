* starting guess at the typical point, for decks on pomelo_core
* at -40 C ngspice still falls back to its transient operating point; the kicks, not this guess, prove the point
.nodeset v(xdac.xamp.xcore.xota.x1)=0.7 v(xdac.xamp.xcore.xota.x2)=0.7 v(xdac.xamp.xcore.bps1)=1.5
.nodeset v(xdac.xamp.xcore.bps2)=1.5 v(xdac.xamp.bpg1)=0.4 v(xdac.xamp.bpg2)=0.4 v(xdac.xamp.xcore.bns1)=0.3
.nodeset v(xdac.xamp.xcore.bns2)=0.3 v(xdac.xamp.bng1)=1.1 v(xdac.xamp.bng2)=1.1
