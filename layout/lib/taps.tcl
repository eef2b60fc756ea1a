# strips are painted layer by layer, so that overlapping corners keep
# their contacts
proc tap_strips {kind strips} {
    set diffusion [dict get {n nsubdiff p psubdiff} $kind]
    set contact [dict get {n nsubdiffcont p psubdiffcont} $kind]
    set layers [list \
        $diffusion 0 \
        locali 0.085 \
        $contact 0.165 \
        metal1 0 \
        viali 0.165]
    foreach {layer inset} $layers {
        foreach strip $strips {
            lassign $strip xa ya xb yb
            rect $layer [expr {min($xa, $xb) + $inset}] [expr {min($ya, $yb) + $inset}] \
                [expr {max($xa, $xb) - $inset}] [expr {max($ya, $yb) - $inset}]
        }
    }
}

# outer edges and strip width
proc ring_sides {x0 y0 x1 y1 width} {
    return [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y0 $x1 $y1]]
}
