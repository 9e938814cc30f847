# device sizes from the schematic: total W and L in um, fingers
set size(me)  {160 1 16}
set size(met) {4.25 3 1}
set size(mpa) {8 1 1}
set size(mpb) {8 1 1}
set size(mpm) {24 1 3}
set size(mnd) {9 1.5 3}
set size(md)  {1 1 1}

# resistors and MIMs: W, L (um)
set size(rs)  {1 370}
set size(rct) {2 2}
set size(cs)  {20 10}
set size(cd)  {17 28}

# series strips per resistor: an odd count brings RS1 and RS2 from the outputs at the bottom to SNS at the top
set rs_strips 9

# pitches and gaps (um)
set pitch_res  1.5
set gap_piece  0.4
set track      0.6

# created before loading so that an earlier run's cmfb_main.mag is not read back
set cell cmfb_main
cellname create $cell
load $cell
catch {cellname delete "(UNNAMED)"}
units internal
snap internal

proc u {x} {return [expr {int(round($x * 200.0))}]}
proc um {v} {return [expr {$v / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [u $xa] [u $ya] [u $xb] [u $yb]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via with landing pads
proc via {kind x y} {
    switch $kind {
        v1 {set lo m1; set hi m2; set cut 0.26; set plo 0.4; set phi 0.4}
        v2 {set lo m2; set hi m3; set cut 0.28; set plo 0.4; set phi 0.5}
        v3 {set lo m3; set hi m4; set cut 0.32; set plo 0.5; set phi 0.5}
    }
    rect $lo [expr {$x - $plo / 2}] [expr {$y - $plo / 2}] [expr {$x + $plo / 2}] [expr {$y + $plo / 2}]
    rect $hi [expr {$x - $phi / 2}] [expr {$y - $phi / 2}] [expr {$x + $phi / 2}] [expr {$y + $phi / 2}]
    rect $kind [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
}

proc stack {from to x y} {
    set order {m1 m2 m3 m4}
    set kinds {v1 v2 v3}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        via [lindex $kinds $i] $x $y
    }
}

# tap strip up to metal1; a row that ends on the ring keeps its contacts further back from the ring's own
proc tapline {kind x1 y1 x2 y2 {inset 0.3}} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    set horiz [expr {abs($y2 - $y1) < abs($x2 - $x1)}]
    foreach {layer half} [list $diff 0.25 li 0.25 m1 0.2] {
        if {$horiz} {hwire $layer $y1 $x1 $x2 [expr {2 * $half}]} else {vwire $layer $x1 $y1 $y2 [expr {2 * $half}]}
    }
    foreach layer [list $cont mcon] {
        if {$horiz} {hwire $layer $y1 [expr {$x1 + $inset}] [expr {$x2 - $inset}] 0.17} else {vwire $layer $x1 [expr {$y1 + $inset}] [expr {$y2 - $inset}] 0.17}
    }
}

proc tapring {kind x1 y1 x2 y2} {
    tapline $kind $x1 $y1 $x2 $y1
    tapline $kind $x1 $y2 $x2 $y2
    tapline $kind $x1 $y1 $x1 $y2
    tapline $kind $x2 $y1 $x2 $y2
}

# bounding box of a layer in a device cell
proc probe {def layer} {
    load $def
    select top cell
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {um $v}]
}

# kit generator, renamed CELL_NAME
proc makedev {name gen args} {
    global cell
    set made [magic::gencell_makecell sky130::$gen {*}$args]
    cellname rename $made ${cell}_$name
    return ${cell}_$name
}

proc place {name x y {orient 0}} {
    global cell
    getcell ${cell}_$name $orient child 0 0 parent [u $x] [u $y]
}

# transistor piece and its geometry; gate contacts on top only, so that the strips run down clear
proc mosdef {name type w l nf} {
    global geo cell
    set def [makedev $name sky130_fd_pr__${type}_01v8 w $w l $l nf $nf guard 0 topc 1 botc 0]
    if {$type eq "nfet"} {set d ndiff; set c ndiffc} else {set d pdiff; set c pdiffc}
    set all [probe $def $d]
    set con [probe $def $c]
    set pc [probe $def polycont]
    load $cell
    set geo($name,nf) $nf
    set geo($name,left) [expr {[lindex $all 0] - 0.02}]
    set geo($name,right) [expr {[lindex $all 2] + 0.02}]
    set geo($name,bottom) [lindex $all 1]
    set geo($name,x0) [expr {[lindex $con 0] + 0.085}]
    set geo($name,pitch) [expr {([lindex $con 2] - [lindex $con 0] - 0.17) / $nf}]
    set geo($name,gx1) [expr {[lindex $pc 0] - 0.06}]
    set geo($name,gx2) [expr {[lindex $pc 2] + 0.06}]
    set geo($name,gy1) [expr {[lindex $pc 1] - 0.03}]
    set geo($name,gy2) [expr {[lindex $pc 3] + 0.03}]
}

# The kit's res_high_po generators have fixed widths. With wmax 0 the 0p35 one draws the schematic's 1 and
# 2 um widths, which Magic extracts as the generic res_high_po.
proc resdef {name w l} {
    global geo cell
    set def [makedev $name sky130_fd_pr__res_high_po_0p35 w $w l $l wmax 0 guard 0]
    set pad [probe $def xpc]
    set body [probe $def ppres]
    load $cell
    set geo($name,pady) [expr {([lindex $body 3] + [lindex $pad 3]) / 2.0}]
    set geo($name,end) [lindex $pad 3]
}

proc mimdef {name w l} {
    global geo cell
    set def [makedev $name sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set geo($name,m3) [probe $def metal3]
    set geo($name,top) [probe $def mimcapcontact]
    set geo($name,capm) [probe $def mimcap]
    load $cell
}

# halves of a matched pair from the centre out: an even count is common-centroid (ABBA), an odd one is
# interleaved and mirrored
proc pairhalves {one two count} {
    set left {}; set right {}
    for {set i 0} {$i < $count} {incr i} {
        if {$count % 2 == 0} {
            set name [expr {($i % 4 == 0 || $i % 4 == 3) ? $two : $one}]
            lappend left $name; lappend right $name
        } else {
            lappend left [expr {$i % 2 == 0 ? $one : $two}]
            lappend right [expr {$i % 2 == 0 ? $two : $one}]
        }
    }
    return [list $left $right]
}

# net of a gate or of strip k, counted from the piece's outer side
proc terminal {dev k nf side} {
    global conn
    lassign $conn($dev) drain gate source
    if {$k eq "gate"} {return $gate}
    if {$side eq "right"} {set k [expr {$nf - $k}]}
    return [expr {$k % 2 == 0 ? $source : $drain}]
}

# row of pieces centred on the axis, diffusions bottom-aligned at y
proc row {pieces y {centre_gap 0}} {
    global geo gap_piece
    set width 0
    foreach p $pieces {
        set d [lindex $p 0]
        set width [expr {$width + $geo($d,right) - $geo($d,left) + $gap_piece}]
    }
    set width [expr {$width - $gap_piece + $centre_gap}]
    set x [expr {-$width / 2.0}]
    set placed {}
    set half [expr {[llength $pieces] / 2}]
    set i 0
    foreach p $pieces {
        lassign $p d side dev
        if {$i == $half} {set x [expr {$x + $centre_gap}]}
        set cx [expr {$x - $geo($d,left)}]
        set cy [expr {$y - $geo($d,bottom)}]
        place $d $cx $cy
        lappend placed [list $d $side $dev $cx $cy]
        set x [expr {$x + $geo($d,right) - $geo($d,left) + $gap_piece}]
        incr i
    }
    return $placed
}

# gates up to the gate channel, strips down to the source/drain channel
proc wirerow {placed gatey sdy} {
    global geo
    set taps [dict create]
    foreach p $placed {
        lassign $p d side dev cx cy
        set nf $geo($d,nf)
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$cx + $geo($d,x0) + $k * $geo($d,pitch)}]
            set net [terminal $dev $k $nf $side]
            set ybot [expr {$cy + $geo($d,bottom)}]
            set y [dict get $sdy $net]
            vwire m1 $x $y [expr {$ybot + 0.2}] 0.23
            via v1 $x $y
            dict lappend taps sd,$net $x
        }
        set gx1 [expr {$cx + $geo($d,gx1)}]
        set gx2 [expr {$cx + $geo($d,gx2)}]
        set gy1 [expr {$cy + $geo($d,gy1)}]
        set gy2 [expr {$cy + $geo($d,gy2)}]
        rect m1 $gx1 $gy1 $gx2 $gy2
        set net [terminal $dev gate $nf $side]
        set xg [expr {($gx1 + $gx2) / 2.0}]
        set y [dict get $gatey $net]
        vwire m1 $xg $gy2 $y
        via v1 $xg $y
        dict lappend taps g,$net $xg
    }
    return $taps
}

