# device sizes as in the schematic: W (um), L (um), fingers
set size(m1)   {160 0.5 16}
set size(mt)   {32 1 16}
set size(mpf)  {160 1 20}
set size(mpc)  {96 0.5 12}
set size(mnc)  {24 0.5 12}
set size(mns)  {2 1 1}
set size(mnt)  {36 1.5 12}
set size(m21)  {60 0.5 6}
set size(mp21) {120 1 15}
set size(rz)   {2 4}
set size(cc)   {60 60}

proc g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0, $x1)}]]um [g [expr {min($y0, $y1)}]]um \
        [g [expr {max($x0, $x1)}]]um [g [expr {max($y0, $y1)}]]um
    paint $layer
}

# The kit's draw procedure is called directly so that the cell gets this block's name; gencell's
# parameter check would also clamp the MIM to 30 um and the resistor to the kit's fixed widths.
proc generate {cell type params} {
    if {[lsearch [cellname list allcells] $cell] >= 0} {
        return
    }
    set params [dict merge [sky130::${type}_defaults] $params]
    cellname create $cell
    pushstack $cell
    sky130::${type}_draw $params
    property library sky130
    property gencell $type
    property parameters $params
    popstack
}

proc place {cell name x y {orient 0}} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell $orient child 0 0
    identify $name
}

# a transistor of the kit centred at (x, y); returns its geometry
proc mos {cell name kind W L nf x y} {
    set w [expr {double($W) / $nf}]
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    generate ota_main_$cell $type [list w $w l $L nf $nf guard 0]
    place ota_main_$cell $name $x $y
    return [dict create x $x y $y w $w l $L nf $nf kind $kind]
}

proc pitch {d} {
    return [expr {[dict get $d l] + 0.29}]
}

# source/drain contact k and gate f, counted from the left
proc cx {d k} {
    return [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [pitch $d]}]
}

proc gx {d f} {
    return [expr {[dict get $d x] + ($f + 0.5 - [dict get $d nf] / 2.0) * [pitch $d]}]
}

# distance from the device centre to the inner edge of its gate contact row
proc padlo {d} {
    return [expr {[dict get $d w] / 2.0 + ([dict get $d kind] eq "n" ? 0.16 : 0.205)}]
}

# y range of strap i of n over the diffusion, relative to the centre, counted from the top
proc band {d i n} {
    set edge [expr {[dict get $d w] / 2.0 - 0.1}]
    set slot [expr {(2.0 * $edge + 0.3) / $n}]
    set h [expr {min($slot - 0.3, 1.2)}]
    set mid [expr {$edge - ($i + 0.5) * $slot + 0.15}]
    return [list [expr {$mid - $h / 2.0}] [expr {$mid + $h / 2.0}]]
}

# via1 from the listed contacts of a device up to an m2 strap at y0..y1 (absolute)
proc contact_vias {d y0 y1 contacts} {
    set yc [dict get $d y]
    set hw [expr {[dict get $d w] / 2.0}]
    set v0 [expr {max($y0, $yc - $hw + 0.035)}]
    set v1 [expr {min($y1, $yc + $hw - 0.035)}]
    foreach k $contacts {
        set x [cx $d $k]
        rect metal1 [expr {$x - 0.13}] [expr {$v0 - 0.035}] [expr {$x + 0.13}] [expr {$v1 + 0.035}]
        rect via1 [expr {$x - 0.13}] $v0 [expr {$x + 0.13}] $v1
    }
}

# m2 strap i of n over a device, reaching x0..x1, with via1 onto the listed contacts
proc strap {d i n x0 x1 contacts} {
    lassign [band $d $i $n] b0 b1
    set y0 [expr {[dict get $d y] + $b0}]
    set y1 [expr {[dict get $d y] + $b1}]
    rect metal2 $x0 $y0 $x1 $y1
    contact_vias $d [expr {$y0 + 0.04}] [expr {$y1 - 0.04}] $contacts
    return [list $y0 $y1]
}

# m1 bar over the gate contacts of fingers f0..f1, above (side 1) or below (side -1), h deep
proc bar {d f0 f1 side h} {
    set hl [expr {[dict get $d l] / 2.0 - 0.02}]
    set a [expr {[dict get $d y] + $side * [padlo $d]}]
    rect metal1 [expr {[gx $d $f0] - $hl}] $a [expr {[gx $d $f1] + $hl}] [expr {$a + $side * $h}]
}

