* pomelo-dac bench supplies and references (included by every deck).
* VDD from the corner's {vdd}. The references come from the bench: VREFP = 1.4 V and VREFN = 0.6 V, each through
* 1 ohm with 100 nF at the pins (the source impedance the datasheet asks for; 10 ohm moves the span with the code:
* see the datasheet, reference inputs). VCM = 0.9 V drives gates only. IBIAS = 10 uA into the IBIAS pin from a
* source of its own, so the VDD source carries only the IP's current.
vdd VDD 0 {vdd}
vrefp_src refp_s 0 1.4 ac 0
rrefp refp_s VREFP 1
crefp VREFP 0 100n
vrefn_src refn_s 0 0.6
rrefn refn_s VREFN 1
crefn VREFN 0 100n
vcm_src VCM 0 0.9
ibias 0 IBIAS 10u
