proc device_cell {name kind width length {fingers 1}} {
    set generator sky130::sky130_fd_pr__${kind}_01v8_lvt
    set parameters [dict merge [${generator}_defaults] \
        [dict create w $width l $length nf $fingers guard 0 topc 1 botc 0]]

    cellname create $name
    magic::load $name
    box values 0 0 0 0
    ${generator}_draw $parameters

    set gate_type [dict get {pfet pmoslvt nfet nmoslvt} $kind]
    select top cell
    select clear
    select area $gate_type
    set gate_box [select bbox]
    select clear
    select top cell
    select area polycont
    set contact_box [select bbox]
    select clear
    save $name

    # bounding boxes come in internal units of 5 nm
    set scale 0.005
    set gate_x [expr {([lindex $gate_box 0] + [lindex $gate_box 2]) * $scale / 2.0}]
    set gate_y [expr {[lindex $gate_box 3] * $scale}]
    set contact [expr {([lindex $contact_box 1] + [lindex $contact_box 3]) * $scale / 2.0 - $gate_y}]
    set ::devices($name) [dict create kind $kind width $width length $length \
        fingers $fingers gate_x $gate_x gate_y $gate_y contact $contact]
}

proc device {name key} {
    return [dict get $::devices($name) $key]
}

# x is the middle of the gate row and y the gate edge on the contact side;
# face up puts the poly contacts above the gates
proc place {name x y face {instance {}}} {
    set orient [dict get {up {} down v} $face]
    getcell $name {*}$orient child [um [device $name gate_x]] [um [device $name gate_y]] \
        parent [um $x] [um $y]
    if {$instance ne {}} {
        identify $instance
    }
    select clear
}

# source and drain strip centres, left to right
proc strips {name x} {
    set length [device $name length]
    set fingers [device $name fingers]
    set offset [dict get $sky130::ruleset gate_to_diffcont]
    set pitch [expr {$length + 2 * $offset}]
    set first [expr {$x - ($fingers * $pitch - 2 * $offset) / 2.0 - $offset}]
    set result {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend result [snapped [expr {$first + $k * $pitch}]]
    }
    return $result
}

# gate centres, left to right
proc gates {name x} {
    set length [device $name length]
    set offset [dict get $sky130::ruleset gate_to_diffcont]
    set result {}
    foreach left [lrange [strips $name $x] 0 end-1] {
        lappend result [snapped [expr {$left + $offset + $length / 2.0}]]
    }
    return $result
}

proc side {face} {
    return [dict get {up 1 down -1} $face]
}

# y of the strip ends away from the contacts
proc far_end {name y face} {
    return [expr {$y - [side $face] * [device $name width]}]
}

proc contact_row {name y face} {
    return [expr {$y + [side $face] * [device $name contact]}]
}

# the generator's metal over a poly contact is 40 nm narrower than the gate
proc contact_half {name} {
    return [expr {[device $name length] / 2.0 - 0.02}]
}