# centre line of a 0.45 deep bar, where its vias go
proc barmid {d side} {
    return [expr {[dict get $d y] + $side * ([padlo $d] + 0.225)}]
}

proc contacts {d parity} {
    set list {}
    for {set k 0} {$k <= [dict get $d nf]} {incr k} {
        if {$k % 2 == $parity} {
            lappend list $k
        }
    }
    return $list
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc spine {x y0 y1} {
    rect metal3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
}

# tap strip: p+ in the substrate or n+ in a well, contacted up to li (and metal1 unless told not to)
proc tap {kind x0 y0 x1 y1 {metal 1}} {
    set lo [expr {min($x0, $x1)}]
    set hi [expr {max($x0, $x1)}]
    set x0 $lo
    set x1 $hi
    set lo [expr {min($y0, $y1)}]
    set hi [expr {max($y0, $y1)}]
    set y0 $lo
    set y1 $hi
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] \
        [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    if {$metal} {
        rect mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
        rect metal1 $x0 $y0 $x1 $y1
    }
}

# a fresh cell even where an earlier ota_main.mag lies in the folder
cellname create ota_main
load ota_main

# per-finger geometry of each device
foreach name [array names size] {
    lassign $size($name) W($name) L($name) nf($name)
}
set tap_w 0.57

# vertical plan, from the VSS rail upward
set vss_top 2.0
set wt [expr {$W(mnt) / $nf(mnt)}]
set wc [expr {$W(mnc) / $nf(mnc)}]
set wm [expr {$W(mt) / $nf(mt)}]
set wp [expr {$W(m1) / $nf(m1)}]
set wpc [expr {$W(mpc) / $nf(mpc)}]
set wpf [expr {$W(mpf) / $nf(mpf)}]
set y8 [expr {$vss_top + 0.6 + $wt / 2.0 + 1.16}]
set y7 [expr {$y8 + $wt + 2.32 + 0.5}]
set y6 [expr {$y7 + $wt / 2.0 + 1.16 + 0.5 + $wc / 2.0 + 0.61}]
set y5 [expr {$y6 + $wc / 2.0 + 0.44 + 0.5 + $wm / 2.0 + 0.61}]
set y4 [expr {$y5 + $wm / 2.0 + 0.44 + 0.6 + $wp / 2.0 + 0.44}]
set ptap_y [expr {$y4 + $wp / 2.0 + 1.16 + 0.5}]
set nwell_y0 [expr {$ptap_y + $tap_w + 0.4}]
set ntap_y [expr {$nwell_y0 + 0.3}]
set y3 [expr {$ntap_y + $tap_w + 0.5 + $wpc / 2.0 + 0.485}]
set y2 [expr {$y3 + $wpc / 2.0 + 0.655 + 0.4 + $wpf / 2.0 + 0.485}]
set y1 [expr {$y2 + $wpf + 0.97 + 0.4}]
set vdd_y0 [expr {$y1 + $wpf / 2.0 + 0.655 + 0.55}]
set vdd_y1 [expr {$vdd_y0 + 2.0}]
set nwell_y1 [expr {$vdd_y1 + 0.2}]
set cell_top [expr {$nwell_y1 + 0.4 + $tap_w}]

# stage-1 core, centred on x = 0
# input pair, ABBA in halves with a dummy finger at each end
set half [expr {$nf(m1) / 2}]
set pair [mos m1 m1 n [expr {$W(m1) / $nf(m1) * (2 * $nf(m1) + 2)}] $L(m1) [expr {2 * $nf(m1) + 2}] 0 $y4]
set npair [dict get $pair nf]
set tail_list {}
set bps1_list {}
set bps2_list {}
for {set k 0} {$k <= $npair} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == $npair} {
        lappend tail_list $k
    } elseif {$k < 1 + $half || $k > 1 + 3 * $half} {
        lappend bps1_list $k
    } else {
        lappend bps2_list $k
    }
}
set pair_x0 [expr {[cx $pair 0] - 0.3}]
set pair_x1 [expr {[cx $pair $npair] + 0.3}]
lassign [strap $pair 0 3 $pair_x0 $pair_x1 $bps1_list] pair_bps1_y0 pair_bps1_y1
lassign [strap $pair 1 3 $pair_x0 $pair_x1 $bps2_list] pair_bps2_y0 pair_bps2_y1
lassign [strap $pair 2 3 $pair_x0 $pair_x1 $tail_list] pair_tail_y0 pair_tail_y1

