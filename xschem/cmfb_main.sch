v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=VCM}
C {opin.sym} -400 -550 0 0 {name=p6 lab=CMC1}
C {opin.sym} -400 -520 0 0 {name=p7 lab=CMC2}
C {ipin.sym} -400 -490 0 0 {name=p8 lab=VBN}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RS1 W=1 L=370 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=SNS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {RSx: CM sense ~121 kOhm (>= 100 kOhm) per output, res_high_po 1 um
wide (CM only)} 60 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RS2 W=1 L=370 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 700 30 0 1 {name=l5 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {RSx: CM sense ~121 kOhm (>= 100 kOhm) per output, res_high_po 1 um
wide (CM only)} 760 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CS1 model=cap_mim_m3_1 W=20 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l7 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1400 30 0 1 {name=l8 sig_type=std_logic lab=SNS}
T {CSx: feed-forward MIM 20x10 um (~0.42 pF) across each sense resistor: sense node
flat past f_cm against the ME1 gate, sized with it} 1460 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CS2 model=cap_mim_m3_1 W=20 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2100 30 0 1 {name=l10 sig_type=std_logic lab=SNS}
T {CSx: feed-forward MIM 20x10 um (~0.42 pF) across each sense resistor: sense node
flat past f_cm against the ME1 gate, sized with it} 2160 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=ME1 L=1 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=l11 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2780 0 0 0 {name=l12 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 2820 30 0 1 {name=l13 sig_type=std_logic lab=SE1}
C {lab_pin.sym} 2820 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {MEx: gm/Id 24 at tt, 9.5 uA; W=160 (nf 16) for a low VGS, so the tails keep 50 mV of margin at ss_cold under mismatch} 2860 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=ME2 L=1 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -30 0 1 {name=l15 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3480 0 0 0 {name=l16 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3520 30 0 1 {name=l17 sig_type=std_logic lab=SE2}
C {lab_pin.sym} 3520 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {MEx: gm/Id 24 at tt, 9.5 uA; W=160 (nf 16) for a low VGS, so the tails keep 50 mV of margin at ss_cold under mismatch} 3560 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MD L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 320 0 1 {name=l19 sig_type=std_logic lab=SE1}
C {lab_pin.sym} -20 350 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 380 0 1 {name=l20 sig_type=std_logic lab=SE2}
C {lab_pin.sym} 20 350 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {MD: triode NMOS 1/1, gate on VDD: about 5.3 kOhm at tt, 3.2 to 9.5 kOhm over the corners, so Gm_e (about 70 uS) follows the
pair's own gm over process and temperature} 60 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 350 0 0 {name=CD model=cap_mim_m3_1 W=17 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 320 0 1 {name=l22 sig_type=std_logic lab=SE1}
C {lab_pin.sym} 700 380 0 1 {name=l23 sig_type=std_logic lab=SE2}
T {CD: MIM 17x28 (about 1 pF) across MD: zero near 30 MHz in the CM loop} 760 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=MET1 L=3 W=4.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 320 0 1 {name=l24 sig_type=std_logic lab=SE1}
C {lab_pin.sym} 1380 350 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 380 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 350 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {METx: gm/Id 8.1 at tt, 9.3 uA from VBN; 4.25/3: L=3 holds the tail's ratio to the stage-1 sinks from -40 to 125 C; area for matching} 1460 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 350 0 0 {name=MET2 L=3 W=4.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 320 0 1 {name=l28 sig_type=std_logic lab=SE2}
C {lab_pin.sym} 2080 350 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 380 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {METx: gm/Id 8.1 at tt, 9.3 uA from VBN; 4.25/3: L=3 holds the tail's ratio to the stage-1 sinks from -40 to 125 C; area for matching} 2160 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 350 0 0 {name=MPA L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 380 0 1 {name=l32 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2780 350 0 0 {name=l33 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2820 320 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 350 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {MPA/MPB: gm/Id 10.0 at tt, 9.3 uA; 8/1: L=1 for matching, the DB pole stays above 5 f_cm; MPA matches ME1's drain to ME2's} 2860 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 350 0 0 {name=MPB L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 380 0 1 {name=l36 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3480 350 0 0 {name=l37 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3520 320 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 350 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {MPA/MPB: gm/Id 10.0 at tt, 9.3 uA; 8/1: L=1 for matching, the DB pole stays above 5 f_cm; MPA matches ME1's drain to ME2's} 3560 390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPM1 L=1 W=24 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 730 0 1 {name=l40 sig_type=std_logic lab=CMC1}
C {lab_pin.sym} -20 700 0 0 {name=l41 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 670 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {MPMx: gm/Id 10.0 at tt; mirror x3 from MPB (24/1, nf 3) into each CMC node, 27.9 uA} 60 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPM2 L=1 W=24 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 730 0 1 {name=l44 sig_type=std_logic lab=CMC2}
C {lab_pin.sym} 680 700 0 0 {name=l45 sig_type=std_logic lab=DB}
C {lab_pin.sym} 720 670 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 700 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {MPMx: gm/Id 10.0 at tt; mirror x3 from MPB (24/1, nf 3) into each CMC node, 27.9 uA} 760 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MND1 L=1.5 W=9 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 670 0 1 {name=l48 sig_type=std_logic lab=CMC1}
C {lab_pin.sym} 1380 700 0 0 {name=l49 sig_type=std_logic lab=CMC1}
C {lab_pin.sym} 1420 730 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {MNDx: gm/Id 9.9 at tt; CMC diode 27.9 uA, 9/1.5 nf 3: the fingers of the trim in ota_main (36/1.5, nf 12), which is 4 of it} 1460 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MND2 L=1.5 W=9 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 670 0 1 {name=l52 sig_type=std_logic lab=CMC2}
C {lab_pin.sym} 2080 700 0 0 {name=l53 sig_type=std_logic lab=CMC2}
C {lab_pin.sym} 2120 730 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 700 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {MNDx: gm/Id 9.9 at tt; CMC diode 27.9 uA, 9/1.5 nf 3: the fingers of the trim in ota_main (36/1.5, nf 12), which is 4 of it} 2160 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2800 700 0 0 {name=RCT W=2 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 670 0 1 {name=l56 sig_type=std_logic lab=CMC1}
C {lab_pin.sym} 2800 730 0 1 {name=l57 sig_type=std_logic lab=CMC2}
C {lab_pin.sym} 2780 700 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {RCT: ~0.5 kOhm tie between CMC1 and CMC2 (<< 2/gm of the diodes, ~20
kOhm): diode and mirror noise of the two branches reaches the trims as
common mode, not in antiphase} 2860 740 0 0 0.16 0.16 {}
