* pomelo-dac supply: current from the VDD source alone (references and IBIAS are separate bench sources), averaged
* over an idle window (2 us to 3 us) of a transient at code 512 in the range {range_hi}. A transient, not an
* operating point, so no state can be left where a failed operating point would put it. Prints idd_ma.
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
