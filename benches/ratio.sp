* pomelo-dac ratio: high-range full scale over low-range full scale, from the DC points of codes 0 and 1023
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/spice/amp.spice
.include $ROOT/spice/pomelo_core.spice
.include $ROOT/benches/common/nodeset_core.sp
.include $ROOT/benches/common/kick_core.sp
.param code=0 rhi=1
xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
.save v(outp) v(outn) v(xdac.xamp.xcore.xota.x1) v(xdac.xamp.xcore.xota.x2) v(xdac.xamp.bpg1) v(xdac.xamp.bpg2)
+ v(xdac.xamp.bng1) v(xdac.xamp.bng2)
+ v(xdac.xamp.xcore.vrefbp) v(xdac.xamp.xcore.vrefbn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set satamp = xdac.xamp.xcore
* each point: its output, then a kicked transient from it
op
let vod = v(outp)-v(outn)
echo "h0 $&vod" >> ratio_points.txt
set kickfile = op_h0
.include $ROOT/benches/common/kick_write.sp
set satfile = sat_op_h0
.include $ROOT/benches/common/sat_write.sp
tran 1n 0.7u
set kickfile = kick_h0
.include $ROOT/benches/common/kick_write.sp
alterparam code=1023
reset
op
let vod = v(outp)-v(outn)
echo "h1023 $&vod" >> ratio_points.txt
set kickfile = op_h1023
.include $ROOT/benches/common/kick_write.sp
set satfile = sat_op_h1023
.include $ROOT/benches/common/sat_write.sp
tran 1n 0.7u
set kickfile = kick_h1023
.include $ROOT/benches/common/kick_write.sp
alterparam rhi=0
reset
op
let vod = v(outp)-v(outn)
echo "l1023 $&vod" >> ratio_points.txt
set kickfile = op_l1023
.include $ROOT/benches/common/kick_write.sp
set satfile = sat_op_l1023
.include $ROOT/benches/common/sat_write.sp
tran 1n 0.7u
set kickfile = kick_l1023
.include $ROOT/benches/common/kick_write.sp
alterparam code=0
reset
op
let vod = v(outp)-v(outn)
echo "l0 $&vod" >> ratio_points.txt
set kickfile = op_l0
.include $ROOT/benches/common/kick_write.sp
set satfile = sat_op_l0
.include $ROOT/benches/common/sat_write.sp
tran 1n 0.7u
set kickfile = kick_l0
.include $ROOT/benches/common/kick_write.sp
.endc
.end
