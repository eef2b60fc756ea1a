# output units take the even columns and replica units the odd ones, each
# filled from the middle outward. The caller lays the second row as this one
# reversed and shifts the rows half a column apart, so the two fingers of a
# unit sit point-symmetrically about the array centre and the first replica
# unit is the pair nearest to it.
proc centroid_row {outputs replicas} {
    set columns [expr {[llength $outputs] + [llength $replicas]}]
    set middle [expr {$columns / 2}]
    set row [lrepeat $columns {}]

    set k 0
    foreach unit $outputs {
        if {$k == 0} {
            set column $middle
        } elseif {$k % 2} {
            set column [expr {$middle - $k - 1}]
        } else {
            set column [expr {$middle + $k}]
        }
        lset row $column $unit
        incr k
    }

    set k 0
    foreach unit $replicas {
        if {$k % 2} {
            set column [expr {$middle + $k}]
        } else {
            set column [expr {$middle - $k - 1}]
        }
        lset row $column $unit
        incr k
    }
    return $row
}

proc column_x {column columns pitch shift} {
    return [expr {($column - ($columns - 1) / 2.0) * $pitch + $shift}]
}

# metal1 over a dummy's strips and poly contact
proc dummy_bridge {cell x y face} {
    set side [side $face]
    set row [contact_row $cell $y $face]
    rect metal1 [expr {[lindex [strips $cell $x] 0] - 0.13}] [expr {$y - $side * 0.1}] \
        [expr {[lindex [strips $cell $x] end] + 0.13}] [expr {$row + $side * 0.13}]
}

# dummies tied to a bar between the ring sides
proc dummy_row {cell columns pitch shift y face ends prefix} {
    for {set column -1} {$column <= $columns} {incr column} {
        set x [column_x $column $columns $pitch $shift]
        place $cell $x $y $face ${prefix}_$column
        dummy_bridge $cell $x $y $face
    }
    lassign $ends left right
    gate_bar $left $right [contact_row $cell $y $face]
}

# the array centre is at x = 0, and each finger's drain is the strip nearer
# to it, so the two fingers of a unit mirror each other
proc unit_row {row cells drains source tracks pitch shift y face ends prefix} {
    set columns [llength $row]
    set default [dict get $cells *]

    lassign $ends left right
    foreach {column tie} [list -1 $left $columns $right] {
        set x [column_x $column $columns $pitch $shift]
        place $default $x $y $face ${prefix}_dummy$column
        dummy_bridge $default $x $y $face
        gate_bar $tie $x [contact_row $default $y $face]
    }

    set first {}
    for {set column 0} {$column < $columns} {incr column} {
        set unit [lindex $row $column]
        set cell [expr {[dict exists $cells $unit] ? [dict get $cells $unit] : $default}]
        set x [column_x $column $columns $pitch $shift]
        place $cell $x $y $face ${prefix}_$unit

        lassign [strips $cell $x] left_strip right_strip
        if {$x < 0} {
            set drain_strip $right_strip
            set source_strip $left_strip
        } else {
            set drain_strip $left_strip
            set source_strip $right_strip
        }
        set end [far_end $cell $y $face]
        set net [dict get $drains $unit]
        stub $net $drain_strip $end [dict get $tracks $net]
        stub $source $source_strip $end [dict get $tracks $source]

        set half [contact_half $cell]
        if {$first eq {}} {
            set first [expr {$x - $half}]
        }
        set last [expr {$x + $half}]
    }
    gate_bar $first $last [contact_row $default $y $face]
}
