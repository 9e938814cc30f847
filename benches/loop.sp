* pomelo-dac loop: differential loop gain in the range {range_hi}, code 512
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/benches/common/loop_build.sp
.include $ROOT/benches/common/join_out.sp
.include $ROOT/benches/common/join_boost.sp
.include $ROOT/benches/common/kick_loop.sp
.param code=512 rhi={range_hi}
vprp AINP GP dc 0 ac 0.5
vprn AINN GN dc 0 ac 0.5 180
iprp 0 GP dc 0 ac 0
iprn 0 GN dc 0 ac 0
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
let va1 = v(ainp)-v(ainn)
let vn1 = v(gp)-v(gn)
let vo1 = v(aoutp)-v(aoutn)
alter @vprp[acmag]=0
alter @vprn[acmag]=0
alter @iprp[acmag]=0.5
alter @iprn[acmag]=0.5
alter @iprn[acphase]=180
ac dec 50 0.01 2g
let ia2 = -(i(vprp)-i(vprn))
let re_va1 = real(ac1.va1)
let im_va1 = imag(ac1.va1)
let re_vn1 = real(ac1.vn1)
let im_vn1 = imag(ac1.vn1)
let re_vo1 = real(ac1.vo1)
let im_vo1 = imag(ac1.vo1)
let re_ia2 = real(ia2)
let im_ia2 = imag(ia2)
wrdata loop.dat re_va1 im_va1 re_vn1 im_vn1 re_vo1 im_vo1 re_ia2 im_ia2
tran 1n 0.7u
set kickfile = kick
.include $ROOT/benches/common/kick_write_loop.sp
.endc
.end