# one track per net
proc tracks {nets y step} {
    set out [dict create]
    foreach net $nets {
        dict set out $net $y
        set y [expr {$y + $step}]
    }
    return $out
}

# metal2 tracks, joined to their columns or to the ring
proc channel {taps prefix ys} {
    global column reach ring_x
    dict for {net y} $ys {
        set xs {}
        if {[dict exists $taps $prefix,$net]} {set xs [dict get $taps $prefix,$net]}
        if {[info exists column($net)]} {
            lappend xs $column($net)
            via v2 $column($net) $y
            lappend reach($net) $y
        }
        if {$net in {VSS VDD}} {
            set side [expr {$net eq "VDD" ? $ring_x(n) : $ring_x(p)}]
            lappend xs -$side $side
            via v1 -$side $y
            via v1 $side $y
        }
        if {[llength $xs] > 0} {
            hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
        }
    }
}

proc highest {pieces key} {
    global geo
    set m -1e9
    foreach p $pieces {
        set d [lindex $p 0]
        set m [expr {max($m, $geo($d,$key) - $geo($d,bottom))}]
    }
    return $m
}

# row from matched pairs listed centre outwards, a dummy at each end
proc pieces {pairs dummy} {
    global piece_def
    set left {}; set right {}
    foreach {one two count} $pairs {
        lassign [pairhalves $one $two $count] l r
        set left [concat $left $l]; set right [concat $right $r]
    }
    set out [list [list $dummy left dummy_$dummy]]
    foreach dev [lreverse $left] {lappend out [list $piece_def($dev) left $dev]}
    foreach dev $right {lappend out [list $piece_def($dev) right $dev]}
    lappend out [list $dummy right dummy_$dummy]
    return $out
}

