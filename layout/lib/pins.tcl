# the label sits on whatever metal of that layer is at x, y
proc pin {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}
