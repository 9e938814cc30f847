* starting guess at the typical point, for decks built by loop_build.sp
.nodeset v(xamp.xota.x1)=0.7 v(xamp.xota.x2)=0.7 v(xamp.bps1)=1.5 v(xamp.bps2)=1.5 v(bpg1)=0.4 v(bpg2)=0.4
.nodeset v(xamp.bns1)=0.3 v(xamp.bns2)=0.3 v(bng1)=1.1 v(bng2)=1.1 v(aoutp)=0.9 v(aoutn)=0.9