# INP on the outer quarters, INN on the middle half, both from the top
set inp_line [expr {$y4 + [padlo $pair] + 0.6}]
bar $pair 1 $half 1 1.0
bar $pair [expr {1 + 3 * $half}] [expr {4 * $half}] 1 1.0
bar $pair [expr {1 + $half}] [expr {3 * $half}] 1 0.45
rect metal2 [gx $pair 1] $inp_line [gx $pair [expr {4 * $half}]] [expr {$inp_line + 0.4}]
via1 [gx $pair [expr {$half / 2}]] [expr {$inp_line + 0.2}]
via1 [gx $pair [expr {$npair - 1 - $half / 2}]] [expr {$inp_line + 0.2}]

# dummy gates tied to their own diffusion (TAIL)
foreach {k f} [list 0 0 $npair [expr {$npair - 1}]] {
    set xs [cx $pair $k]
    set xg [gx $pair $f]
    set a [expr {$y4 + [padlo $pair]}]
    rect metal1 [expr {$xs - 0.115}] [expr {$y4 + $wp / 2.0 - 0.2}] [expr {$xs + 0.115}] [expr {$a + 0.23}]
    rect metal1 $xs $a $xg [expr {$a + 0.23}]
}

# tail source
set mt [mos mt mt n $W(mt) $L(mt) $nf(mt) 0 $y5]
set mt_x0 [expr {[cx $mt 0] - 0.3}]
set mt_x1 [expr {[cx $mt $nf(mt)] + 0.3}]
lassign [strap $mt 0 2 $mt_x0 $mt_x1 [contacts $mt 1]] mt_tail_y0 mt_tail_y1
set mt_vss [strap $mt 1 2 $mt_x0 $mt_x1 [contacts $mt 0]]
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$mt_x0 + (0.125 + 0.25 * $i) * ($mt_x1 - $mt_x0)}]
    rect metal2 [expr {$x - 0.5}] $mt_tail_y0 [expr {$x + 0.5}] $pair_tail_y1
}
bar $mt 0 [expr {$nf(mt) - 1}] -1 0.45

# horizontal plan: stage-1 core, VSS/VDD side bars, stage-2 columns, MIMs
set mpc_width [expr {$nf(mpc) * ($L(mpc) + 0.29) + 0.29}]
set mpc_x [expr {1.2 + $mpc_width / 2.0}]
set x_x [expr {-$mpc_x - $mpc_width / 2.0 + 0.8}]
set x_s [expr {$x_x + 2.0}]
set x_g [expr {$x_x + 4.0}]
set x_in [expr {$x_x + 6.0}]
set mnt_half [expr {($nf(mnt) * ($L(mnt) + 0.29) + 0.29) / 2.0}]
set mns_half [expr {($nf(mns) * ($L(mns) + 0.29) + 0.29) / 2.0}]
set mns_x [expr {max($mnt_half + 0.6 + $mns_half, 1.5 - $x_x)}]
set core_half [expr {max($mns_x + $mns_half, [cx $pair $npair] + 0.15)}]
set bar_x [expr {$core_half + 0.8}]
set mp21_nf_a [expr {($nf(mp21) + 1) / 2}]
set mp21_nf_b [expr {$nf(mp21) - $mp21_nf_a}]
set mp21_wa [expr {$mp21_nf_a * ($L(mp21) + 0.29) + 0.29}]
set col_x [expr {$bar_x + 1.3 + $mp21_wa / 2.0}]
set nwell_x [expr {$col_x + $mp21_wa / 2.0 + 0.6 + $tap_w + 0.3}]

