v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -640 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -600 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=VCMREF}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=VBN}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=VBNC}
C {ipin.sym} -600 -440 0 0 {name=p10 lab=VBP}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=VBPC}
C {opin.sym} -600 -360 0 0 {name=p12 lab=CMO}
C {ipin.sym} -600 -320 0 0 {name=p13 lab=CMI}
T {CMO / CMI: the common-mode loop of this booster, brought out as two ports (CMFB diode node / output load
gates) so a bench can break it with a probe; the amplifier joins them.} -600 -290 0 0 0.15 0.15 {}
T {booster_n: gain booster of the NMOS cascodes of stage 1} -600 -1000 0 0 0.4 0.4 {}
T {Fully differential folded cascode: PMOS input, NMOS folding sinks and cascodes, cascoded PMOS loads; NMOS-input CT-CMFB sets the output CM to VCMREF (= VREFBN).} -600 -950 0 0 0.2 0.2 {}
T {In the amplifier: INP = BNS1, OUTN -> BNG1, INN = BNS2, OUTP -> BNG2 (inverting from each cascode source to its gate).} -600 -925 0 0 0.2 0.2 {}
T {VDD current 60 uA (20 uA tail, 2 x 10 uA loads, 2 x 10 uA CMFB).} -600 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MT: gm/Id 9.8 at tt (code 512); PMOS tail, 20 uA from VBP (L=1, W=8 per 10 uA)} 70 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M1 L=0.5 W=28 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=F1}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VDD}
T {M1: PMOS input (inputs near 0.30 V), 10.1 uA, gm/Id 16.4, 28/0.5 nf 4: wide for a low VSG, which keeps the tail in saturation at ss_cold} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M2 L=0.5 W=28 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=INN}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=F2}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VDD}
T {M2: gm/Id 14.7 at tt (code 512); as M1} 1470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MS1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=F1}
C {lab_pin.sym} 2080 0 0 1 {name=l14 lab=VBN}
C {lab_pin.sym} 2120 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=VSS}
T {MS1: gm/Id 9.3 at tt (code 512); NMOS folding sink from VBN, 20 uA at the convention density (L=1, W=2 per 10 uA)} 2170 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=F2}
C {lab_pin.sym} -20 320 0 1 {name=l18 lab=VBN}
C {lab_pin.sym} 20 350 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l20 lab=VSS}
T {MS2: gm/Id 9.3 at tt (code 512); as MS1} 70 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 290 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 680 320 0 1 {name=l22 lab=VBNC}
C {lab_pin.sym} 720 350 0 0 {name=l23 lab=F1}
C {lab_pin.sym} 720 320 0 0 {name=l24 lab=VSS}
T {MC1: gm/Id 16 at tt; NMOS cascode on VBNC, 10 uA at half the convention density (4/0.5): lower VGS leaves the folding sink MS its margin under mismatch at ff_cold} 770 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MC2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 290 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 1380 320 0 1 {name=l26 lab=VBNC}
C {lab_pin.sym} 1420 350 0 0 {name=l27 lab=F2}
C {lab_pin.sym} 1420 320 0 0 {name=l28 lab=VSS}
T {MC2: as MC1} 1470 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=MPC1 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 290 0 0 {name=l29 lab=G1}
C {lab_pin.sym} 2080 320 0 1 {name=l30 lab=VBPC}
C {lab_pin.sym} 2120 350 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 2120 320 0 0 {name=l32 lab=VDD}
T {MPC1: gm/Id 12.5 at tt (code 512); PMOS cascode on VBPC over the load (L=0.5, W=8 per 10 uA), gives about 64 dB} 2170 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPC2 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 0 {name=l33 lab=G2}
C {lab_pin.sym} -20 640 0 1 {name=l34 lab=VBPC}
C {lab_pin.sym} 20 670 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 20 640 0 0 {name=l36 lab=VDD}
T {MPC2: gm/Id 12.5 at tt (code 512); as MPC1} 70 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=ML1 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 610 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 680 640 0 1 {name=l38 lab=CMI}
C {lab_pin.sym} 720 670 0 0 {name=l39 lab=G1}
C {lab_pin.sym} 720 640 0 0 {name=l40 lab=VDD}
T {ML1: gm/Id 12.3 at tt; PMOS load from the CMFB, 10 uA, L=1, W=16 (half the VBP density): lower Vdsat in the 0.25 V that VBPC leaves it, for ss_cold under mismatch} 770 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=ML2 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 610 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 640 0 1 {name=l42 lab=CMI}
C {lab_pin.sym} 1420 670 0 0 {name=l43 lab=G2}
C {lab_pin.sym} 1420 640 0 0 {name=l44 lab=VDD}
T {ML2: as ML1} 1470 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MT3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 610 0 0 {name=l45 lab=T3}
C {lab_pin.sym} 2080 640 0 1 {name=l46 lab=VBN}
C {lab_pin.sym} 2120 670 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 640 0 0 {name=l48 lab=VSS}
T {MT3: gm/Id 9.5 at tt (code 512); CMFB tail, 10 uA from VBN (unit)} 2170 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MT4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 0 {name=l49 lab=T4}
C {lab_pin.sym} -20 960 0 1 {name=l50 lab=VBN}
C {lab_pin.sym} 20 990 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 960 0 0 {name=l52 lab=VSS}
T {MT4: gm/Id 9.5 at tt (code 512); as MT3} 70 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=ME1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 930 0 0 {name=l53 lab=DUM}
C {lab_pin.sym} 680 960 0 1 {name=l54 lab=OUTP}
C {lab_pin.sym} 720 990 0 0 {name=l55 lab=T3}
C {lab_pin.sym} 720 960 0 0 {name=l56 lab=VSS}
T {ME1: CMFB NMOS pair (output CM 1.07..1.18 V), 5 uA, gm/Id 16, L=1 for matching} 770 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=ME2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 930 0 0 {name=l57 lab=CMO}
C {lab_pin.sym} 1380 960 0 1 {name=l58 lab=VCMREF}
C {lab_pin.sym} 1420 990 0 0 {name=l59 lab=T3}
C {lab_pin.sym} 1420 960 0 0 {name=l60 lab=VSS}
T {ME2: gm/Id 16.0 at tt (code 512); CMFB pair, reference side; feeds the CMO diode} 1470 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=ME3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 930 0 0 {name=l61 lab=DUM}
C {lab_pin.sym} 2080 960 0 1 {name=l62 lab=OUTN}
C {lab_pin.sym} 2120 990 0 0 {name=l63 lab=T4}
C {lab_pin.sym} 2120 960 0 0 {name=l64 lab=VSS}
T {ME3: gm/Id 16.5 at tt (code 512); as ME1} 2170 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=ME4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1250 0 0 {name=l65 lab=CMO}
C {lab_pin.sym} -20 1280 0 1 {name=l66 lab=VCMREF}
C {lab_pin.sym} 20 1310 0 0 {name=l67 lab=T4}
C {lab_pin.sym} 20 1280 0 0 {name=l68 lab=VSS}
T {ME4: gm/Id 16.0 at tt (code 512); as ME2} 70 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1280 0 0 {name=MD1 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1250 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 680 1280 0 1 {name=l70 lab=CMO}
C {lab_pin.sym} 720 1310 0 0 {name=l71 lab=CMO}
C {lab_pin.sym} 720 1280 0 0 {name=l72 lab=VDD}
T {MD1: gm/Id 12.4 at tt; CMFB PMOS diode, 10 uA, same size as ML (1:1 mirror); output CM up gives less diode current and so less load current} 770 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1280 0 0 {name=MD2 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1250 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1380 1280 0 1 {name=l74 lab=DUM}
C {lab_pin.sym} 1420 1310 0 0 {name=l75 lab=DUM}
C {lab_pin.sym} 1420 1280 0 0 {name=l76 lab=VDD}
T {MD2: gm/Id 12.9 at tt; balancing diode for the sensing side, as MD1} 1470 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1280 0 0 {name=CO1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1250 0 0 {name=l77 lab=OUTN}
C {lab_pin.sym} 2100 1310 0 0 {name=l78 lab=VSS}
T {CO1: MIM 12x12 um (about 0.3 pF): with gm(M1) sets the loop UGF near 47 MHz (tt), 34-63 MHz over corners, and slows the CM loop to 62-78 deg PM} 2170 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CO2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l79 lab=OUTP}
C {lab_pin.sym} 0 1630 0 0 {name=l80 lab=VSS}
T {CO2: as CO1} 70 1640 0 0 0.15 0.15 {}
