* pomelo-dac bench: the whole DAC built from two r2r_ladder, fb_network and amp_core (the amp with its loops on
* ports, spice/amp.spice), so that a probe can sit in series on a loop (design review R5). The wiring is pomelo_core's.
* Each loop is cut in two nets, amp side / rest side, which the deck joins with a 0 V source or a probe:
*   AINP / GP, AINN / GN        main amp inputs (differential loop)
*   AOUTP / OUTP, AOUTN / OUTN  main amp outputs (common-mode loop; OUTP/OUTN carry the load, string and CM sense)
*   BPG1 / BPO1, BPG2 / BPO2    PMOS cascode gates / booster_p outputs
*   BNG1 / BNO1, BNG2 / BNO2    NMOS cascode gates / booster_n outputs
*   BPCMI / BPCMO, BNCMI / BNCMO  each booster's common-mode control input / its CM amplifier's output
* Loads: 2 pF per output (the specification's load). Inner nets of the amp: xamp.xcore.NET (xamp.xcore.xota.NET).
.include $ROOT/benches/common/leaves.sp
.include $ROOT/spice/amp.spice
.include $ROOT/benches/common/nodeset_loop.sp
xlp VDD 0 VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LP r2r_ladder
xln VDD 0 VREFN VREFP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LN r2r_ladder
xfb VDD 0 RANGE_HI LP LN OUTP OUTN GP GN fb_network
xamp VDD 0 IBIAS VCM AINP AINN AOUTP AOUTN OUTP OUTN BPG1 BPG2 BPO1 BPO2 BNG1 BNG2 BNO1 BNO2
+ BPCMO BPCMI BNCMO BNCMI amp_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
