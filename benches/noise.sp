* pomelo-dac noise: differential output noise density, high range, code 512
* .noise is a small-signal estimate, since ngspice's devices are silent in transient; the DAC is static at one code
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/spice/amp.spice
.include $ROOT/spice/pomelo_core.spice
.include $ROOT/benches/common/nodeset_core.sp
.include $ROOT/benches/common/kick_core.sp
.param code=512 rhi=1
* The DC solution of the whole DAC needs gmin stepping from a cold start, which the noise analysis's own operating
* point does not do; more Newton iterations let it converge directly.
.options itl1=2000
xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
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
alter @vrefp_src[acmag]=1
noise v(outp,outn) vrefp_src dec 10 1k 10meg
setplot noise1
let vn = onoise_spectrum
wrdata noise.dat vn
setplot op1
tran 1n 0.7u
set kickfile = kick
.include $ROOT/benches/common/kick_write.sp
.endc
.end
