* decks include spice/amp.spice before this file
.subckt pomelo_core VDD VSS VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN
xlp VDD VSS VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LP r2r_ladder
* references swapped: the N ladder makes the complement
xln VDD VSS VREFN VREFP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LN r2r_ladder
* strings crossed: LP's string ends on OUTN
xfb VDD VSS RANGE_HI LP LN OUTP OUTN GP GN fb_network
xamp VDD VSS IBIAS VCM GP GN OUTP OUTN amp
.ends pomelo_core