# cascodes
foreach {s x} [list 1 [expr {-$mpc_x}] 2 $mpc_x] {
    set d [mos mnc mnc$s n $W(mnc) $L(mnc) $nf(mnc) $x $y6]
    set x0 [expr {[cx $d 0] - 0.3}]
    set x1 [expr {[cx $d $nf(mnc)] + 0.3}]
    set mnc_bns($s) [strap $d 0 2 $x0 $x1 [contacts $d 0]]
    set mnc_drain($s) [strap $d 1 2 $x0 $x1 [contacts $d 1]]
    bar $d 0 [expr {$nf(mnc) - 1}] -1 0.45
    set mnc_gate($s) [barmid $d -1]

    set d [mos mpc mpc$s p $W(mpc) $L(mpc) $nf(mpc) $x $y3]
    set x0 [expr {[cx $d 0] - 0.3}]
    set x1 [expr {[cx $d $nf(mpc)] + 0.3}]
    set mpc_bps($s) [strap $d 0 2 $x0 $x1 [contacts $d 0]]
    set mpc_drain($s) [strap $d 1 2 $x0 $x1 [contacts $d 1]]
    bar $d 0 [expr {$nf(mpc) - 1}] 1 0.45
    set mpc_gate($s) [barmid $d 1]
}

# trim sinks, interdigitated in two rows (owners swapped in the second), fixed sinks at the ends of the first
set n $nf(mnt)
foreach {row yc swap} [list a $y7 0 b $y8 1] {
    set d [mos mnt mnt_$row n [expr {$W(mnt) / $nf(mnt) * $n}] $L(mnt) $n 0 $yc]
    set side1 {}
    set side2 {}
    for {set k 1} {$k <= $n} {incr k 2} {
        if {(($k - 1) / 2 + $swap) % 2 == 0} {
            lappend side1 $k
        } else {
            lappend side2 $k
        }
    }
    set x0 [expr {min([cx $d 0] - 0.3, $x_s - 0.4)}]
    set x1 [expr {max([cx $d $n] + 0.3, 0.4 - $x_s)}]
    if {$row eq "a"} {
        set bns1_x0 [expr {-$mns_x - $mns_half - 0.15}]
        set bns2_x1 [expr {$mns_x + $mns_half + 0.15}]
    } else {
        set bns1_x0 $x0
        set bns2_x1 $x1
    }
    set mnt_bns1($row) [strap $d 0 3 $bns1_x0 $x1 $side1]
    set mnt_vss($row) [strap $d 1 3 [expr {-$bar_x}] $bar_x [contacts $d 0]]
    set mnt_bns2($row) [strap $d 2 3 $x0 $bns2_x1 $side2]

    # CMC1 fingers from above, CMC2 fingers from below, each on an m2 line
    set line1 [expr {$yc + [padlo $d] + 0.8}]
    set line2 [expr {$yc - [padlo $d] - 0.8}]
    rect metal2 $x0 [expr {$line1 - 0.2}] $x1 [expr {$line1 + 0.2}]
    rect metal2 $x0 [expr {$line2 - 0.2}] $x1 [expr {$line2 + 0.2}]
    set mnt_cmc1($row) $line1
    set mnt_cmc2($row) $line2
    for {set k 1} {$k <= $n} {incr k 2} {
        set f0 [expr {$k - 1}]
        set f1 [expr {min($k, $n - 1)}]
        set xm [expr {([gx $d $f0] + [gx $d $f1]) / 2.0}]
        if {[lsearch $side1 $k] >= 0} {
            bar $d $f0 $f1 1 1.0
            via1 $xm $line1
        } else {
            bar $d $f0 $f1 -1 1.0
            via1 $xm $line2
        }
    }

    if {$row eq "a"} {
        foreach {s x} [list 1 [expr {-$mns_x}] 2 $mns_x] {
            set m [mos mns mns$s n $W(mns) $L(mns) $nf(mns) $x $yc]
            set inner [expr {$s == 1 ? [contacts $m 1] : [contacts $m 0]}]
            set outer [expr {$s == 1 ? [contacts $m 0] : [contacts $m 1]}]
            contact_vias $m {*}$mnt_vss(a) $outer
            contact_vias $m {*}[expr {$s == 1 ? $mnt_bns1(a) : $mnt_bns2(a)}] $inner
            set side [expr {$s == 1 ? -1 : 1}]
            bar $m 0 [expr {$nf(mns) - 1}] $side 0.45
            set mns_gate($s) [barmid $m $side]
        }
    }
}

