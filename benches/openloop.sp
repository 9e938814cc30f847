* pomelo-dac openloop: main amplifier's gain at its own pins, in the DAC at code 512, high range
* the loop stays closed at DC, and an AC source in series at the amplifier's inputs excites it
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/benches/common/loop_build.sp
.include $ROOT/benches/common/join_out.sp
.include $ROOT/benches/common/join_boost.sp
.include $ROOT/benches/common/kick_loop.sp
.param code=512 rhi=1
vidp AINP GP dc 0 ac 0.5
vidn AINN GN dc 0 ac 0.5 180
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
let a = (v(aoutp)-v(aoutn))/(v(ainp)-v(ainn))
let re_a = real(a)
let im_a = imag(a)
wrdata openloop.dat re_a im_a
tran 1n 0.7u
set kickfile = kick
.include $ROOT/benches/common/kick_write_loop.sp
wrnodev settled.ic
.endc
.end
