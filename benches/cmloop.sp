* pomelo-dac cmloop: common-mode loop of the main amplifier, code 512, high range
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/benches/common/loop_build.sp
.include $ROOT/benches/common/join_in.sp
.include $ROOT/benches/common/join_boost.sp
.include $ROOT/benches/common/kick_loop.sp
.param code=512 rhi=1
vcpp OUTP AOUTP dc 0 ac 1
vcpn OUTN AOUTN dc 0 ac 1
icpp 0 AOUTP dc 0 ac 0
icpn 0 AOUTN dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set satamp = xamp
op
set kickfile = op
.include $ROOT/benches/common/kick_write_loop.sp
set satfile = sat_op
.include $ROOT/benches/common/sat_write.sp
ac dec 50 0.01 2g
let va1 = (v(outp)+v(outn))/2
let vn1 = (v(aoutp)+v(aoutn))/2
alter @vcpp[acmag]=0
alter @vcpn[acmag]=0
alter @icpp[acmag]=1
alter @icpn[acmag]=1
ac dec 50 0.01 2g
let ia2 = -(i(vcpp)+i(vcpn))/2
let re_va1 = real(ac1.va1)
let im_va1 = imag(ac1.va1)
let re_vn1 = real(ac1.vn1)
let im_vn1 = imag(ac1.vn1)
let re_ia2 = real(ia2)
let im_ia2 = imag(ia2)
wrdata cmloop.dat re_va1 im_va1 re_vn1 im_vn1 re_ia2 im_ia2
tran 1n 0.7u
set kickfile = kick
.include $ROOT/benches/common/kick_write_loop.sp
.endc
.end
