* pomelo-dac headroom: least VDS - Vdsat over the stack devices of the amplifier, codes 512, 0 and 1023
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
.save v(outp) v(outn) v(xdac.xamp.xcore.xota.x1) v(xdac.xamp.xcore.xota.x2) v(xdac.xamp.bpg1) v(xdac.xamp.bpg2)
+ v(xdac.xamp.bng1) v(xdac.xamp.bng2)
+ v(xdac.xamp.xcore.vrefbp) v(xdac.xamp.xcore.vrefbn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set satamp = xdac.xamp.xcore
* tail, input pairs, every cascode, sink, trim and folding device, stage 2, booster and cmfb stacks
alterparam code=512
reset
op
set kickfile = op_512
.include $ROOT/benches/common/kick_write.sp
set satfile = sat_op_512
.include $ROOT/benches/common/sat_write.sp
foreach d xota.xmt xota.xm11 xota.xm12 xota.xmns1 xota.xmns2 xota.xmnt1 xota.xmnt2 xota.xmnc1 xota.xmnc2 xota.xm21 xota.xm22 xbp.xm1 xbp.xm2 xbp.xmt xbp.xmk1 xbp.xmk2 xbn.xms1 xbn.xms2 xbn.xmc1 xbn.xmc2 xcm.xme1 xcm.xme2 xcm.xmet1 xcm.xmet2
  let vds = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  let mg = 1000*(vds - vdsat)
  echo "512 $d $&mg" >> headroom.txt
end
foreach d xota.xmpf1 xota.xmpf2 xota.xmpc1 xota.xmpc2 xota.xmp21 xota.xmp22 xbp.xms1 xbp.xms2 xbp.xmc1 xbp.xmc2 xbn.xmt xbn.xm1 xbn.xm2 xbn.xmpc1 xbn.xmpc2 xbn.xml1 xbn.xml2
  let vds = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  let mg = 1000*(vds - vdsat)
  echo "512 $d $&mg" >> headroom.txt
end
tran 1n 0.7u
set kickfile = kick_512
.include $ROOT/benches/common/kick_write.sp
alterparam code=0
reset
op
set kickfile = op_0
.include $ROOT/benches/common/kick_write.sp
set satfile = sat_op_0
.include $ROOT/benches/common/sat_write.sp
foreach d xota.xmt xota.xm11 xota.xm12 xota.xmns1 xota.xmns2 xota.xmnt1 xota.xmnt2 xota.xmnc1 xota.xmnc2 xota.xm21 xota.xm22 xbp.xm1 xbp.xm2 xbp.xmt xbp.xmk1 xbp.xmk2 xbn.xms1 xbn.xms2 xbn.xmc1 xbn.xmc2 xcm.xme1 xcm.xme2 xcm.xmet1 xcm.xmet2
  let vds = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  let mg = 1000*(vds - vdsat)
  echo "0 $d $&mg" >> headroom.txt
end
foreach d xota.xmpf1 xota.xmpf2 xota.xmpc1 xota.xmpc2 xota.xmp21 xota.xmp22 xbp.xms1 xbp.xms2 xbp.xmc1 xbp.xmc2 xbn.xmt xbn.xm1 xbn.xm2 xbn.xmpc1 xbn.xmpc2 xbn.xml1 xbn.xml2
  let vds = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  let mg = 1000*(vds - vdsat)
  echo "0 $d $&mg" >> headroom.txt
end
tran 1n 0.7u
set kickfile = kick_0
.include $ROOT/benches/common/kick_write.sp
alterparam code=1023
reset
op
set kickfile = op_1023
.include $ROOT/benches/common/kick_write.sp
set satfile = sat_op_1023
.include $ROOT/benches/common/sat_write.sp
foreach d xota.xmt xota.xm11 xota.xm12 xota.xmns1 xota.xmns2 xota.xmnt1 xota.xmnt2 xota.xmnc1 xota.xmnc2 xota.xm21 xota.xm22 xbp.xm1 xbp.xm2 xbp.xmt xbp.xmk1 xbp.xmk2 xbn.xms1 xbn.xms2 xbn.xmc1 xbn.xmc2 xcm.xme1 xcm.xme2 xcm.xmet1 xcm.xmet2
  let vds = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  let mg = 1000*(vds - vdsat)
  echo "1023 $d $&mg" >> headroom.txt
end
foreach d xota.xmpf1 xota.xmpf2 xota.xmpc1 xota.xmpc2 xota.xmp21 xota.xmp22 xbp.xms1 xbp.xms2 xbp.xmc1 xbp.xmc2 xbn.xmt xbn.xm1 xbn.xm2 xbn.xmpc1 xbn.xmpc2 xbn.xml1 xbn.xml2
  let vds = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  let mg = 1000*(vds - vdsat)
  echo "1023 $d $&mg" >> headroom.txt
end
tran 1n 0.7u
set kickfile = kick_1023
.include $ROOT/benches/common/kick_write.sp
.endc
.end
