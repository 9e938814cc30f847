set cell booster_p

# device sizes from the schematic: W and L in um, fingers
set size(MT)  {6 1 1}
set size(M1)  {12 1 2}
set size(M2)  {12 1 2}
set size(MS1) {22 1 2}
set size(MS2) {22 1 2}
set size(MC1) {8 0.5 2}
set size(MC2) {8 0.5 2}
set size(MK1) {16 1 2}
set size(MK2) {16 1 2}
set size(MT3) {4 1 1}
set size(MT4) {4 1 1}
set size(ME1) {8 1 1}
set size(ME2) {8 1 1}
set size(ME3) {8 1 1}
set size(ME4) {8 1 1}
set size(MD1) {8 1 1}
set size(MD2) {8 1 1}
set size(CO1) {12 12}
set size(CO2) {12 12}

# polarity, gate, drain, source; MX is an end dummy of the input pair
array set conn {
    MT  {n VBN TAIL VSS}
    M1  {n INP F1 TAIL}
    M2  {n INN F2 TAIL}
    MS1 {p VBP F1 VDD}
    MS2 {p VBP F2 VDD}
    MC1 {p VBPC OUTN F1}
    MC2 {p VBPC OUTP F2}
    MK1 {n CMI OUTN VSS}
    MK2 {n CMI OUTP VSS}
    MT3 {p VBP T3 VDD}
    MT4 {p VBP T4 VDD}
    ME1 {p OUTP DUM T3}
    ME2 {p VCMREF CMO T3}
    ME3 {p OUTN DUM T4}
    ME4 {p VCMREF CMO T4}
    MD1 {n CMO CMO VSS}
    MD2 {n DUM DUM VSS}
    MX  {n VSS VSS VSS}
}
set size(MX) [list [expr {[lindex $size(M1) 0] / [lindex $size(M1) 2]}] [lindex $size(M1) 1] 1]
set ports {VDD VSS INP INN OUTP OUTN VCMREF VBN VBNC VBP VBPC CMO CMI}

# vertical metal3 spines, mirrored about the axis for the differential nets
array set spine {
    VBNC -5.2 VBPC -4.4 VBN -3.6 DUM -2.8 INP -2.0 OUTN -1.2 F1 -0.4
    F2 0.4 OUTP 1.2 INN 2.0 CMO 2.8 CMI 3.6 VBP 4.4 VCMREF 5.2
}

# differential pairs: their tracks lie side by side and span the same width about the axis
array set partner {F1 F2 F2 F1 OUTN OUTP OUTP OUTN INP INN INN INP T3 T4 T4 T3}

source [file join [file dirname [info script]] booster_order.tcl]

# rows from the bottom: input pair inside the output sinks, cascodes, folding sources between the CM pairs;
# "-" is an empty slot that keeps the input pair on the axis
set rows [list \
    [concat [fingers MT] [fingers MD2] [centre [abba MK1 MK2] [concat MX [abba M1 M2] MX]] [fingers MD1] \
        [lrepeat [llength [fingers MT]] -]] \
    [abba MC1 MC2] \
    [concat [fingers ME1] [fingers ME2] [fingers MT3] [abba MS1 MS2] [fingers MT4] [fingers ME4] [fingers ME3]]]

source [file join [file dirname [info script]] booster_draw.tcl]