# device cells
foreach dev {me met mpa mpb mpm mnd md} {lassign $size($dev) w($dev) l($dev) nf($dev)}
# error pair in two-finger pieces, the rest in single fingers
set pieces_of(me) [expr {$nf(me) % 2 == 0 ? $nf(me) / 2 : $nf(me)}]
foreach dev {met mpa mpb mpm mnd md} {set pieces_of($dev) $nf($dev)}
if {$nf(mpa) != $nf(mpb)} {error "MPA and MPB must have the same finger count to be interleaved"}
foreach dev {me met mpa mpb mpm mnd md} {
    set type [expr {$dev in {mpa mpb mpm} ? "pfet" : "nfet"}]
    set fingers [expr {$nf($dev) / $pieces_of($dev)}]
    mosdef $dev $type [expr {double($w($dev)) / $nf($dev)}] $l($dev) $fingers
}
mosdef me_dummy nfet [expr {double($w(me)) / $nf(me)}] $l(me) 1
mosdef mpm_dummy pfet [expr {double($w(mpm)) / $nf(mpm)}] $l(mpm) 1
mosdef mnd_dummy nfet [expr {double($w(mnd)) / $nf(mnd)}] $l(mnd) 1

array set piece_def {me1 me me2 me met1 met met2 met mpa mpa mpb mpb mpm1 mpm mpm2 mpm mnd1 mnd mnd2 mnd}
# drain, gate, source
array set conn {
    me1 {DA SNS SE1}     me2 {DB VCM SE2}
    met1 {SE1 VBN VSS}   met2 {SE2 VBN VSS}
    mpa {DA DA VDD}      mpb {DB DB VDD}
    mpm1 {CMC1 DB VDD}   mpm2 {CMC2 DB VDD}
    mnd1 {CMC1 CMC1 VSS} mnd2 {CMC2 CMC2 VSS}
    md {SE1 VDD SE2}
    dummy_me_dummy {VSS VSS VSS} dummy_mnd_dummy {VSS VSS VSS} dummy_mpm_dummy {VDD VDD VDD}
}

