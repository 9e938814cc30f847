# finger orders shared by booster_p and booster_n
proc fingers {dev} {
    global size
    return [lrepeat [lindex $size($dev) 2] $dev]
}

# common-centroid order of two matched devices: A B B A, repeated
proc abba {a b} {
    set order {}
    set n [expr {2 * [llength [fingers $a]]}]
    for {set k 0} {$k < $n} {incr k} {
        lappend order [expr {($k % 4 == 0 || $k % 4 == 3) ? $a : $b}]
    }
    return $order
}

proc centre {order middle} {
    set h [expr {[llength $order] / 2}]
    return [concat [lrange $order 0 [expr {$h - 1}]] $middle [lrange $order $h end]]
}
