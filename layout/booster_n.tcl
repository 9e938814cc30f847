set cell booster_n

# device sizes from the schematic: W and L in um, fingers
set size(MT)   {16 1 2}
set size(M1)   {28 0.5 4}
set size(M2)   {28 0.5 4}
set size(MS1)  {4 1 1}
set size(MS2)  {4 1 1}
set size(MC1)  {4 0.5 1}
set size(MC2)  {4 0.5 1}
set size(MPC1) {8 0.5 2}
set size(MPC2) {8 0.5 2}
set size(ML1)  {16 1 4}
set size(ML2)  {16 1 4}
set size(MT3)  {2 1 1}
set size(MT4)  {2 1 1}
set size(ME1)  {4 1 1}
set size(ME2)  {4 1 1}
set size(ME3)  {4 1 1}
set size(ME4)  {4 1 1}
set size(MD1)  {16 1 4}
set size(MD2)  {16 1 4}
set size(CO1)  {12 12}
set size(CO2)  {12 12}

# polarity, gate, drain, source; MX is an end dummy of the input pair
array set conn {
    MT   {p VBP TAIL VDD}
    M1   {p INP F1 TAIL}
    M2   {p INN F2 TAIL}
    MS1  {n VBN F1 VSS}
    MS2  {n VBN F2 VSS}
    MC1  {n VBNC OUTN F1}
    MC2  {n VBNC OUTP F2}
    MPC1 {p VBPC OUTN G1}
    MPC2 {p VBPC OUTP G2}
    ML1  {p CMI G1 VDD}
    ML2  {p CMI G2 VDD}
    MT3  {n VBN T3 VSS}
    MT4  {n VBN T4 VSS}
    ME1  {n OUTP DUM T3}
    ME2  {n VCMREF CMO T3}
    ME3  {n OUTN DUM T4}
    ME4  {n VCMREF CMO T4}
    MD1  {p CMO CMO VDD}
    MD2  {p DUM DUM VDD}
    MX   {p VDD VDD VDD}
}
set size(MX) [list [expr {[lindex $size(M1) 0] / [lindex $size(M1) 2]}] [lindex $size(M1) 1] 1]
set ports {VDD VSS INP INN OUTP OUTN VCMREF VBN VBNC VBP VBPC CMO CMI}

# vertical metal3 spines, mirrored about the axis for the differential nets
array set spine {
    VBP -6.0 VBNC -5.2 VBN -4.4 DUM -3.6 INP -2.8 G1 -2.0 OUTN -1.2 F1 -0.4
    F2 0.4 OUTP 1.2 G2 2.0 INN 2.8 CMO 3.6 CMI 4.4 VBPC 5.2 VCMREF 6.0
}

# differential pairs: their tracks lie side by side and span the same width about the axis
array set partner {F1 F2 F2 F1 OUTN OUTP OUTP OUTN INP INN INN INP G1 G2 G2 G1 T3 T4 T4 T3}

source [file join [file dirname [info script]] booster_order.tcl]

# a list centred in n slots, "-" being an empty slot
proc pad {order n} {
    set e [expr {($n - [llength $order]) / 2}]
    return [concat [lrepeat $e -] $order [lrepeat [expr {$n - $e - [llength $order]}] -]]
}

# rows from the bottom: folding sinks between the CM pairs, their cascodes, then the PMOS cascodes around the input
# pair and its tail, and the loads around the CM diodes, each load in line with its cascode
set inner [centre [fingers MT] [concat MX [abba M1 M2] MX]]
set diodes [abba MD2 MD1]
set n [expr {max([llength $inner], [llength $diodes])}]
set rows [list \
    [concat [fingers ME1] [fingers ME2] [fingers MT3] [abba MS1 MS2] [fingers MT4] [fingers ME4] [fingers ME3]] \
    [abba MC1 MC2] \
    [centre [abba MPC1 MPC2] [pad $inner $n]] \
    [centre [abba ML1 ML2] [pad $diodes $n]]]

source [file join [file dirname [info script]] booster_draw.tcl]