set prow [pieces [list mpa mpb $pieces_of(mpa) mpm1 mpm2 $pieces_of(mpm)] mpm_dummy]
# MD, the pair's degeneration, on the axis between its halves
set erow [pieces [list me1 me2 $pieces_of(me)] me_dummy]
set erow [linsert $erow [expr {[llength $erow] / 2}] [list md left md]]
set srow [pieces [list met1 met2 $pieces_of(met) mnd1 mnd2 $pieces_of(mnd)] mnd_dummy]

lassign $size(rs) w(rs) l(rs)
lassign $size(rct) w(rct) l(rct)
resdef rs $w(rs) [expr {double($l(rs)) / $rs_strips}]
resdef rct $w(rct) $l(rct)
mimdef cs {*}$size(cs)
mimdef cd {*}$size(cd)

# RS1 (A) and RS2 (B) interleaved about a common centroid, an empty slot (-) on the axis. RS1 runs left to
# right and RS2 right to left, so that all their jumpers nest in metal1.
set strips {A A B B A A B B B - B A A B B A A A B}
set nstrip [llength $strips]
if {[llength [lsearch -all $strips A]] != $rs_strips || [llength [lsearch -all $strips B]] != $rs_strips} {
    error "the strip order does not hold rs_strips"
}
proc stripx {i} {
    global nstrip pitch_res
    return [expr {($i - ($nstrip - 1) / 2.0) * $pitch_res}]
}
foreach kind {A B} {set order($kind) {}}
set i 0
foreach kind $strips {lappend order($kind) $i; incr i}
set order(B) [lreverse $order(B)]

