* pomelo-dac offset: output offset and output common-mode error at midscale, high range
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/spice/amp.spice
.include $ROOT/spice/pomelo_core.spice
.include $ROOT/benches/common/nodeset_core.sp
.include $ROOT/benches/common/kick_core.sp
.param code=512 rhi=1
xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
.save v(outp) v(outn) v(vcm) v(xdac.xamp.xcore.xota.x1) v(xdac.xamp.xcore.xota.x2) v(xdac.xamp.bpg1)
+ v(xdac.xamp.bpg2) v(xdac.xamp.bng1) v(xdac.xamp.bng2) v(xdac.lp) v(xdac.ln)
+ v(xdac.xamp.xcore.vrefbp) v(xdac.xamp.xcore.vrefbn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set satamp = xdac.xamp.xcore
op
* ideal: the two ladders' difference at code 512 is zero, so any vod is offset (amplifier and ladder mismatch)
let vod = v(outp)-v(outn)
let vcm_err = (v(outp)+v(outn))/2 - v(vcm)
let vlad = v(xdac.lp)-v(xdac.ln)
wrdata offset_op.dat vod vcm_err vlad
set kickfile = op
.include $ROOT/benches/common/kick_write.sp
set satfile = sat_op
.include $ROOT/benches/common/sat_write.sp
tran 1n 0.7u
set kickfile = kick
.include $ROOT/benches/common/kick_write.sp
.endc
.end