# folding sources, interdigitated in two rows (owners swapped in the second)
set n $nf(mpf)
foreach {row yc swap} [list a $y1 0 b $y2 1] {
    set d [mos mpf mpf_$row p $W(mpf) $L(mpf) $n 0 $yc]
    set side1 {}
    set side2 {}
    for {set k 1} {$k <= $n} {incr k 2} {
        if {(($k - 1) / 2 + $swap) % 2 == 0} {
            lappend side1 $k
        } else {
            lappend side2 $k
        }
    }
    set x0 [expr {[cx $d 0] - 0.3}]
    set x1 [expr {[cx $d $n] + 0.3}]
    set mpf_vdd($row) [strap $d [expr {$row eq "a" ? 0 : 2}] 3 [expr {-$bar_x - 0.5}] [expr {$bar_x + 0.5}] [contacts $d 0]]
    set mpf_bps1($row) [strap $d [expr {$row eq "a" ? 1 : 0}] 3 $x0 $x1 $side1]
    set mpf_bps2($row) [strap $d [expr {$row eq "a" ? 2 : 1}] 3 $x0 $x1 $side2]
    set mpf($row) $d
}

# stage 2 and the Miller network, mirrored about x = 0 (side 1 on the left)
foreach {s sign out} {1 -1 OUTP 2 1 OUTN} {
    set xc [expr {$sign * $col_x}]
    set pa [mos mp21a mp2${s}a p [expr {$W(mp21) / $nf(mp21) * $mp21_nf_a}] $L(mp21) $mp21_nf_a $xc $y1]
    set pb [mos mp21b mp2${s}b p [expr {$W(mp21) / $nf(mp21) * $mp21_nf_b}] $L(mp21) $mp21_nf_b $xc $y2]
    set mp2a($s) $pa
    set mp2b($s) $pb
    foreach d [list $pa $pb] {
        set x0 [expr {[cx $d 0] - 0.3}]
        set x1 [expr {[cx $d [dict get $d nf]] + 0.3}]
        set inner [expr {$sign * ($bar_x - 0.5)}]
        strap $d 0 2 [expr {$s == 1 ? $x0 : $inner}] [expr {$s == 1 ? $inner : $x1}] [contacts $d 0]
        strap $d 1 2 $x0 $x1 [contacts $d 1]
    }

    set m [mos m21 m2$s n $W(m21) $L(m21) $nf(m21) $xc $y4]
    set x0 [expr {[cx $m 0] - 0.3}]
    set x1 [expr {[cx $m $nf(m21)] + 0.3}]
    set inner [expr {$sign * ($bar_x - 0.5)}]
    set m21_out [strap $m 0 2 $x0 $x1 [contacts $m 1]]
    strap $m 1 2 [expr {$s == 1 ? $x0 : $inner}] [expr {$s == 1 ? $inner : $x1}] [contacts $m 0]
    bar $m 0 [expr {$nf(m21) - 1}] 1 0.45
    bar $m 0 [expr {$nf(m21) - 1}] -1 0.45

    # output line, from the pin at the top down to M2x, with a branch to the MIM's top plate
    set x_out [cx $m [expr {$s == 1 ? 1 : $nf(m21) - 1}]]
    spine $x_out [lindex $m21_out 0] $cell_top
    foreach d [list $pa $pb] {
        lassign [band $d 1 2] b0 b1
        via2 $x_out [expr {[dict get $d y] + ($b0 + $b1) / 2.0}]
    }
    via2 $x_out [expr {([lindex $m21_out 0] + [lindex $m21_out 1]) / 2.0}]
    set x_via [expr {$sign * ($nwell_x + 0.6)}]
    rect metal3 $x_out [expr {$y2 - 0.5}] $x_via [expr {$y2 + 0.5}]
    via3 $x_via $y2
    set x_cap [expr {$sign * ($nwell_x + 2.2 + $W(cc) / 2.0 + 0.93)}]
    rect metal4 $x_via [expr {$y2 - 0.5}] [expr {$x_cap - $sign * ($W(cc) / 2.0 - 1.0)}] [expr {$y2 + 0.5}]
    set out_x($out) $x_out

    # gate of M2x from the stage-1 output; RZ hangs below M2x
    set x_gate [gx $m [expr {$s == 1 ? $nf(m21) - 1 : 0}]]
    set y_gate [barmid $m 1]
    via1 $x_gate $y_gate
    via2 $x_gate $y_gate
    rect metal3 $x_gate [expr {$y_gate - 0.25}] [expr {$sign * -$x_x}] [expr {$y_gate + 0.25}]
    set x_rz [expr {$xc - $sign * 1.0}]
    set head [expr {($L(rz) - 0.16) / 2.0}]
    set y_rz [expr {$y4 - [padlo $m] - 0.45 - 0.8 - $head - 2.13}]
    generate ota_main_rz sky130_fd_pr__res_high_po_2p85 [list w $W(rz) l $L(rz) guard 0]
    place ota_main_rz rz$s $x_rz $y_rz
    rect metal1 [expr {$x_rz - 0.5}] [expr {$y_rz + $head + 0.1}] [expr {$x_rz + 0.5}] [expr {$y4 - [padlo $m] - 0.2}]
    set y_z [expr {$y_rz - $head - 1.08}]
    via1 $x_rz $y_z
    via2 $x_rz $y_z
    rect metal3 $x_rz [expr {$y_z - 0.5}] [expr {$x_cap - $sign * ($W(cc) / 2.0 + 0.5)}] [expr {$y_z + 0.5}]

    generate ota_main_cc sky130_fd_pr__cap_mim_m3_1 [list w $W(cc) l $L(cc)]
    place ota_main_cc cc$s $x_cap [expr {$cell_top / 2.0}] [expr {$s == 1 ? "h" : 0}]
}

