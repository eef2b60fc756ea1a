# width of the outer-row finger of XRP0
set centre_width 5.6

set library [file join [file dirname [info script]] lib]
foreach part {draw devices route taps array pins} {
    source [file join $library $part.tcl]
}

# magic goes on to quit after a script error, so a stale GDS must not survive one
file delete ../gds/replica_core.gds

drc off
crashbackups stop

# device cells
device_cell replica_core_pfet_unit pfet 5.6 2
device_cell replica_core_pfet_centre pfet $centre_width 2
device_cell replica_core_pfet_switch pfet 5.6 0.5
device_cell replica_core_pfet_shift pfet 5.6 0.5 9
device_cell replica_core_pfet_inverter pfet 0.42 1
device_cell replica_core_nfet_unit nfet 2 2
device_cell replica_core_nfet_switch nfet 2 0.5
device_cell replica_core_nfet_shift nfet 2 0.5 8
device_cell replica_core_nfet_inverter nfet 0.42 1

cellname create replica_core
magic::load replica_core

# the p half lies above y = 0 and the n half below it as its mirror image.
# Going outward, each half holds a tap ring side, the switch gate channel,
# the switch row, the switch drain channel, a tap strip, the unit array and
# the far ring side.
set ring_outer 34.8
set ring_width 0.5
set ring_middle [expr {$ring_outer - $ring_width / 2.0}]
set ring_near [expr {0.7 + $ring_width / 2.0}]
set track_pitch 0.48

set array_pitch 3.0
set array_shift 0.75

# riser columns
set riser_x [dict create VSS -32.5 VDD -31.5 IOUT -30.5 WE -29.5 RANGE -28.5 RANGEB -27.5]
set gate_riser_x -26.0
set output_riser_x -21.0

# switch row
set inverter_x -25.5
set shift_x -19.0
set group_x -13.0
set group_pitch 4.5
set switch_pitch 1.5

set halves {
    P {
        sign 1 tap n supply VDD opposite VSS
        gate GP cascode CP shift SP output XP replica YP branch DP node KP
        steer_gate RANGE dump_gate RANGEB
        unit replica_core_pfet_unit centre_cell replica_core_pfet_centre
        switch replica_core_pfet_switch shifter replica_core_pfet_shift
        inverter replica_core_pfet_inverter
    }
    N {
        sign -1 tap p supply VSS opposite VDD
        gate GN cascode CN shift SN output XN replica YN branch DN node KN
        steer_gate RANGEB dump_gate RANGE
        unit replica_core_nfet_unit centre_cell replica_core_nfet_unit
        switch replica_core_nfet_switch shifter replica_core_nfet_shift
        inverter replica_core_nfet_inverter
    }
}

proc face {sign way} {
    if {($sign > 0) == ($way eq "out")} {
        return up
    }
    return down
}

# y of a distance outward from the middle
proc at {sign distance} {
    return [expr {$sign * $distance}]
}

set plan [dict create]

