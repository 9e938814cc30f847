* supplies, references and bias
* references through 1 ohm with 100 nF at the pins: at 10 ohm the ladders' code-dependent current moves the span
vdd VDD 0 {vdd}
vrefp_src refp_s 0 1.4 ac 0
rrefp refp_s VREFP 1
crefp VREFP 0 100n
vrefn_src refn_s 0 0.6
rrefn refn_s VREFN 1
crefn VREFN 0 100n
vcm_src VCM 0 0.9
ibias 0 IBIAS 10u