# VBP: folding sources and stage-2 loads, one m1 bar above the first row and one between the rows
set pa $mp2a(1)
set pb $mp2b(1)
set xl [expr {[gx $pa 0] - [dict get $pa l] / 2.0}]
set pa $mp2a(2)
set xr [expr {[gx $pa [expr {[dict get $pa nf] - 1}]] + [dict get $pa l] / 2.0}]
bar $mpf(a) 0 [expr {$nf(mpf) - 1}] 1 0.45
rect metal1 $xl [expr {$y1 + [padlo $mpf(a)]}] $xr [expr {$y1 + [padlo $mpf(a)] + 0.45}]
rect metal1 $xl [expr {$y2 + [padlo $mpf(b)]}] $xr [expr {$y1 - [padlo $mpf(a)]}]

# VDD: n-tap ring around the well, its top side as the rail; side bars down to the rows
rect nwell [expr {-$nwell_x}] $nwell_y0 $nwell_x $nwell_y1
set ring_x [expr {$nwell_x - 0.3}]
tap n [expr {-$ring_x}] $ntap_y $ring_x [expr {$ntap_y + $tap_w}]
tap n [expr {-$ring_x}] $ntap_y [expr {-$ring_x + $tap_w}] [expr {$vdd_y0 + 0.7}]
tap n [expr {$ring_x - $tap_w}] $ntap_y $ring_x [expr {$vdd_y0 + 0.7}]
tap n [expr {-$ring_x}] [expr {$vdd_y0 + 0.7}] $ring_x [expr {$vdd_y0 + 0.7 + $tap_w}]
rect metal1 [expr {-$ring_x}] $vdd_y0 $ring_x $vdd_y1
rect metal2 [expr {-$ring_x}] $vdd_y0 $ring_x $vdd_y1
rect via1 [expr {-$ring_x + 0.3}] [expr {$vdd_y0 + 0.2}] [expr {$ring_x - 0.3}] [expr {$vdd_y0 + 0.46}]
rect via1 [expr {-$ring_x + 0.3}] [expr {$vdd_y1 - 0.46}] [expr {$ring_x - 0.3}] [expr {$vdd_y1 - 0.2}]
# The VBP bars cross the well taps beside the core, so those taps carry metal1 only at the rows.
foreach sign {-1 1} {
    rect metal2 [expr {$sign * ($bar_x - 0.5)}] [expr {$y2 - $wpf / 2.0}] [expr {$sign * ($bar_x + 0.5)}] $vdd_y1
    tap n [expr {$sign * ($bar_x - $tap_w / 2.0)}] $ntap_y [expr {$sign * ($bar_x + $tap_w / 2.0)}] $vdd_y1 0
    foreach yc [list $y1 $y2 $y3] {
        set x0 [expr {$sign * ($bar_x - $tap_w / 2.0)}]
        set x1 [expr {$sign * ($bar_x + $tap_w / 2.0)}]
        rect mcon [expr {$x0 + $sign * 0.2}] [expr {$yc - 1.0}] [expr {$x1 - $sign * 0.2}] [expr {$yc + 1.0}]
        rect metal1 $x0 [expr {$yc - 1.2}] $x1 [expr {$yc + 1.2}]
    }
    foreach yc [list $y1 $y2] {
        rect via1 [expr {$sign * ($bar_x - 0.13)}] [expr {$yc - 1.0}] [expr {$sign * ($bar_x + 0.13)}] [expr {$yc + 1.0}]
    }
}

