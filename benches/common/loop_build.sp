* the DAC built from its leaves with amp_core, so that a probe can sit in series on a loop
.include $ROOT/benches/common/leaves.sp
.include $ROOT/spice/amp.spice
.include $ROOT/benches/common/nodeset_loop.sp
xlp VDD 0 VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LP r2r_ladder
xln VDD 0 VREFN VREFP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LN r2r_ladder
xfb VDD 0 RANGE_HI LP LN OUTP OUTN GP GN fb_network
* each loop cut in two nets, amp side / rest side, joined by a 0 V source or a probe: AINP/GP and AINN/GN (main
* inputs), AOUTP/OUTP and AOUTN/OUTN (main outputs; OUTP/OUTN carry the load, string and CM sense), BPG/BPO and
* BNG/BNO (cascode gates / booster outputs), BPCMI/BPCMO and BNCMI/BNCMO (booster CM control / CM amplifier output)
xamp VDD 0 IBIAS VCM AINP AINN AOUTP AOUTN OUTP OUTN BPG1 BPG2 BPO1 BPO2 BNG1 BNG2 BNO1 BNO2
+ BPCMO BPCMI BNCMO BNCMI amp_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
