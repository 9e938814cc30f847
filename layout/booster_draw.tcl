# drawing shared by booster_p and booster_n
drc off
box 0 0 1um 1um
set unit [expr {1.0 / [lindex [box values] 2]}]

proc um {v} {return [format %.3fum [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y a} {
    set h [expr {$a / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# offset from the cell's lower left corner and size of one layer's bounding box, in um
proc measure {name layer} {
    global unit
    load $name
    select top cell
    set c [box values]
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v [list [expr {[lindex $b 0] - [lindex $c 0]}] [expr {[lindex $b 1] - [lindex $c 1]}] \
        [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]] {expr {$v * $unit}}]
}

proc order {nets} {
    global partner
    set out {}
    foreach net $nets {
        if {$net in $out} continue
        lappend out $net
        if {[info exists partner($net)] && $partner($net) in $nets} {lappend out $partner($net)}
    }
    return $out
}

proc place {name inst x y offset} {
    box [um [expr {$x - [lindex $offset 0]}]] [um [expr {$y - [lindex $offset 1]}]] \
        [um [expr {$x - [lindex $offset 0]}]] [um [expr {$y - [lindex $offset 1]}]]
    getcell $name
    identify $inst
}

# tap bar with its contacts along the middle, clear of the ends
proc bar {diff cont x0 y0 x1 y1} {
    foreach layer [list $diff li m1] {rect $layer $x0 $y0 $x1 $y1}
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    if {$x1 - $x0 > $y1 - $y0} {
        set contact [list [expr {$x0 + 0.7}] [expr {$yc - 0.085}] [expr {$x1 - 0.7}] [expr {$yc + 0.085}]]
    } else {
        set contact [list [expr {$xc - 0.085}] [expr {$y0 + 0.7}] [expr {$xc + 0.085}] [expr {$y1 - 0.7}]]
    }
    foreach layer [list $cont mcon] {rect $layer {*}$contact}
}

# tap ring 0.41 wide inside the outer edge x0 y0 x1 y1
proc ring {diff cont x0 y0 x1 y1} {
    bar $diff $cont $x0 $y0 $x1 [expr {$y0 + 0.41}]
    bar $diff $cont $x0 [expr {$y1 - 0.41}] $x1 $y1
    bar $diff $cont $x0 $y0 [expr {$x0 + 0.41}] $y1
    bar $diff $cont [expr {$x1 - 0.41}] $y0 $x1 $y1
}

# one generated cell for each device, drawn as its fingers; gate contacts on top only, so that sources and drains
# leave downwards
set pitch 0
foreach dev [lsearch -all -inline -not [lsort -unique [concat {*}$rows]] -] {
    lassign $size($dev) w l nf
    set pol [lindex $conn($dev) 0]
    set g [magic::gencell_makecell sky130::sky130_fd_pr__${pol}fet_01v8 w [expr {$w / $nf}] l $l nf 1 guard 0 botc 0]
    cellname rename $g ${cell}_[string tolower $dev]
    set diff($dev) [measure ${cell}_[string tolower $dev] ${pol}diff]
    set pitch [expr {max($pitch, ceil(([lindex $diff($dev) 2] + 0.45) / 0.05) * 0.05)}]
}
foreach cap {CO1 CO2} {
    lassign $size($cap) w l
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    cellname rename $g ${cell}_[string tolower $cap]
    set capm($cap) [measure ${cell}_[string tolower $cap] mimcap]
    set capbox($cap) [measure ${cell}_[string tolower $cap] m3]
}

cellname create $cell
load $cell
catch {cellname delete (UNNAMED)}

# rows, each with a source-drain channel below and a gate channel above
set xrow(n) 0
foreach net [array names spine] {set xrow(n) [expr {max($xrow(n), abs($spine($net)) + 0.2)}]}
set xrow(p) $xrow(n)
set ybase 1.0
for {set r 0} {$r < [llength $rows]} {incr r} {
    set row [lindex $rows $r]
    set n [llength $row]
    set pol [lindex $conn([lindex [lsearch -all -inline -not $row -] 0]) 0]
    set xrow($pol) [expr {max($xrow($pol), $n * $pitch / 2.0)}]
    if {$pol eq "p" && ![info exists wellbottom]} {
        set ytap [expr {$ybase + 0.2}]
        set wellbottom [expr {$ytap + 0.91}]
        set ybase [expr {$wellbottom + 1.2}]
    }
    set sdnets {}
    set gnets {}
    set top 0
    set fingerlist {}
    for {set k 0} {$k < $n} {incr k} {
        set dev [lindex $row $k]
        if {$dev eq "-"} continue
        lassign $conn($dev) pol g d s
        set x [expr {($k - ($n - 1) / 2.0) * $pitch}]
        # sources and drains alternate as on shared diffusion, mirrored about the axis
        set inward [expr {int(floor(abs($x) / $pitch + 0.01)) % 2 == 0}]
        if {($x < 0) == $inward} {set sides [list $d $s]} else {set sides [list $s $d]}
        lappend fingerlist [list $dev $k $x $g $sides]
        foreach net $sides {if {$net ni $sdnets} {lappend sdnets $net}}
        if {$g ni $gnets} {lappend gnets $g}
        set top [expr {max($top, [lindex $diff($dev) 3])}]
    }
    set sdnets [order $sdnets]
    set gnets [order $gnets]
    foreach net $sdnets {set ty(s$r,$net) [expr {$ybase + 0.45 + [lsearch $sdnets $net] * 0.6}]}
    set yb [expr {$ybase + 0.5 + [llength $sdnets] * 0.6}]
    set gbase [expr {$yb + $top + 0.3}]
    foreach net $gnets {set ty(g$r,$net) [expr {$gbase + 0.45 + [lsearch $gnets $net] * 0.6}]}
    foreach f $fingerlist {
        lassign $f dev k x g sides
        lassign [lrange $diff($dev) 2 3] dw dh
        place ${cell}_[string tolower $dev] [string tolower $dev]_$k [expr {$x - $dw / 2}] $yb $diff($dev)
        foreach net $sides xc [list [expr {$x - $dw / 2 + 0.145}] [expr {$x + $dw / 2 - 0.145}]] {
            set t $ty(s$r,$net)
            rect m1 [expr {$xc - 0.13}] [expr {$t - 0.16}] [expr {$xc + 0.13}] [expr {$yb + 0.3}]
            square via1 $xc $t 0.26
            lappend pts(s$r,$net) $xc
        }
        set t $ty(g$r,$g)
        rect m1 [expr {$x - 0.15}] [expr {$yb + $dh + 0.25}] [expr {$x + 0.15}] [expr {$t + 0.16}]
        square via1 $x $t 0.26
        lappend pts(g$r,$g) $x
    }
    set ybase [expr {$gbase + 0.5 + [llength $gnets] * 0.6}]
}

# n-well with its tap ring around the PMOS rows, then the MIM caps above
set xn [expr {$xrow(p) + 0.9}]
set welltop [expr {$ybase + 0.71}]
rect nwell [expr {-$xn - 0.3}] $wellbottom [expr {$xn + 0.3}] [expr {$welltop + 0.3}]
ring nsd nsc -$xn [expr {$wellbottom + 0.3}] $xn $welltop
set yvss [expr {$welltop + 1.1}]
set yv3 [expr {$yvss + 0.8}]
# metal3 of another net keeps 1.34 um from a cap (capm.11), and the bottom plates keep 1.2 um apart (capm.2b)
set capbottom [expr {$yv3 + 1.8}]
set xcap 0
foreach cap {CO1 CO2} side {-1 1} {
    lassign $capm($cap) mx my
    lassign [lrange $capbox($cap) 2 3] bw bh
    # the left cap is mirrored, so that both bottom-plate contacts face outwards
    set x0 [expr {$side > 0 ? 0.9 - $mx : -0.9 - $bw + $mx}]
    place ${cell}_[string tolower $cap] [string tolower $cap] $x0 [expr {$capbottom - $my}] {0 0}
    if {$side < 0} {sideways}
    set xcap [expr {max($xcap, 0.9 - $mx + $bw)}]
    set captop [expr {$capbottom - $my + $bh}]
}
set xp [expr {max($xn + 0.8, $xcap + 0.6, $xrow(n) + 0.6) + 0.41}]
set ytop [expr {$captop + 0.6 + 0.41}]
ring psd psc -$xp 0 $xp $ytop
# a substrate tap bar also runs between the NMOS rows and the n-well
bar psd psc -$xp $ytap $xp [expr {$ytap + 0.41}]

# supply tracks end on the tap rings
foreach key [array names pts] {
    lassign [split $key ,] ch net
    set xs $pts($key)
    set edge [expr {$net eq "VSS" ? $xp : ($net eq "VDD" ? $xn : 0)}]
    if {$edge > 0} {
        foreach x [list [expr {0.205 - $edge}] [expr {$edge - 0.205}]] {
            square via1 $x $ty($key) 0.26
            lappend xs $x
        }
    }
    if {[info exists spine($net)]} {
        lappend xs $spine($net)
        square via2 $spine($net) $ty($key) 0.28
        lappend spiney($net) $ty($key)
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {[info exists partner($net)]} {
        set other $partner($net)
        if {[info exists pts($ch,$other)]} {lappend xs {*}$pts($ch,$other)}
        if {[info exists spine($other)]} {lappend xs $spine($other)}
        set x1 [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
        set x0 [expr {-$x1}]
    }
    rect m2 [expr {$x0 - 0.2}] [expr {$ty($key) - 0.15}] [expr {$x1 + 0.2}] [expr {$ty($key) + 0.15}]
}

# cap bottom plates to the substrate ring through one metal2 strap
rect m2 [expr {-0.1 - $xp}] [expr {$yvss - 0.2}] [expr {$xp + 0.1}] [expr {$yvss + 0.2}]
foreach x [list [expr {0.205 - $xp}] [expr {$xp - 0.205}]] {square via1 $x $yvss 0.26}
foreach side {-1 1} {
    set xo [expr {$side * $xcap}]
    rect m3 [expr {min($xo, $xo - $side)}] [expr {$yvss - 0.25}] [expr {max($xo, $xo - $side)}] [expr {$capbottom - 0.1}]
    square via2 [expr {$xo - $side * 0.5}] $yvss 0.28
}

# spines; the ports end below the substrate ring, the outputs climb to their cap's top plate
set ybottom -0.9
foreach net [array names spine] {
    set x $spine($net)
    # a port that no device uses keeps a short stub
    set ys [expr {[info exists spiney($net)] ? $spiney($net) : [list [expr {$ybottom + 1.0}]]}]
    set y0 [expr {$net in $ports ? $ybottom : [tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in {OUTN OUTP}} {
        set y1 [expr {$yv3 + 0.2}]
        square via3 $x $yv3 0.32
        rect m4 [expr {$x - 0.2}] [expr {$yv3 - 0.2}] [expr {$x + 0.2}] [expr {$capbottom + 2.0}]
    }
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# ports in the schematic's order
foreach net $ports {
    if {$net eq "VDD"} {
        box [um [expr {-$xn}]] [um [expr {$wellbottom + 0.3}]] [um [expr {0.41 - $xn}]] [um [expr {$wellbottom + 0.71}]]
        label VDD c m1
    } elseif {$net eq "VSS"} {
        box [um [expr {-$xp}]] 0 [um [expr {0.41 - $xp}]] 0.41um
        label VSS c m1
    } else {
        box [um [expr {$spine($net) - 0.2}]] [um $ybottom] [um [expr {$spine($net) + 0.2}]] [um [expr {$ybottom + 0.4}]]
        label $net c m3
    }
    port make
}

select top cell
writeall force
quit -noprompt