# VSS: p-tap ring around the block, its bottom side as the rail; a tap row under the well; side bars
set cell_x [expr {$nwell_x + 2.2 + $W(cc) + 1.86 + 1.0 + $tap_w}]
tap p [expr {-$cell_x}] 0.2 $cell_x [expr {0.2 + $tap_w}]
tap p [expr {-$cell_x}] [expr {$cell_top - $tap_w}] $cell_x $cell_top
tap p [expr {-$cell_x}] 0.2 [expr {-$cell_x + $tap_w}] $cell_top
tap p [expr {$cell_x - $tap_w}] 0.2 $cell_x $cell_top
rect metal1 [expr {-$cell_x}] 0 $cell_x $vss_top
rect metal2 [expr {-$cell_x}] 0 $cell_x $vss_top
rect via1 [expr {-$cell_x + 0.3}] [expr {$vss_top - 0.46}] [expr {$cell_x - 0.3}] [expr {$vss_top - 0.2}]
rect via1 [expr {-$cell_x + 0.3}] [expr {0.2 + $tap_w + 0.1}] [expr {$cell_x - 0.3}] [expr {0.2 + $tap_w + 0.36}]
tap p [expr {-$nwell_x}] $ptap_y $nwell_x [expr {$ptap_y + $tap_w}]
foreach sign {-1 1} {
    rect metal2 [expr {$sign * ($bar_x - 0.5)}] 0 [expr {$sign * ($bar_x + 0.5)}] [expr {$ptap_y + $tap_w}]
    tap p [expr {$sign * ($bar_x - $tap_w / 2.0)}] 0.2 [expr {$sign * ($bar_x + $tap_w / 2.0)}] [expr {$ptap_y + $tap_w}]
    rect via1 [expr {$sign * ($bar_x - 0.13)}] [expr {$vss_top + 0.5}] [expr {$sign * ($bar_x + 0.13)}] [expr {$ptap_y - 0.5}]
    rect via1 [expr {$sign * ($bar_x - 0.35)}] [expr {$ptap_y + 0.15}] [expr {$sign * ($bar_x + 0.35)}] [expr {$ptap_y + 0.42}]
    rect metal2 [expr {$sign * ($bar_x + 0.5)}] [lindex $mt_vss 0] [expr {$sign * ([cx $mt 0] - 0.3)}] [lindex $mt_vss 1]
}

