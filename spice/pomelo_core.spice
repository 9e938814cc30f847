* pomelo_core: the pomelo-dac analog core, hand-written above its blocks.
* Ports: VDD VSS VREFP VREFN VCM IBIAS D0 .. D9 RANGE_HI OUTP OUTN
* Two instances of one R-2R ladder cell; the N instance has VREFP/VREFN swapped and so makes the complement of the
* P instance's voltage. fb_network closes the inverting, fully differential loop around amp (crossed strings: LP's
* string ends on OUTN) and joins each amp input to the ladder node (RANGE_HI = 1, gain 1, +-0.8 V) or to the tap
* (RANGE_HI = 0, gain 1/2, +-0.4 V). Code 0 gives OUTP - OUTN = -0.8 V in the high range, code 1023 +0.8 V.
* Decks include spice/amp.spice before this file.
.subckt pomelo_core VDD VSS VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN
xlp VDD VSS VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LP r2r_ladder
xln VDD VSS VREFN VREFP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LN r2r_ladder
xfb VDD VSS RANGE_HI LP LN OUTP OUTN GP GN fb_network
xamp VDD VSS IBIAS VCM GP GN OUTP OUTN amp
.ends pomelo_core