foreach {half spec} $halves {
    dict with spec {}
    set outward [face $sign out]
    set inward [face $sign in]
    set unit_width [device $unit width]
    set switch_width [device $switch width]

    # gate channel
    set gate_height [dict create]
    foreach net [list $opposite $shift $dump_gate $steer_gate $cascode] k {0 1 2 3 4} {
        dict set gate_height $net [at $sign [expr {1.8 + $k * $track_pitch}]]
    }

    # drain channel
    set switch_edge 4.5
    set switch_end [expr {$switch_edge + $switch_width}]
    set drain_height [dict create]
    foreach net [list node IOUT $opposite WE $output landing] k {0 1 2 3 4 5} {
        dict set drain_height $net [at $sign [expr {$switch_end + 0.6 + $k * $track_pitch}]]
    }
    set strip_low [expr {$switch_end + 0.6 + 5 * $track_pitch + 0.7}]
    set strip_high [expr {$strip_low + $ring_width}]

    # array rows and channel
    set inner_dummy_edge [expr {$strip_high + 0.7}]
    set inner_edge [expr {$inner_dummy_edge + $unit_width + 1.0}]
    set channel_low [expr {$inner_edge + $unit_width + 0.7}]

    # the supply track is 1 um tall because every unit source returns through it
    set array_height [dict create $supply [at $sign [expr {$channel_low + 0.34}]]]
    set nets [list $output $replica]
    for {set i 1} {$i < 10} {incr i} {
        lappend nets $branch$i
    }
    set k 0
    foreach net $nets {
        dict set array_height $net [at $sign [expr {$channel_low + 1.14 + $k * $track_pitch}]]
        incr k
    }
    set channel_high [expr {$channel_low + 1.14 + ([llength $nets] - 1) * $track_pitch}]
    set outer_edge [expr {$channel_high + 0.76 + $unit_width}]
    set outer_dummy_edge [expr {$outer_edge + 1.0 + $unit_width}]
    set ring_far [expr {$outer_dummy_edge + 0.7 + $ring_width}]

    # unit array
    set outputs {}
    set replicas {}
    for {set i 0} {$i < 10} {incr i} {
        lappend outputs XM$half$i
        lappend replicas XR$half$i
    }
    set outer_row [centroid_row $outputs $replicas]
    set inner_row [lreverse $outer_row]
    set drains [dict create XR${half}0 $replica]
    for {set i 0} {$i < 10} {incr i} {
        dict set drains XM$half$i $output
        if {$i > 0} {
            dict set drains XR$half$i $branch$i
        }
    }
    set inner_cells [dict create * $unit]
    set outer_cells [dict create * $unit XR${half}0 $centre_cell]
    set ends [list -$ring_middle $ring_middle]
    set columns [llength $outer_row]

    dummy_row $unit $columns $array_pitch -$array_shift [at $sign $inner_dummy_edge] $inward $ends ${half}_inner_edge
    unit_row $inner_row $inner_cells $drains $supply $array_height $array_pitch -$array_shift \
        [at $sign $inner_edge] $inward $ends ${half}_inner
    unit_row $outer_row $outer_cells $drains $supply $array_height $array_pitch $array_shift \
        [at $sign $outer_edge] $outward $ends ${half}_outer
    dummy_row $unit $columns $array_pitch $array_shift [at $sign $outer_dummy_edge] $outward $ends ${half}_outer_edge

    # supply track into both ring sides
    set supply_y [dict get $array_height $supply]
    widen $supply $supply_y 0.5
    foreach x $ends {
        reach $supply $supply_y $x
        foreach offset {-0.32 0 0.32} {
            via via1 $x [expr {$supply_y + $offset}]
        }
    }

    # array gates and output
    set inner_contact [contact_row $unit [at $sign $inner_edge] $inward]
    set outer_contact [contact_row $unit [at $sign $outer_edge] $outward]
    drop $gate $gate_riser_x $inner_contact
    drop $gate $gate_riser_x $outer_contact
    riser $gate $gate_riser_x [list $inner_contact $outer_contact]
    riser $output $output_riser_x [list [dict get $array_height $output] [dict get $drain_height $output]]

    # cascodes and steering switches
    set edge [at $sign $switch_edge]
    set end [far_end $switch $edge $inward]
    set contact [contact_row $switch $edge $inward]
    set node_y [dict get $drain_height node]

    for {set i 0} {$i < 10} {incr i} {
        set x [expr {$group_x + $i * $group_pitch}]
        set steered [expr {$i == 0 ? $replica : "$branch$i"}]

        place $switch $x $edge $inward XT$half$i
        lassign [strips $switch $x] left right
        stub IOUT $left $end [dict get $drain_height IOUT]
        stub $node$i $right $end $node_y
        if {$i == 0} {
            stub $opposite $x $contact [dict get $gate_height $opposite]
        } else {
            stub $steer_gate $x $contact [dict get $gate_height $steer_gate]
        }

        set x [expr {$x + $switch_pitch}]
        place $switch $x $edge $inward XC$half$i
        lassign [strips $switch $x] left right
        stub $node$i $left $end $node_y
        stub $steered $right $end [dict get $drain_height landing]
        riser $steered $right [list [dict get $drain_height landing] [dict get $array_height $steered]]
        stub $cascode $x $contact [dict get $gate_height $cascode]

        set x [expr {$x + $switch_pitch}]
        place $switch $x $edge $inward XD$half$i
        lassign [strips $switch $x] left right
        stub $node$i $left $end $node_y
        stub $opposite $right $end [dict get $drain_height $opposite]
        if {$i == 0} {
            tie $x $contact [at $sign $ring_near]
        } else {
            stub $dump_gate $x $contact [dict get $gate_height $dump_gate]
        }
    }

    # shift device
    place $shifter $shift_x $edge $inward XS$half
    set gate_centres [gates $shifter $shift_x]
    set half_width [contact_half $shifter]
    gate_bar [expr {[lindex $gate_centres 0] - $half_width}] \
        [expr {[lindex $gate_centres end] + $half_width}] $contact
    stub $shift $shift_x $contact [dict get $gate_height $shift]
    reach $shift [dict get $gate_height $shift] [expr {$shift_x - 1.0}]
    set k 0
    foreach x [strips $shifter $shift_x] {
        set net [expr {$k % 2 ? "WE" : $output}]
        stub $net $x $end [dict get $drain_height $net]
        incr k
    }

    # range inverter
    place $inverter $inverter_x $edge $inward XI$half
    lassign [strips $inverter $inverter_x] left right
    set inverter_end [far_end $inverter $edge $inward]
    stub RANGEB $left $inverter_end [dict get $drain_height landing]
    tie $right $inverter_end [at $sign [expr {$strip_low + $ring_width / 2.0}]]
    stub RANGE $inverter_x [contact_row $inverter $edge $inward] [dict get $gate_height RANGE]

    # taps and well
    set near [at $sign 0.7]
    set far [at $sign $ring_far]
    set tap_rects [ring_sides -$ring_outer [expr {min($near, $far)}] $ring_outer [expr {max($near, $far)}] $ring_width]
    lappend tap_rects [list -$ring_outer [at $sign $strip_low] $ring_outer [at $sign $strip_high]]
    if {$half eq "P"} {
        rect nwell [expr {-$ring_outer - 0.18}] [expr {0.7 - 0.18}] \
            [expr {$ring_outer + 0.18}] [expr {$ring_far + 0.18}]
    }

    dict set plan $half [dict create gate $gate_height drain $drain_height array $array_height \
        ring_far $ring_far channel [at $sign [expr {($channel_low + $channel_high) / 2.0}]] \
        rows [list $outer_row $inner_row] tap $tap tap_rects $tap_rects]
}

