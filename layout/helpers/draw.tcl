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

# Paint a via of the smallest size with its metals, the lower one along y and the upper
# along x. Metal1 needs 5 nm more round Via1 than the other metals.
proc via {k x y} {
    set grow [expr {$k == 1 ? 0.005 : 0}]
    rect m$k [expr {$x - 0.1 - $grow}] [expr {$y - 0.15 - $grow}] [expr {$x + 0.1 + $grow}] [expr {$y + 0.15 + $grow}]
    rect m[expr {$k + 1}] [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a device with its diffusion centred on (x, y). A device with its gate contact on
# one end only is drawn 0.095 um off its cell origin, away from that contact.
proc place {cell name x y {flip 0} {contact both}} {
    set shift [dict get {both 0 top 0.095 bottom -0.095} $contact]
    if {$flip} {
        getcell $cell h child 0 0 parent ${x}um [expr {$y + $shift}]um
    } else {
        getcell $cell child 0 0 parent ${x}um [expr {$y + $shift}]um
    }
    identify $name
    select clear
}

# p-substrate or n-well guard ring centred on (x, y)
proc ring {type x y width height} {
    box position ${x}um ${y}um
    if {$type eq "p"} {
        set rules {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set rules {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    sg13g2::guard_ring $width $height [dict merge $sg13g2::ruleset $rules]
}
