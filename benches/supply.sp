* pomelo-dac supply: VDD current at code 512 in the range {range_hi}
* read in a transient, since a failed operating point could leave a latch set
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/spice/amp.spice
.include $ROOT/spice/pomelo_core.spice
.include $ROOT/benches/common/nodeset_core.sp
.param code=512 rhi={range_hi}
xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
.save i(vdd) v(outp) v(outn)
.control
set num_threads=1
tran 1n 3u
meas tran iavg avg i(vdd) from=2u to=3u
let idd = -iavg*1000
echo "idd_ma = $&idd"
.endc
.end
