v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -600 -680 0 0 {name=p4 lab=VBN}
C {opin.sym} -600 -640 0 0 {name=p5 lab=VBNC}
C {opin.sym} -600 -600 0 0 {name=p6 lab=VBP}
C {opin.sym} -600 -560 0 0 {name=p7 lab=VBPC}
C {opin.sym} -600 -520 0 0 {name=p8 lab=VREFBP}
C {opin.sym} -600 -480 0 0 {name=p9 lab=VREFBN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M0: reference diode for the 10 uA from IBIAS; NMOS mirror unit 4/2, L=2 for area: its VGS error moves every copy's current} 70 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN1 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=IBIAS}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {MN1: four mirror units (16/2, nf 4), 40 uA into the VBP diode; fingers average the mismatch} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP0 L=1 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=VBP}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VDD}
T {MP0: VBP diode, 4 unit PMOS fingers (32/1, nf 4) at 40 uA (1.25 uA/um, gm/Id 9.6): larger area for matching} 1470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP1 L=1 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 2080 0 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} 2120 30 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=VDD}
T {MP1: gm/Id 9.6 at tt; feeds 40 uA to the VBN diode; 4 unit fingers (32/1, nf 4)} 2170 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN0 L=1 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} -20 320 0 1 {name=l18 lab=VBN}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=VSS}
T {MN0: gm/Id 9.5 at tt; VBN diode, 4 unit NMOS fingers (8/1, nf 4) at 40 uA; the unit density is kept, the area is for matching} 70 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=MP2 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 290 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 680 320 0 1 {name=l22 lab=VBP}
C {lab_pin.sym} 720 350 0 0 {name=l23 lab=VBNC}
C {lab_pin.sym} 720 320 0 0 {name=l24 lab=VDD}
T {MP2: two unit PMOS fingers (16/1, nf 2), 20 uA into the VBNC stack: twice the area of one unit, L=1 as the VBP diode} 770 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MNC1 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 290 0 0 {name=l25 lab=VBNC}
C {lab_pin.sym} 1380 320 0 1 {name=l26 lab=VBNC}
C {lab_pin.sym} 1420 350 0 0 {name=l27 lab=NC}
C {lab_pin.sym} 1420 320 0 0 {name=l28 lab=VSS}
T {MNC1: replica of an NMOS cascode on VBNC (L=0.5, W=2 per 10 uA, 4/0.5 nf 2 at 20 uA), diode connected: VBNC = VGS(casc) + V(NC)} 1470 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MNC0 L=2 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 290 0 0 {name=l29 lab=NC}
C {lab_pin.sym} 2080 320 0 1 {name=l30 lab=VBNC}
C {lab_pin.sym} 2120 350 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 320 0 0 {name=l32 lab=VSS}
T {MNC0: triode device under the replica, two 1/2 fingers at 20 uA so V(NC) = 0.25 V at tt: a VBN sink under a VBNC cascode keeps VDS 0.25 V; tracks Vth and mobility} 2170 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 0 {name=l33 lab=VBPC}
C {lab_pin.sym} -20 640 0 1 {name=l34 lab=IBIAS}
C {lab_pin.sym} 20 670 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l36 lab=VSS}
T {MN2: one mirror unit (4/2), sinks 10 uA from the VBPC stack} 70 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=MPC1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 610 0 0 {name=l37 lab=PC}
C {lab_pin.sym} 680 640 0 1 {name=l38 lab=VBPC}
C {lab_pin.sym} 720 670 0 0 {name=l39 lab=VBPC}
C {lab_pin.sym} 720 640 0 0 {name=l40 lab=VDD}
T {MPC1: replica of a PMOS cascode on VBPC (L=0.5, W=8 per 10 uA, gm/Id 12.7), diode connected} 770 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MPC0 L=2 W=4.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 610 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 640 0 1 {name=l42 lab=VBPC}
C {lab_pin.sym} 1420 670 0 0 {name=l43 lab=PC}
C {lab_pin.sym} 1420 640 0 0 {name=l44 lab=VDD}
T {MPC0: gm/Id 4.2 at tt (code 512); triode device above the replica, W/L=4.4/2 sized so VDD - V(PC) = 0.25 V at tt: VSD of a VBP source under a VBPC cascode} 1470 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=MP3 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 610 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2080 640 0 1 {name=l46 lab=VBP}
C {lab_pin.sym} 2120 670 0 0 {name=l47 lab=VREFBN}
C {lab_pin.sym} 2120 640 0 0 {name=l48 lab=VDD}
T {MP3: two unit PMOS fingers (16/1, nf 2), 20 uA into the VREFBN replica: its current error moves VREFBN through the weak diode} 2170 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNR L=2.5 W=1.68 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 0 {name=l49 lab=VREFBN}
C {lab_pin.sym} -20 960 0 1 {name=l50 lab=VREFBN}
C {lab_pin.sym} 20 990 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l52 lab=VSS}
T {MNR: weak diode, two 0.84/2.5 fingers at 20 uA (4 times the first cut's area for matching): VREFBN = Vt + about 3 Vov, so the main NMOS cascodes' sources sit near 2 Vov and follow the sinks' Vdsat over process and temperature} 70 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=MN3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 930 0 0 {name=l56 lab=VREFBP}
C {lab_pin.sym} 1380 960 0 1 {name=l57 lab=IBIAS}
C {lab_pin.sym} 1420 990 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1420 960 0 0 {name=l59 lab=VSS}
T {MN3: one mirror unit (4/2), sinks 10 uA from the VREFBP replica} 1470 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 960 0 0 {name=MPR L=1 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 930 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 2080 960 0 1 {name=l61 lab=VREFBP}
C {lab_pin.sym} 2120 990 0 0 {name=l62 lab=VREFBP}
C {lab_pin.sym} 2120 960 0 0 {name=l63 lab=VDD}
T {MPR: weak diode 1.4/1 at 10 uA (5 times the first cut's area for matching): VREFBP = VDD - Vt - about 3 Vov, the PMOS side of the same scheme} 2170 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1280 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1250 0 0 {name=l67 lab=VBN}
C {lab_pin.sym} 700 1310 0 0 {name=l68 lab=VSS}
T {C1: MIM 20x20 um (about 0.8 pF) VBN to VSS: holds the sink gates against kicks from the tail and sink drains} 770 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1280 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 0 {name=l69 lab=VBP}
C {lab_pin.sym} 1400 1310 0 0 {name=l70 lab=VDD}
T {C2: MIM 20x20 um (about 0.8 pF) VBP to VDD: PMOS source gates follow VDD, kicks absorbed} 1470 1320 0 0 0.15 0.15 {}
C {capa.sym} 2100 1280 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 2100 1250 0 0 {name=l71 lab=VBN}
C {lab_pin.sym} 2100 1310 0 0 {name=l72 lab=VSS}
T {CW1: wire load, VBN route to the amp blocks, about 200 um at 0.1 fF/um} 2170 1320 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 0 1570 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 0 1630 0 0 {name=l74 lab=VSS}
T {CW2: wire load, VBP route, about 200 um} 70 1640 0 0 0.15 0.15 {}
C {capa.sym} 700 1600 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 700 1570 0 0 {name=l75 lab=VBNC}
C {lab_pin.sym} 700 1630 0 0 {name=l76 lab=VSS}
T {CW3: wire load, VBNC route, about 200 um} 770 1640 0 0 0.15 0.15 {}
C {capa.sym} 1400 1600 0 0 {name=CW4 m=1 value=20f}
C {lab_pin.sym} 1400 1570 0 0 {name=l77 lab=VBPC}
C {lab_pin.sym} 1400 1630 0 0 {name=l78 lab=VSS}
T {CW4: wire load, VBPC route, about 200 um} 1470 1640 0 0 0.15 0.15 {}
C {capa.sym} 2100 1600 0 0 {name=CW5 m=1 value=10f}
C {lab_pin.sym} 2100 1570 0 0 {name=l79 lab=VREFBP}
C {lab_pin.sym} 2100 1630 0 0 {name=l80 lab=VSS}
T {CW5: wire load, VREFBP route to booster_p, about 100 um} 2170 1640 0 0 0.15 0.15 {}
C {capa.sym} 0 1920 0 0 {name=CW6 m=1 value=10f}
C {lab_pin.sym} 0 1890 0 0 {name=l81 lab=VREFBN}
C {lab_pin.sym} 0 1950 0 0 {name=l82 lab=VSS}
T {CW6: wire load, VREFBN route to booster_n, about 100 um} 70 1960 0 0 0.15 0.15 {}
