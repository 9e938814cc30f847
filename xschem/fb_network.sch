v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -920 0 0 {name=p3 lab=RANGE_HI}
C {iopin.sym} -600 -880 0 0 {name=p4 lab=LP}
C {iopin.sym} -600 -840 0 0 {name=p5 lab=LN}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -600 -760 0 0 {name=p7 lab=OUTN}
C {opin.sym} -600 -720 0 0 {name=p8 lab=GP}
C {opin.sym} -600 -680 0 0 {name=p9 lab=GN}
T {fb_network: per side L --Ra=R/3-- T --Rb=2R/3-- crossed output (LP..OUTN, LN..OUTP), R = one res_high_po unit W=4 L=122 (the ladder unit). Ra = 3 units in parallel, Rb = two Ra groups in series: every resistor of the gain ratio is the same unit.} -600 -1300 0 0 0.3 0.3 {}
T {Kelvin taps: RANGE_HI=1 joins GP to LP (gain (Ra+Rb)/R_L = 1), RANGE_HI=0 joins GP to TP (gain Rb/(R_L+Ra) = 1/2). Tap switches carry gate current only. nfet_01v8 in an isolated p-well, body tied to its tap node (no body effect at 0.93-0.95 V).} -600 -1250 0 0 0.3 0.3 {}
T {Feed-forward caps: Ca = 2 MIM units across Ra, Cb = 1 unit across Rb (Ra*Ca = Rb*Cb), unit 12x12 um (about 0.3 pF): sized for about 70 deg of loop phase margin at ff_cold, no more, because Ra*Ca (2 ns) sits in the signal path} -600 -1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=RAP1
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 sig_type=std_logic lab=LP}
C {lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {RAP1: Ra = 3 units in parallel (R/3), unit for matching} 60 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=RAP2
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -630 0 1 {name=l4 sig_type=std_logic lab=LP}
C {lab_pin.sym} 200 -570 0 1 {name=l5 sig_type=std_logic lab=tp}
C {lab_pin.sym} 180 -600 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=RAP3
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -630 0 1 {name=l7 sig_type=std_logic lab=LP}
C {lab_pin.sym} 400 -570 0 1 {name=l8 sig_type=std_logic lab=tp}
C {lab_pin.sym} 380 -600 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RBP1
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l10 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 -370 0 1 {name=l11 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {RBP1: Rb upper group (3 units in parallel)} 60 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=RBP4
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -280 0 1 {name=l13 sig_type=std_logic lab=bp}
C {lab_pin.sym} 0 -220 0 1 {name=l14 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 -250 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {RBP4: Rb lower group (3 units in parallel)} 60 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=RBP2
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -430 0 1 {name=l16 sig_type=std_logic lab=tp}
C {lab_pin.sym} 200 -370 0 1 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 180 -400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -250 0 0 {name=RBP5
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -280 0 1 {name=l19 sig_type=std_logic lab=bp}
C {lab_pin.sym} 200 -220 0 1 {name=l20 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 -250 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=RBP3
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -430 0 1 {name=l22 sig_type=std_logic lab=tp}
C {lab_pin.sym} 400 -370 0 1 {name=l23 sig_type=std_logic lab=bp}
C {lab_pin.sym} 380 -400 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -250 0 0 {name=RBP6
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -280 0 1 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 400 -220 0 1 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 -250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -600 0 0 {name=CAP1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -630 0 1 {name=l28 sig_type=std_logic lab=LP}
C {lab_pin.sym} 800 -570 0 1 {name=l29 sig_type=std_logic lab=tp}
T {CAP1: Ca = 2 units across Ra (feed-forward); bottom plate (c1) on the tap node} 860 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=CAP2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=l30 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1000 -570 0 1 {name=l31 sig_type=std_logic lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CBP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l32 sig_type=std_logic lab=tp}
C {lab_pin.sym} 800 -270 0 1 {name=l33 sig_type=std_logic lab=OUTN}
T {CBP: Cb = 1 unit across Rb (Rb*Cb = Ra*Ca); bottom plate on the output} 860 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MHP L=0.15 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l34 sig_type=std_logic lab=GP}
C {lab_pin.sym} 180 0 0 0 {name=l35 sig_type=std_logic lab=rh}
C {lab_pin.sym} 220 30 0 1 {name=l36 sig_type=std_logic lab=LP}
C {lab_pin.sym} 220 0 0 1 {name=l37 sig_type=std_logic lab=LP}
T {MHP: high-range tap, VGS=VDD-0.95, body at its tap, L min, W for Ron <= 500 Ohm at ss_cold Triode switch: sized for Ron, gm/Id does not apply.} 260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MLP L=0.15 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 120 0 1 {name=l38 sig_type=std_logic lab=GP}
C {lab_pin.sym} 180 150 0 0 {name=l39 sig_type=std_logic lab=rhb}
C {lab_pin.sym} 220 180 0 1 {name=l40 sig_type=std_logic lab=tp}
C {lab_pin.sym} 220 150 0 1 {name=l41 sig_type=std_logic lab=tp}
T {MLP: low-range tap, same device, body at its tap Triode switch: sized for Ron, gm/Id does not apply.} 260 140 0 0 0.15 0.15 {}
C {capa.sym} 1200 0 0 0 {name=CW_gP
m=1
value=30f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1200 -30 0 1 {name=l42 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1200 30 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {wire load: gate route to the amp input, 300 um} 1240 -10 0 0 0.15 0.15 {}
C {capa.sym} 1200 -300 0 0 {name=CW_oP
m=1
value=36f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1200 -330 0 1 {name=l44 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 -270 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {wire load: output route back to the string, 300 um (30 fF), + Cb bottom plate (~2 % of Cb)} 1240 -310 0 0 0.15 0.15 {}
C {capa.sym} 1400 -300 0 0 {name=CW_tP
m=1
value=40f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1400 -330 0 1 {name=l46 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1400 -270 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {load estimate: tap net 100 um + isolated p-well to deep n-well of the tap switch} 1440 -310 0 0 0.15 0.15 {}
C {capa.sym} 1400 -600 0 0 {name=CW_lP
m=1
value=30f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1400 -630 0 1 {name=l48 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1400 -570 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {load estimate: isolated p-well to deep n-well of the tap switch} 1440 -610 0 0 0.15 0.15 {}
C {capa.sym} 1600 -300 0 0 {name=CW_bpP
m=1
value=12f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1600 -330 0 1 {name=l50 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1600 -270 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {load estimate: MIM bottom plates of Ca (~2 % of Ca, met3 to substrate)} 1640 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -600 0 0 {name=RAN1
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -630 0 1 {name=l52 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2000 -570 0 1 {name=l53 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1980 -600 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {RAN1: Ra = 3 units in parallel (R/3), unit for matching} 2060 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -600 0 0 {name=RAN2
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 -630 0 1 {name=l55 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2200 -570 0 1 {name=l56 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2180 -600 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 -600 0 0 {name=RAN3
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 -630 0 1 {name=l58 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2400 -570 0 1 {name=l59 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2380 -600 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -400 0 0 {name=RBN1
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -430 0 1 {name=l61 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2000 -370 0 1 {name=l62 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1980 -400 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {RBN1: Rb upper group (3 units in parallel)} 2060 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -250 0 0 {name=RBN4
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -280 0 1 {name=l64 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2000 -220 0 1 {name=l65 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1980 -250 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {RBN4: Rb lower group (3 units in parallel)} 2060 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -400 0 0 {name=RBN2
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 -430 0 1 {name=l67 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2200 -370 0 1 {name=l68 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2180 -400 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -250 0 0 {name=RBN5
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 -280 0 1 {name=l70 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2200 -220 0 1 {name=l71 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2180 -250 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 -400 0 0 {name=RBN3
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 -430 0 1 {name=l73 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2400 -370 0 1 {name=l74 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2380 -400 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 -250 0 0 {name=RBN6
W=4
L=122
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 -280 0 1 {name=l76 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2400 -220 0 1 {name=l77 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2380 -250 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -600 0 0 {name=CAN1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -630 0 1 {name=l79 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2800 -570 0 1 {name=l80 sig_type=std_logic lab=tn}
T {CAN1: Ca = 2 units across Ra (feed-forward); bottom plate (c1) on the tap node} 2860 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -600 0 0 {name=CAN2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -630 0 1 {name=l81 sig_type=std_logic lab=LN}
C {lab_pin.sym} 3000 -570 0 1 {name=l82 sig_type=std_logic lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -300 0 0 {name=CBN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -330 0 1 {name=l83 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2800 -270 0 1 {name=l84 sig_type=std_logic lab=OUTP}
T {CBN: Cb = 1 unit across Rb (Rb*Cb = Ra*Ca); bottom plate on the output} 2860 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MHN L=0.15 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -30 0 1 {name=l85 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2180 0 0 0 {name=l86 sig_type=std_logic lab=rh}
C {lab_pin.sym} 2220 30 0 1 {name=l87 sig_type=std_logic lab=LN}
C {lab_pin.sym} 2220 0 0 1 {name=l88 sig_type=std_logic lab=LN}
T {MHN: high-range tap, VGS=VDD-0.95, body at its tap, L min, W for Ron <= 500 Ohm at ss_cold Triode switch: sized for Ron, gm/Id does not apply.} 2260 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=MLN L=0.15 W=48 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 120 0 1 {name=l89 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2180 150 0 0 {name=l90 sig_type=std_logic lab=rhb}
C {lab_pin.sym} 2220 180 0 1 {name=l91 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2220 150 0 1 {name=l92 sig_type=std_logic lab=tn}
T {MLN: low-range tap, same device, body at its tap Triode switch: sized for Ron, gm/Id does not apply.} 2260 140 0 0 0.15 0.15 {}
C {capa.sym} 3200 0 0 0 {name=CW_gN
m=1
value=30f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3200 -30 0 1 {name=l93 sig_type=std_logic lab=GN}
C {lab_pin.sym} 3200 30 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {wire load: gate route to the amp input, 300 um} 3240 -10 0 0 0.15 0.15 {}
C {capa.sym} 3200 -300 0 0 {name=CW_oN
m=1
value=36f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3200 -330 0 1 {name=l95 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3200 -270 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {wire load: output route back to the string, 300 um (30 fF), + Cb bottom plate (~2 % of Cb)} 3240 -310 0 0 0.15 0.15 {}
C {capa.sym} 3400 -300 0 0 {name=CW_tN
m=1
value=40f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3400 -330 0 1 {name=l97 sig_type=std_logic lab=tn}
C {lab_pin.sym} 3400 -270 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {load estimate: tap net 100 um + isolated p-well to deep n-well of the tap switch} 3440 -310 0 0 0.15 0.15 {}
C {capa.sym} 3400 -600 0 0 {name=CW_lN
m=1
value=30f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3400 -630 0 1 {name=l99 sig_type=std_logic lab=LN}
C {lab_pin.sym} 3400 -570 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {load estimate: isolated p-well to deep n-well of the tap switch} 3440 -610 0 0 0.15 0.15 {}
C {capa.sym} 3600 -300 0 0 {name=CW_bpN
m=1
value=12f
footprint=1206
device="wire load"}
C {lab_pin.sym} 3600 -330 0 1 {name=l101 sig_type=std_logic lab=tn}
C {lab_pin.sym} 3600 -270 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {load estimate: MIM bottom plates of Ca (~2 % of Ca, met3 to substrate)} 3640 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 200 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 170 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 200 0 0 {name=l104 sig_type=std_logic lab=RANGE_HI}
C {lab_pin.sym} -380 230 0 1 {name=l105 sig_type=std_logic lab=rhb}
C {lab_pin.sym} -380 200 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {inv1: 2/1 um, input ~5 fF, drives the low taps (~0.15 pF) Logic inverter: gm/Id does not apply.} -340 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 270 0 1 {name=l107 sig_type=std_logic lab=rhb}
C {lab_pin.sym} -420 300 0 0 {name=l108 sig_type=std_logic lab=RANGE_HI}
C {lab_pin.sym} -380 330 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 300 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 200 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 170 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 200 0 0 {name=l112 sig_type=std_logic lab=rhb}
C {lab_pin.sym} -180 230 0 1 {name=l113 sig_type=std_logic lab=rh}
C {lab_pin.sym} -180 200 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {inv2: 2/1 um, drives the high taps Logic inverter: gm/Id does not apply.} -140 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 270 0 1 {name=l115 sig_type=std_logic lab=rh}
C {lab_pin.sym} -220 300 0 0 {name=l116 sig_type=std_logic lab=rhb}
C {lab_pin.sym} -180 330 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 300 0 1 {name=l118 sig_type=std_logic lab=VSS}
