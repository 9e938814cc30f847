* The cells of bench settle
* ota_main, extracted by Magic
.subckt ota_main VDD VSS INP INN OUTP OUTN CMC1 CMC2 VBN VBP BPS1 BPS2 BPG1 BPG2 BNS1 BNS2 BNG1 BNG2
X0 VDD VBP BPS2 VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
.ends
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
* r2r_ladder
.subckt r2r_ladder VDD VSS VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 OUT
XRLta mt n0 VSS sky130_fd_pr__res_high_po w=4 l=121.91 mult=1 m=1
.ends
* fb_network
.subckt fb_network VDD VSS RANGE_HI LP LN OUTP OUTN GP GN
.ends