# risers between the halves
set P [dict get $plan P]
set N [dict get $plan N]
foreach net {IOUT WE} {
    riser $net [dict get $riser_x $net] [list [dict get $P drain $net] [dict get $N drain $net]]
}
riser RANGE [dict get $riser_x RANGE] [list [dict get $P gate RANGE] [dict get $N gate RANGE]]
riser RANGEB [dict get $riser_x RANGEB] [list [dict get $P drain landing] [dict get $P gate RANGEB] \
    [dict get $N gate RANGEB] [dict get $N drain landing]]

# each half's opposite supply lands on the other half's ring
drop VSS [dict get $riser_x VSS] -$ring_near
riser VSS [dict get $riser_x VSS] [list [dict get $P drain VSS] [dict get $P gate VSS] -$ring_near]
drop VDD [dict get $riser_x VDD] $ring_near
riser VDD [dict get $riser_x VDD] [list [dict get $N drain VDD] [dict get $N gate VDD] $ring_near]

# wiring, taps, then vias
paint_segments
foreach half {P N} {
    tap_strips [dict get $plan $half tap] [dict get $plan $half tap_rects]
}
paint_vias

# ports, in the schematic's order
set between [expr {$group_x + $switch_pitch + $group_pitch / 2.0}]
pin VDD metal1 0 [expr {[dict get $P ring_far] - $ring_width / 2.0}]
pin VSS metal1 0 [expr {-[dict get $N ring_far] + $ring_width / 2.0}]
pin WE metal3 [dict get $riser_x WE] 0
pin IOUT metal3 [dict get $riser_x IOUT] 0
pin RANGE metal3 [dict get $riser_x RANGE] 0
pin GP metal3 $gate_riser_x [dict get $P channel]
pin GN metal3 $gate_riser_x [dict get $N channel]
pin SP metal2 [expr {$shift_x - 1.0}] [dict get $P gate SP]
pin SN metal2 [expr {$shift_x - 1.0}] [dict get $N gate SN]
pin CP metal2 $between [dict get $P gate CP]
pin CN metal2 $between [dict get $N gate CN]
pin XP metal2 0 [dict get $P array XP]
pin XN metal2 0 [dict get $N array XN]
pin YP metal2 -5.0 [dict get $P array YP]
pin YN metal2 -5.0 [dict get $N array YN]

# array map for the log, outer row first
foreach half {P N} {
    foreach row [dict get $plan $half rows] {
        puts "array $half: [join $row { }]"
    }
}

select top cell
puts [format "size %.3f x %.3f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
save replica_core
gds write ../gds/replica_core.gds
quit -noprompt
