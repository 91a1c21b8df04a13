# drawing helpers shared by the leaf scripts

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# paint metal pads first and cuts last, because a cut carries both of its metals
proc stack {x y low high} {
    set size {1 0.8 2 0.8 3 0.8 4 0.8 5 1.4 6 2.0}
    for {set k $low} {$k <= $high} {incr k} { square m$k $x $y [dict get $size $k] }
    set cut {1 0.4 2 0.4 3 0.4 4 0.4 5 0.62}
    for {set k $low} {$k < $high} {incr k} { square via$k $x $y [dict get $cut $k] }
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}
