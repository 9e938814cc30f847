* pomelo-dac headroom (a project row, design review R7): the least VDS - Vdsat, in mV, over the stage-1 tail,
* folding sources, every cascode and sink of stage 1, stage 2 (both devices), and the output devices of both boosters,
* from DC operating points of the whole DAC at codes 0, 512 and 1023 in the high range (the outputs at both ends of
* their swing and at midscale). |VDS| and |Vdsat| are the kit model's own operating-point values.
* Prints margin_mv, and each device's figure into headroom.txt in the run folder for reading.
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/spice/amp.spice
.include $ROOT/spice/pomelo_core.spice
.param code=512 rhi=1
xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
.control
set num_threads=1
let least = 1e9
foreach c 512 0 1023
  alterparam code=$c
  reset
  op
  foreach d xota.xmt xota.xmns1 xota.xmns2 xota.xmnc1 xota.xmnc2 xota.xm21 xota.xm22 xbp.xmk1 xbp.xmk2 xbn.xmc1 xbn.xmc2
    let vds = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
    let mg = 1000*(vds - vdsat)
    echo "code $c $d vds $&vds vdsat $&vdsat margin_mv $&mg" >> headroom.txt
    if mg < least
      let least = mg
    end
  end
  foreach d xota.xmpf1 xota.xmpf2 xota.xmpc1 xota.xmpc2 xota.xmp21 xota.xmp22 xbp.xmc1 xbp.xmc2 xbn.xmpc1 xbn.xmpc2 xbn.xml1 xbn.xml2
    let vds = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdac.xamp.xcore.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    let mg = 1000*(vds - vdsat)
    echo "code $c $d vds $&vds vdsat $&vdsat margin_mv $&mg" >> headroom.txt
    if mg < least
      let least = mg
    end
  end
end
echo "margin_mv = $&least"
.endc
.end
