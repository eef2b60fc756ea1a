# magic's 5 nm grid
proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [snapped $value]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# vias wait until all wiring is painted, so that no later paint lands on
# a contact
set ::pending_vias {}

proc via {layer x y} {
    lappend ::pending_vias [list $layer $x $y]
}

proc paint_vias {} {
    set sizes {via1 0.13 via2 0.14}
    foreach item $::pending_vias {
        lassign $item layer x y
        set half [dict get $sizes $layer]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set ::pending_vias {}
}