# series jumpers at each end
set jumpers(top) {}; set jumpers(bottom) {}
foreach kind {A B} first {top top} {
    set end $first
    foreach a [lrange $order($kind) 0 end-1] b [lrange $order($kind) 1 end] {
        lappend jumpers($end) [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
}
set exits [list \
    OUTP bottom [lindex $order(A) 0] OUTN bottom [lindex $order(B) 0] \
    SNS top [lindex $order(A) end] SNS top [lindex $order(B) end]]

# jumper level: one above the highest nested inside it, and above the pads it passes
proc levels {list} {
    set out {}
    foreach j [lsort -command {apply {{a b} {expr {([lindex $a 1] - [lindex $a 0]) - ([lindex $b 1] - [lindex $b 0])}}}} $list] {
        lassign $j a b
        set level [expr {$b - $a > 1 ? 2 : 1}]
        foreach {k lev} $out {
            lassign $k c d
            if {$c > $a && $d < $b} {set level [expr {max($level, $lev + 1)}]}
        }
        lappend out $j $level
    }
    return $out
}

proc stripdef {i} {
    return rs
}

# metal3 columns, mirrored about the axis; SNS rises from the CS plates clear of CD
set column(SE1) -3.0
set column(SE2) 3.0
set column(VBN) 0.0
set column(DA) -7.5
set column(DB) 7.5
set xcd [expr {-([lindex $geo(cd,m3) 0] + [lindex $geo(cd,m3) 2]) / 2.0}]
foreach i [list [lindex $order(A) end] [lindex $order(B) end]] {
    if {[stripx $i] < 0} {
        set tab($i) [expr {min([stripx $i], $xcd + [lindex $geo(cd,capm) 0] - 1.7)}]
        set column(SNS) $tab($i)
    } else {
        set tab($i) [expr {max([stripx $i], $xcd + [lindex $geo(cd,capm) 2] + 1.7)}]
    }
}
set column(VCM) [expr {-$column(SNS)}]
set column(CMC1) [expr {$column(SNS) - 2.5}]
set column(CMC2) [expr {-$column(CMC1)}]

proc halfwidth {pieces {extra 0}} {
    global geo gap_piece
    set w $extra
    foreach p $pieces {
        set d [lindex $p 0]
        set w [expr {$w + $geo($d,right) - $geo($d,left) + $gap_piece}]
    }
    return [expr {$w / 2.0}]
}

set rct_gap [expr {2 * $geo(rct,end) + 2.0}]
set res_end $geo(rs,end)
set xdummy [expr {[stripx 0] - $pitch_res}]
set ring_x(n) [expr {[halfwidth $prow] + 1.2}]
set ring_x(p) [tcl::mathfunc::max [expr {-$xdummy + 1.6}] [expr {[halfwidth $erow] + 1.5}] \
    [expr {[halfwidth $srow $rct_gap] + 1.5}] [expr {$ring_x(n) + 1.5}] [expr {$column(CMC2) + 1.5}]]

# PMOS row in its n-well ring
set ytop 0.0
set pg [tracks {DB DA VDD} [expr {$ytop - 1.0}] -$track]
set yrow [expr {[lindex [dict values $pg] end] - 0.6 - [highest $prow gy2]}]
set placed [row $prow $yrow]
set ps [tracks {VDD DA DB CMC1 CMC2} [expr {$yrow - 0.8}] -$track]
set taps [wirerow $placed $pg $ps]
channel $taps g $pg
channel $taps sd $ps
set ynb [expr {[lindex [dict values $ps] end] - 1.0}]
tapring n -$ring_x(n) $ynb $ring_x(n) $ytop
rect nwell [expr {-$ring_x(n) - 0.5}] [expr {$ynb - 0.5}] [expr {$ring_x(n) + 0.5}] [expr {$ytop + 0.5}]

# error pair, ABBA
set eg [tracks {VDD VSS VCM SNS} [expr {$ynb - 1.6}] -$track]
foreach x [list -$ring_x(n) $ring_x(n)] {vwire m1 $x $ynb [dict get $eg VDD] 0.4}
set yrow [expr {[lindex [dict values $eg] end] - 0.6 - [highest $erow gy2]}]
set placed [row $erow $yrow]
set es [tracks {DA DB SE1 SE2 VSS} [expr {$yrow - 0.8}] -$track]
set taps [wirerow $placed $eg $es]
channel $taps g $eg
channel $taps sd $es
set ytap1 [expr {[lindex [dict values $es] end] - 1.0}]
tapline p -$ring_x(p) $ytap1 $ring_x(p) $ytap1 0.6

# tails, fixed sinks and CMC diodes, with RCT across the centre
set sg [tracks {VSS VBN CMC1 CMC2} [expr {$ytap1 - 1.0}] -$track]
set yrow [expr {[lindex [dict values $sg] end] - 0.6 - max([highest $srow gy2], $w(rct) + 0.3)}]
set placed [row $srow $yrow $rct_gap]
set ss [tracks {VSS SE1 SE2 CMC1 CMC2} [expr {$yrow - 0.8}] -$track]
set taps [wirerow $placed $sg $ss]
set yrct [expr {$yrow + $w(rct) / 2.0}]
place rct 0 $yrct 90
foreach net {CMC1 CMC2} sign {-1 1} {
    set x [expr {$sign * $geo(rct,pady)}]
    vwire m1 $x $yrct [dict get $sg $net] 0.4
    via v1 $x [dict get $sg $net]
    dict lappend taps g,$net $x
}
channel $taps g $sg
channel $taps sd $ss
set ytap2 [expr {[lindex [dict values $ss] end] - 1.0}]
tapline p -$ring_x(p) $ytap2 $ring_x(p) $ytap2 0.6

# resistor strips, their jumpers and exits
set yexit_top [expr {$ytap2 - 1.2}]
set yac [expr {$yexit_top - $res_end - 2.2}]
set yexit_bottom [expr {$yac - $res_end - 2.2}]
for {set i 0} {$i < $nstrip} {incr i} {
    if {[lindex $strips $i] ne "-"} {place [stripdef $i] [stripx $i] $yac}
}
foreach end {top bottom} sign {1 -1} {
    foreach {j level} [levels $jumpers($end)] {
        lassign $j a b
        set ypad [expr {$yac + $sign * $geo(rs,pady)}]
        if {$level == 1} {
            hwire m1 $ypad [stripx $a] [stripx $b] 0.4
        } else {
            set ylev [expr {$yac + $sign * ($res_end + 0.45 + ($level - 2) * 0.7)}]
            vwire m1 [stripx $a] $ypad $ylev 0.4
            vwire m1 [stripx $b] $ypad $ylev 0.4
            hwire m1 $ylev [stripx $a] [stripx $b] 0.4
        }
    }
}
foreach {net end i} $exits {
    set sign [expr {$end eq "top" ? 1 : -1}]
    set x [stripx $i]
    set ypad [expr {$yac + $sign * $geo([stripdef $i],pady)}]
    set yout [expr {$end eq "top" ? $yexit_top : $yexit_bottom}]
    via v1 $x $ypad
    vwire m2 $x $ypad $yout
    if {$net eq "SNS"} {
        via v2 $x $yout
    } else {
        set xout($net) $x
        stack m2 m4 $x $yout
    }
}

# dummy strips
foreach x [list $xdummy [expr {-$xdummy}]] {
    place rs $x $yac
    foreach sign {1 -1} {
        set ypad [expr {$yac + $sign * $geo(rs,pady)}]
        hwire m1 $ypad $x [expr {$x < 0 ? -$ring_x(p) : $ring_x(p)}] 0.4
    }
}

# MIMs over the array
lassign $geo(cd,m3) x1 y1 x2 y2
set yv3 [expr {$yac + $geo(rs,pady)}]
set cd_top [expr {$yv3 - 1.5}]
set ycd [expr {$cd_top - $y2}]
place cd $xcd $ycd
set cd_bottom [expr {$ycd + $y1}]
lassign $geo(cd,top) tx1 ty1 tx2 ty2
vwire m4 $column(SE1) [expr {$ycd + $ty2 - 0.5}] $yv3 0.5
via v3 $column(SE1) $yv3
lappend reach(SE1) $yv3
vwire m3 $column(SE2) [expr {$cd_top - 0.2}] $yexit_top 0.5
lappend reach(SE2) $yexit_top

lassign $geo(cs,m3) x1 y1 x2 y2
set cs_top [expr {$cd_bottom - 1.3}]
set ycs [expr {$cs_top - $y2}]
set xcs [expr {-1.0 - $x2}]
place cs $xcs $ycs
place cs [expr {-$xcs}] $ycs h
rect m3 -1.2 [expr {$ycs - 0.3}] 1.2 [expr {$ycs + 0.3}]
lassign $geo(cs,top) tx1 ty1 tx2 ty2
hwire m4 $ycs [expr {$xcs + $tx1 + 0.3}] $xout(OUTP) 0.5
vwire m4 $xout(OUTP) $ycs $yexit_bottom 0.5
hwire m4 $ycs [expr {-$xcs - $tx1 - 0.3}] $xout(OUTN) 0.5
vwire m4 $xout(OUTN) $ycs $yexit_bottom 0.5
foreach i [array names tab] {
    vwire m3 $tab($i) [expr {$cs_top - 0.2}] $yexit_top 0.5
    hwire m3 $yexit_top $tab($i) [stripx $i] 0.5
}
lappend reach(SNS) $yexit_top

# substrate ring around the block
set ypt [expr {$ytop + 1.5}]
set ypb [expr {$yexit_bottom - 1.2}]
tapring p -$ring_x(p) $ypb $ring_x(p) $ypt
set edge_top [expr {$ypt + 0.8}]
set edge_bottom [expr {$ypb - 0.8}]
set edge_side [expr {$ring_x(p) + 0.8}]

# columns and ports
lappend reach(VCM) $edge_top
lappend reach(VBN) $edge_top
foreach net {CMC1 CMC2} {
    set y [dict get $ss $net]
    set x [expr {$net eq "CMC1" ? -$edge_side : $edge_side}]
    hwire m3 $y $column($net) $x 0.5
    set pin($net) [list m3 $x $y]
}
foreach net [array names column] {
    vwire m3 $column($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] 0.5
}
foreach net {VCM VBN} {set pin($net) [list m3 $column($net) $edge_top]}
foreach net {OUTP OUTN} {
    vwire m2 $xout($net) $yexit_bottom $edge_bottom
    set pin($net) [list m2 $xout($net) $edge_bottom]
}
set x [expr {1.0 - $ring_x(n)}]
via v1 $x $ytop
vwire m2 $x $ytop $edge_top
set pin(VDD) [list m2 $x $edge_top]
set pin(VSS) [list m1 0 $ypb]

set index 1
foreach net {VDD VSS OUTP OUTN VCM CMC1 CMC2 VBN} {
    lassign $pin($net) layer x y
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

select top cell
writeall force
quit -noprompt
