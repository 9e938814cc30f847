v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_main: gain-boosted folded-cascode stage 1, NMOS common-source stage 2, Miller Cc + Rz} -400 -1000 0 0 0.4 0.4 {}
T {Side 1 = INP -> M11 -> BPS1, BPG1, X1, BNG1, BNS1, CMC1 -> M21 -> OUTP; side 2 = INN -> M12 -> BPS2, BPG2, X2, BNG2, BNS2, CMC2 -> M22 -> OUTN.} -400 -960 0 0 0.2 0.2 {}
T {INP to OUTP is non-inverting. Booster wiring in amp (inverting, crossed): booster_p INP=BPS1 INN=BPS2 OUTN->BPG1 OUTP->BPG2; booster_n INP=BNS1 INN=BNS2 OUTN->BNG1 OUTP->BNG2.} -400 -935 0 0 0.2 0.2 {}
T {Currents at tt: tail 158 uA, folding 2 x 198 uA, cascodes 2 x 119 uA (sink 9 + trim 110), stage 2 2 x 160 uA: about 0.69 mA from VDD.} -400 -910 0 0 0.2 0.2 {}
T {Start-up: the CM trim at full range sinks more than the folding sources, so X falls and stage 2 releases with both outputs at 0 V; the start-up bench's latch cases show it at every corner.} -400 -885 0 0 0.2 0.2 {}
T {Bias convention: VBN unit nfet 2/1 at 10 uA, VBP unit pfet 8/1 at 10 uA; the main cascodes' gate references come from weak replica diodes in bias_casc.} -400 -860 0 0 0.2 0.2 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -580 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -550 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=CMC1}
C {ipin.sym} -400 -490 0 0 {name=p8 lab=CMC2}
C {ipin.sym} -400 -460 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 -430 0 0 {name=p10 lab=VBP}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=BPS1}
C {iopin.sym} -400 -370 0 0 {name=p12 lab=BPS2}
C {ipin.sym} -400 -340 0 0 {name=p13 lab=BPG1}
C {ipin.sym} -400 -310 0 0 {name=p14 lab=BPG2}
C {iopin.sym} -400 -280 0 0 {name=p15 lab=BNS1}
C {iopin.sym} -400 -250 0 0 {name=p16 lab=BNS2}
C {ipin.sym} -400 -220 0 0 {name=p17 lab=BNG1}
C {ipin.sym} -400 -190 0 0 {name=p18 lab=BNG2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=1 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MT: tail 160 uA = 16 VBN units (2/1 per 10 uA, bias convention, gm/Id
~9); L=1 for ro. VDS = 0.93 V - VGS(M1x) = 0.21 V at ss_cold, Vdsat +
59 mV} 60 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M11 L=0.5 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=BPS1}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M1x: input pair 80 uA each, gm/Id ~21 (weak inversion: low VGS leaves
the tail its headroom at input CM 0.93 V, ss_cold); 160/0.5 = 80 um2
for flicker; L=0.5 keeps Cgs ~0.35 pF for the summing-node pole (160/1
was 2 nV quieter, 9 deg less PM)} 760 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPF1 L=1 W=160 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=BPS1}
C {lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MPFx: PMOS folding source 200 uA = 20 VBP units (8/1 per 10 uA, gm/Id
~10), 160 um2 for flicker; 200 uA > Itail so the cascode keeps 40 uA
with the pair fully switched} 1460 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPC1 L=0.5 W=96 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 30 0 1 {name=l13 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=BPG1}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 sig_type=std_logic lab=BPS1}
C {lab_pin.sym} 2120 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MPCx: gm/Id 12.5 at tt, 119 uA (96/0.5); gate from booster_p at VREFBP, which holds BPS near twice the folding sources' overdrive below VDD} 2160 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNC1 L=0.5 W=24 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2780 0 0 0 {name=l18 sig_type=std_logic lab=BNG1}
C {lab_pin.sym} 2820 30 0 1 {name=l19 sig_type=std_logic lab=BNS1}
C {lab_pin.sym} 2820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MNCx: gm/Id 12.7 at tt, 119 uA (24/0.5); gate from booster_n at VREFBN, which holds BNS near twice the sinks' overdrive} 2860 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MNS1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -30 0 1 {name=l21 sig_type=std_logic lab=BNS1}
C {lab_pin.sym} 3480 0 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3520 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MNSx: gm/Id 9.4 at tt (code 512); fixed NMOS sink, 1 VBN unit (10 uA): a floor of sink current
when the CM trim is off} 3560 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MNT1 L=1.5 W=36 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 320 0 1 {name=l25 sig_type=std_logic lab=BNS1}
C {lab_pin.sym} -20 350 0 0 {name=l26 sig_type=std_logic lab=CMC1}
C {lab_pin.sym} 20 380 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MNTx: gm/Id 10.0 at tt, 110 uA; CM trim, 36/1.5 nf 12 (3/1.5 fingers) = 4 x the 9/1.5 CMC diode, finger for finger; wide for a low Vdsat} 60 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=M21 L=0.5 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 320 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 350 0 0 {name=l30 sig_type=std_logic lab=X1}
C {lab_pin.sym} 720 380 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 350 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M2x: stage 2 NMOS common source, 160 uA at tt, gm/Id 15.8 (gm2 about 2.5 mS sets the output pole); W sets X = VGS, about 0.7 V} 760 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 350 0 0 {name=MP21 L=1 W=120 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 380 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1380 350 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 320 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 350 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {MP2x: gm/Id 9.6 at tt; stage 2 PMOS load 155 uA = 15 VBP units (8/1 per 10 uA), L=1 for ro} 1460 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2100 350 0 0 {name=RZ1 W=2 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 320 0 1 {name=l37 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2100 380 0 1 {name=l38 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 2080 350 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {RZx: res_high_po 2x4, about 0.75 kOhm, held above 1/gm2 (0.4 kOhm tt, 0.49 kOhm hot and low) at every corner} 2160 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 350 0 0 {name=CC1 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 320 0 1 {name=l40 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2800 380 0 1 {name=l41 sig_type=std_logic lab=Z1}
T {CCx: Miller cap 7.2 pF (60x60 um, 2 fF/um2): GBW = gm1/(2 pi Cc) ~36
MHz at tt; slew (Itail/2)/Cc ~11 V/us per output} 2860 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 350 0 0 {name=M12 L=0.5 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 320 0 1 {name=l42 sig_type=std_logic lab=BPS2}
C {lab_pin.sym} 3480 350 0 0 {name=l43 sig_type=std_logic lab=INN}
C {lab_pin.sym} 3520 380 0 1 {name=l44 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3520 350 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {M1x: input pair 80 uA each, gm/Id ~21 (weak inversion: low VGS leaves
the tail its headroom at input CM 0.93 V, ss_cold); 160/0.5 = 80 um2
for flicker; L=0.5 keeps Cgs ~0.35 pF for the summing-node pole (160/1
was 2 nV quieter, 9 deg less PM)} 3560 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPF2 L=1 W=160 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 730 0 1 {name=l46 sig_type=std_logic lab=BPS2}
C {lab_pin.sym} -20 700 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 670 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {MPFx: PMOS folding source 200 uA = 20 VBP units (8/1 per 10 uA, gm/Id
~10), 160 um2 for flicker; 200 uA > Itail so the cascode keeps 40 uA
with the pair fully switched} 60 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPC2 L=0.5 W=96 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 730 0 1 {name=l50 sig_type=std_logic lab=X2}
C {lab_pin.sym} 680 700 0 0 {name=l51 sig_type=std_logic lab=BPG2}
C {lab_pin.sym} 720 670 0 1 {name=l52 sig_type=std_logic lab=BPS2}
C {lab_pin.sym} 720 700 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {MPCx: gm/Id 12.5 at tt, 119 uA (96/0.5); gate from booster_p at VREFBP, which holds BPS near twice the folding sources' overdrive below VDD} 760 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MNC2 L=0.5 W=24 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 670 0 1 {name=l54 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1380 700 0 0 {name=l55 sig_type=std_logic lab=BNG2}
C {lab_pin.sym} 1420 730 0 1 {name=l56 sig_type=std_logic lab=BNS2}
C {lab_pin.sym} 1420 700 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {MNCx: gm/Id 12.7 at tt, 119 uA (24/0.5); gate from booster_n at VREFBN, which holds BNS near twice the sinks' overdrive} 1460 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MNS2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 670 0 1 {name=l58 sig_type=std_logic lab=BNS2}
C {lab_pin.sym} 2080 700 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 730 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 700 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {MNSx: gm/Id 9.4 at tt (code 512); fixed NMOS sink, 1 VBN unit (10 uA): a floor of sink current
when the CM trim is off} 2160 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MNT2 L=1.5 W=36 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 670 0 1 {name=l62 sig_type=std_logic lab=BNS2}
C {lab_pin.sym} 2780 700 0 0 {name=l63 sig_type=std_logic lab=CMC2}
C {lab_pin.sym} 2820 730 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 700 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {MNTx: gm/Id 10.0 at tt, 110 uA; CM trim, 36/1.5 nf 12 (3/1.5 fingers) = 4 x the 9/1.5 CMC diode, finger for finger; wide for a low Vdsat} 2860 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 700 0 0 {name=M22 L=0.5 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 670 0 1 {name=l66 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3480 700 0 0 {name=l67 sig_type=std_logic lab=X2}
C {lab_pin.sym} 3520 730 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 700 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {M2x: stage 2 NMOS common source, 160 uA at tt, gm/Id 15.8 (gm2 about 2.5 mS sets the output pole); W sets X = VGS, about 0.7 V} 3560 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=MP22 L=1 W=120 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1080 0 1 {name=l70 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 1050 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1020 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1050 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {MP2x: gm/Id 9.6 at tt; stage 2 PMOS load 155 uA = 15 VBP units (8/1 per 10 uA), L=1 for ro} 60 1090 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 700 1050 0 0 {name=RZ2 W=2 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1020 0 1 {name=l74 sig_type=std_logic lab=X2}
C {lab_pin.sym} 700 1080 0 1 {name=l75 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 680 1050 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {RZx: res_high_po 2x4, about 0.75 kOhm, held above 1/gm2 (0.4 kOhm tt, 0.49 kOhm hot and low) at every corner} 760 1090 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1050 0 0 {name=CC2 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1020 0 1 {name=l77 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1400 1080 0 1 {name=l78 sig_type=std_logic lab=Z2}
T {CCx: Miller cap 7.2 pF (60x60 um, 2 fF/um2): GBW = gm1/(2 pi Cc) ~36
MHz at tt; slew (Itail/2)/Cc ~11 V/us per output} 1460 1090 0 0 0.16 0.16 {}
