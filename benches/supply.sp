* pomelo-dac supply: VDD current at code 512 in the range {range_hi}
* read in a transient, since a failed operating point could leave a latch set; the kicks before the idle window
* start at the deck's operating point and show that it is the working one
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/spice/amp.spice
.include $ROOT/spice/pomelo_core.spice
.include $ROOT/benches/common/nodeset_core.sp
.include $ROOT/benches/common/kick_core.sp
.param code=512 rhi={range_hi}
xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
.save i(vdd) v(outp) v(outn) v(xdac.xamp.xcore.xota.x1) v(xdac.xamp.xcore.xota.x2) v(xdac.xamp.bpg1)
+ v(xdac.xamp.bpg2) v(xdac.xamp.bng1) v(xdac.xamp.bng2) v(xdac.xamp.xcore.vrefbp) v(xdac.xamp.xcore.vrefbn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set satamp = xdac.xamp.xcore
op
set kickfile = op
.include $ROOT/benches/common/kick_write.sp
set satfile = sat_op
.include $ROOT/benches/common/sat_write.sp
tran 1n 3u
set kickfile = kick
.include $ROOT/benches/common/kick_write.sp
let idd = -i(vdd)
wrdata supply.dat idd
.endc
.end
