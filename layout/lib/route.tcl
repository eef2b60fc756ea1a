# metal1 runs vertically from the devices, metal2 along the channel tracks
# and metal3 between channels. A track holds one metal2 segment per net,
# grown to reach every point put on it.
set ::segments [dict create]
set ::half_heights [dict create]

proc reach {net y x} {
    set key [list $net [snapped $y]]
    if {[dict exists $::segments $key]} {
        lassign [dict get $::segments $key] low high
        dict set ::segments $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::segments $key [list $x $x]
    }
}

# a track taller than the usual 0.32 um
proc widen {net y half} {
    dict set ::half_heights [list $net [snapped $y]] $half
}

proc paint_segments {} {
    dict for {key span} $::segments {
        lassign $key net y
        lassign $span low high
        set half 0.16
        if {[dict exists $::half_heights $key]} {
            set half [dict get $::half_heights $key]
        }
        rect metal2 [expr {$low - 0.2}] [expr {$y - $half}] [expr {$high + 0.2}] [expr {$y + $half}]
    }
}

proc segment_span {net y} {
    return [dict get $::segments [list $net [snapped $y]]]
}

# metal1 from a strip end onto a track, overlapping the strip by 0.1 um
proc stub {net x from to} {
    set toward [expr {$to > $from ? 1 : -1}]
    rect metal1 [expr {$x - 0.13}] [expr {$from - $toward * 0.1}] \
        [expr {$x + 0.13}] [expr {$to + $toward * 0.16}]
    via via1 $x $to
    reach $net $to $x
}

# metal1 from a strip end onto a supply strip, without a via
proc tie {x from to} {
    set toward [expr {$to > $from ? 1 : -1}]
    rect metal1 [expr {$x - 0.13}] [expr {$from - $toward * 0.1}] [expr {$x + 0.13}] $to
}

# metal3 through a list of track heights, with a via on each
proc riser {net x heights} {
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $heights {
        via via2 $x $y
        reach $net $y $x
    }
}

# metal1 up to metal2 on a wide metal1 shape (gate bar or tap strip)
proc drop {net x y} {
    via via1 $x $y
    reach $net $y $x
}

# metal1 bar along a row of poly contacts
proc gate_bar {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}