# spines on m3: side 1 at negative x, mirrored for side 2; top pins above, bottom pins below
foreach {s sign} {1 -1 2 1} {
    set xs [expr {$sign * -$x_x}]
    spine $xs [lindex $mnc_drain($s) 0] [lindex $mpc_drain($s) 1]
    via2 $xs [expr {([lindex $mnc_drain($s) 0] + [lindex $mnc_drain($s) 1]) / 2.0}]
    via2 $xs [expr {([lindex $mpc_drain($s) 0] + [lindex $mpc_drain($s) 1]) / 2.0}]
    box values [g [expr {$xs - 0.25}]]um [g $y4]um [g [expr {$xs + 0.25}]]um [g [expr {$y4 + 0.5}]]um
    label X$s c metal3

    set xs [expr {$sign * -$x_s}]
    set yb [expr {$s == 1 ? $pair_bps1_y0 : $pair_bps2_y0}]
    spine $xs $yb $cell_top
    via2 $xs [expr {$yb + 0.3}]
    via2 $xs [expr {([lindex $mpc_bps($s) 0] + [lindex $mpc_bps($s) 1]) / 2.0}]
    foreach row {a b} {
        set band [expr {$s == 1 ? $mpf_bps1($row) : $mpf_bps2($row)}]
        via2 $xs [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
    }
    spine $xs 0 [lindex $mnc_bns($s) 1]
    via2 $xs [expr {([lindex $mnc_bns($s) 0] + [lindex $mnc_bns($s) 1]) / 2.0}]
    foreach row {a b} {
        set band [expr {$s == 1 ? $mnt_bns1($row) : $mnt_bns2($row)}]
        via2 $xs [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
    }

    set xs [expr {$sign * -$x_g}]
    spine $xs $mpc_gate($s) $cell_top
    via1 $xs $mpc_gate($s)
    via2 $xs $mpc_gate($s)
    spine $xs 0 $mnc_gate($s)
    via1 $xs $mnc_gate($s)
    via2 $xs $mnc_gate($s)

    set xs [expr {$sign * -$x_in}]
    if {$s == 1} {
        spine $xs [expr {$inp_line - 0.1}] $cell_top
        via2 $xs [expr {$inp_line + 0.2}]
    } else {
        spine $xs [expr {[barmid $pair 1] - 0.25}] $cell_top
        via1 $xs [barmid $pair 1]
        via2 $xs [barmid $pair 1]
    }
    set y_top [expr {$s == 1 ? $mnt_cmc1(a) : $mnt_cmc2(a)}]
    spine $xs 0 [expr {$y_top + 0.25}]
    foreach row {a b} {
        via2 $xs [expr {$s == 1 ? $mnt_cmc1($row) : $mnt_cmc2($row)}]
    }

    # VBN on the fixed sinks and the tail, at the ends of the core
    set xs [expr {$sign * $mns_x}]
    set y_mt [barmid $mt -1]
    spine $xs 0 [expr {$y_mt + 0.25}]
    via1 $xs $mns_gate($s)
    via2 $xs $mns_gate($s)
    rect metal1 [expr {$sign * ([cx $mt 0] - 0.3)}] [expr {$y_mt - 0.225}] [expr {$xs + $sign * 0.3}] [expr {$y_mt + 0.225}]
    via1 $xs $y_mt
    via2 $xs $y_mt
}
set y_vbp [barmid $mpf(a) 1]
spine 0 [expr {$y_vbp - 0.25}] $cell_top
via1 0 $y_vbp
via2 0 $y_vbp

# ports, in the order of the schematic's subckt line
proc edge_pin {x y0} {
    return [list [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] [expr {$y0 + 1.0}]]
}
set up [expr {$cell_top - 1.0}]
set ports [list \
    VDD metal1 [list [expr {-$ring_x}] $vdd_y0 [expr {-$ring_x + 2.0}] $vdd_y1] \
    VSS metal1 [list [expr {-$cell_x}] 0 [expr {-$cell_x + 2.0}] $vss_top] \
    INP metal3 [edge_pin $x_in $up] \
    INN metal3 [edge_pin [expr {-$x_in}] $up] \
    OUTP metal3 [edge_pin $out_x(OUTP) $up] \
    OUTN metal3 [edge_pin $out_x(OUTN) $up] \
    CMC1 metal3 [edge_pin $x_in 0] \
    CMC2 metal3 [edge_pin [expr {-$x_in}] 0] \
    VBN metal3 [edge_pin [expr {-$mns_x}] 0] \
    VBP metal3 [edge_pin 0 $up] \
    BPS1 metal3 [edge_pin $x_s $up] \
    BPS2 metal3 [edge_pin [expr {-$x_s}] $up] \
    BPG1 metal3 [edge_pin $x_g $up] \
    BPG2 metal3 [edge_pin [expr {-$x_g}] $up] \
    BNS1 metal3 [edge_pin $x_s 0] \
    BNS2 metal3 [edge_pin [expr {-$x_s}] 0] \
    BNG1 metal3 [edge_pin $x_g 0] \
    BNG2 metal3 [edge_pin [expr {-$x_g}] 0]]
set index 0
foreach {name layer area} $ports {
    incr index
    lassign $area x0 y0 x1 y1
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    label $name c $layer
    port make $index
}

save ota_main
writeall force
quit -noprompt
