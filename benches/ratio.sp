* pomelo-dac ratio: high-range full scale over low-range full scale, on transistors, from the DC operating points of
* codes 0 and 1023 in each range (OUTP - OUTN). Prints fs_ratio, fs_hi_v and fs_lo_v.
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/spice/amp.spice
.include $ROOT/spice/pomelo_core.spice
.param code=0 rhi=1
xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
.control
set num_threads=1
op
let v0h = v(outp)-v(outn)
alterparam code=1023
reset
op
let v1h = v(outp)-v(outn)
alterparam rhi=0
reset
op
let v1l = v(outp)-v(outn)
alterparam code=0
reset
op
let v0l = v(outp)-v(outn)
let fsh = op2.v1h - op1.v0h
let fsl = op3.v1l - v0l
let ratio = fsh/fsl
echo "fs_hi_v = $&fsh"
echo "fs_lo_v = $&fsl"
echo "fs_ratio = $&ratio"
.endc
.end
