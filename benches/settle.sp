* pomelo-dac settle: full-scale code step 0 -> 1023 -> 0, high range, 2 pF per output
* each final is the DC point of its code, not the end of its hold, so that a slow tail cannot hide
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/spice/amp.spice
.include $ROOT/spice/pomelo_core.spice
.include $ROOT/benches/common/nodeset_core.sp
xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
vdir DIR 0 {vdd}
* fin = 1 starts the sources at code 1023, for the DC point of that final (a transient operating point, which
* ngspice falls back to at -40 C, takes the sources' values at t = 0, not their dc values)
.param fin=0
.param code={1023*fin} rhi=1
vdi0 DI0 0 pwl(0 {vdd*fin} 0.5u {vdd*fin} 0.5001u {vdd} 3u {vdd} 3.0001u 0)
vdi1 DI1 0 pwl(0 {vdd*fin} 0.5u {vdd*fin} 0.5001u {vdd} 3u {vdd} 3.0001u 0)
vdi2 DI2 0 pwl(0 {vdd*fin} 0.5u {vdd*fin} 0.5001u {vdd} 3u {vdd} 3.0001u 0)
vdi3 DI3 0 pwl(0 {vdd*fin} 0.5u {vdd*fin} 0.5001u {vdd} 3u {vdd} 3.0001u 0)
vdi4 DI4 0 pwl(0 {vdd*fin} 0.5u {vdd*fin} 0.5001u {vdd} 3u {vdd} 3.0001u 0)
vdi5 DI5 0 pwl(0 {vdd*fin} 0.5u {vdd*fin} 0.5001u {vdd} 3u {vdd} 3.0001u 0)
vdi6 DI6 0 pwl(0 {vdd*fin} 0.5u {vdd*fin} 0.5001u {vdd} 3u {vdd} 3.0001u 0)
vdi7 DI7 0 pwl(0 {vdd*fin} 0.5u {vdd*fin} 0.5001u {vdd} 3u {vdd} 3.0001u 0)
vdi8 DI8 0 pwl(0 {vdd*fin} 0.5u {vdd*fin} 0.5001u {vdd} 3u {vdd} 3.0001u 0)
vdi9 DI9 0 pwl(0 {vdd*fin} 0.5u {vdd*fin} 0.5001u {vdd} 3u {vdd} 3.0001u 0)
.save v(outp) v(outn) v(d9) v(vdd) v(xdac.xamp.xcore.xota.x1) v(xdac.xamp.xcore.xota.x2) v(xdac.xamp.bpg1)
+ v(xdac.xamp.bpg2) v(xdac.xamp.bng1) v(xdac.xamp.bng2) v(xdac.xamp.xcore.vrefbp) v(xdac.xamp.xcore.vrefbn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set satamp = xdac.xamp.xcore
op
let vod_lo = v(outp)-v(outn)
echo "vod_final_code0 = $&vod_lo"
let vod = vod_lo
let vcm = (v(outp)+v(outn))/2
let x1 = v(xdac.xamp.xcore.xota.x1)
let x2 = v(xdac.xamp.xcore.xota.x2)
let bpg1 = v(xdac.xamp.bpg1)
let bpg2 = v(xdac.xamp.bpg2)
let bng1 = v(xdac.xamp.bng1)
let bng2 = v(xdac.xamp.bng2)
wrdata settle_op0.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2
set satfile = sat_settle_op0
.include $ROOT/benches/common/sat_write.sp
alterparam fin=1
reset
op
let vod_hi = v(outp)-v(outn)
echo "vod_final_code1023 = $&vod_hi"
let vod = vod_hi
let vcm = (v(outp)+v(outn))/2
let x1 = v(xdac.xamp.xcore.xota.x1)
let x2 = v(xdac.xamp.xcore.xota.x2)
let bpg1 = v(xdac.xamp.bpg1)
let bpg2 = v(xdac.xamp.bpg2)
let bng1 = v(xdac.xamp.bng1)
let bng2 = v(xdac.xamp.bng2)
wrdata settle_op1023.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2
set satfile = sat_settle_op1023
.include $ROOT/benches/common/sat_write.sp
echo "$&vod_hi $&op1.vod_lo" > settle_final.txt
alterparam fin=0
reset
tran 0.1n 5.5u 0 1n
let vod = v(outp)-v(outn)
let d9 = v(d9)
let vcm = (v(outp)+v(outn))/2
let x1 = v(xdac.xamp.xcore.xota.x1)
let x2 = v(xdac.xamp.xcore.xota.x2)
let bpg1 = v(xdac.xamp.bpg1)
let bpg2 = v(xdac.xamp.bpg2)
let bng1 = v(xdac.xamp.bng1)
let bng2 = v(xdac.xamp.bng2)
wrdata settle.dat vod d9 vcm x1 x2 bpg1 bpg2 bng1 bng2
.endc
.end
