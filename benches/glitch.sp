* pomelo-dac glitch: major-carry step 511 -> 512 -> 511, high range, 5 us holds, 2 pF per output
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/spice/amp.spice
.include $ROOT/spice/pomelo_core.spice
.include $ROOT/benches/common/nodeset_core.sp
xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
vdir DIR 0 {vdd}
* g = 1 starts the sources at code 512, for the DC point of that final (a transient operating point takes the
* sources' values at t = 0)
.param g=0
vdi0 DI0 0 pwl(0 {vdd*(1-g)} 5u {vdd*(1-g)} 5.0001u 0 10u 0 10.0001u {vdd})
vdi1 DI1 0 pwl(0 {vdd*(1-g)} 5u {vdd*(1-g)} 5.0001u 0 10u 0 10.0001u {vdd})
vdi2 DI2 0 pwl(0 {vdd*(1-g)} 5u {vdd*(1-g)} 5.0001u 0 10u 0 10.0001u {vdd})
vdi3 DI3 0 pwl(0 {vdd*(1-g)} 5u {vdd*(1-g)} 5.0001u 0 10u 0 10.0001u {vdd})
vdi4 DI4 0 pwl(0 {vdd*(1-g)} 5u {vdd*(1-g)} 5.0001u 0 10u 0 10.0001u {vdd})
vdi5 DI5 0 pwl(0 {vdd*(1-g)} 5u {vdd*(1-g)} 5.0001u 0 10u 0 10.0001u {vdd})
vdi6 DI6 0 pwl(0 {vdd*(1-g)} 5u {vdd*(1-g)} 5.0001u 0 10u 0 10.0001u {vdd})
vdi7 DI7 0 pwl(0 {vdd*(1-g)} 5u {vdd*(1-g)} 5.0001u 0 10u 0 10.0001u {vdd})
vdi8 DI8 0 pwl(0 {vdd*(1-g)} 5u {vdd*(1-g)} 5.0001u 0 10u 0 10.0001u {vdd})
vdi9 DI9 0 pwl(0 {vdd*g} 5u {vdd*g} 5.0001u {vdd} 10u {vdd} 10.0001u 0)
.save v(outp) v(outn) v(d9) v(vdd) v(xdac.xamp.xcore.xota.x1) v(xdac.xamp.xcore.xota.x2) v(xdac.xamp.bpg1)
+ v(xdac.xamp.bpg2) v(xdac.xamp.bng1) v(xdac.xamp.bng2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* finals: the DC points of codes 511 and 512
op
let vod = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let x1 = v(xdac.xamp.xcore.xota.x1)
let x2 = v(xdac.xamp.xcore.xota.x2)
let bpg1 = v(xdac.xamp.bpg1)
let bpg2 = v(xdac.xamp.bpg2)
let bng1 = v(xdac.xamp.bng1)
let bng2 = v(xdac.xamp.bng2)
wrdata glitch_op511.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2
alterparam g=1
reset
op
let vod = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let x1 = v(xdac.xamp.xcore.xota.x1)
let x2 = v(xdac.xamp.xcore.xota.x2)
let bpg1 = v(xdac.xamp.bpg1)
let bpg2 = v(xdac.xamp.bpg2)
let bng1 = v(xdac.xamp.bng1)
let bng2 = v(xdac.xamp.bng2)
wrdata glitch_op512.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2
alterparam g=0
reset
tran 0.1n 15u 0 2n
let vod = v(outp)-v(outn)
let d9 = v(d9)
let vcm = (v(outp)+v(outn))/2
let x1 = v(xdac.xamp.xcore.xota.x1)
let x2 = v(xdac.xamp.xcore.xota.x2)
let bpg1 = v(xdac.xamp.bpg1)
let bpg2 = v(xdac.xamp.bpg2)
let bng1 = v(xdac.xamp.bng1)
let bng2 = v(xdac.xamp.bng2)
wrdata glitch.dat vod d9 vcm x1 x2 bpg1 bpg2 bng1 bng2
.endc
.end
