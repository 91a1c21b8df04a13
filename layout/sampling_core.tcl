# sampling_core layout

# Units sit on an 18 um pitch, so every channel between plates is 3.94 um of Metal5
# and 5.54 um of TopMetal1, wide enough for a TopMetal1 strap with its spacing.
set pitch 18.0
set switch_y -60.0

# bottom-plate net of each active unit, top row first (COL, OUTP and CTB units are on
# INN, VREF, OUTN and VSS units on INP)
set plan {
    {VREF OUTN OUTP COL}
    {VSS VREF COL CTB}
    {CTB COL VREF VSS}
    {COL OUTP OUTN VREF}
}

# Metal4 bus height under each row, relative to the row centre, and Metal3 trunk places
set slots {
    {VREF -3.6 OUTN -1.2 OUTP 1.2 COL 3.6}
    {VSS -3.6 VREF -1.2 COL 1.2 CTB 3.6}
    {CTB -3.6 COL -1.2 VREF -1.2 VSS -3.6}
    {COL -3.6 OUTP -1.2 OUTN -1.2 VREF -3.6}
}
set trunk {COL -49 CTB -45 OUTP -9 OUTN 9 VSS 45 VREF 49}

proc column_x {i} { expr {($i - 1.5) * $::pitch} }
proc row_y {j} { expr {($j - 1.5) * $::pitch} }

source layout/helpers/draw.tcl

proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# generate the PDK devices
cellname create sampling_core
load sampling_core
set unit [magic::gencell_makecell sg13g2::cap_cmim w 12.86 l 12.86]
set switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 topc 0 guard 0]
set dummy [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 0.45 nf 1 topc 0 guard 0]
load sampling_core

# place the active units, named as in the schematic
set number {COL 1 OUTP 5 CTB 7 VREF 9 OUTN 13 VSS 15}
for {set j 0} {$j < 4} {incr j} {
    set row [lindex $plan [expr {3 - $j}]]
    for {set i 0} {$i < 4} {incr i} {
        set net [lindex $row $i]
        place $unit C[dict get $number $net] [column_x $i] [row_y $j]
        dict incr number $net
    }
}

# ring the array with dummy units
set count 17
for {set j -1} {$j < 5} {incr j} {
    for {set i -1} {$i < 5} {incr i} {
        if {$i >= 0 && $i < 4 && $j >= 0 && $j < 4} continue
        place $unit C$count [column_x $i] [row_y $j]
        incr count
    }
}

# tie both plates of the dummies to VSS across the ring's channels
set half [expr {$pitch / 2.0}]
set ring {}
for {set i -1} {$i < 4} {incr i} {
    lappend ring [list [expr {[column_x $i] + $half}] [row_y -1] h] [list [expr {[column_x $i] + $half}] [row_y 4] h]
}
for {set j -1} {$j < 4} {incr j} {
    lappend ring [list [column_x -1] [expr {[row_y $j] + $half}] v] [list [column_x 4] [expr {[row_y $j] + $half}] v]
}
foreach channel $ring {
    lassign $channel x y direction
    # The two bottom channels at +-pitch carry the summing nodes out, so they get no
    # TopMetal1 strap.
    set opening [expr {$direction eq "h" && $y < 0 && abs(abs($x) - $pitch) < 0.1}]
    if {$direction eq "h"} {
        rect m5 [expr {$x - $half + 6.5}] [expr {$y - 2}] [expr {$x + $half - 6.5}] [expr {$y + 2}]
        if {!$opening} { rect m6 [expr {$x - $half + 5.7}] [expr {$y - 2}] [expr {$x + $half - 5.7}] [expr {$y + 2}] }
    } else {
        rect m5 [expr {$x - 2}] [expr {$y - $half + 6.5}] [expr {$x + 2}] [expr {$y + $half - 6.5}]
        rect m6 [expr {$x - 2}] [expr {$y - $half + 5.7}] [expr {$x + 2}] [expr {$y + $half - 5.7}]
    }
    if {!$opening} { square via5 $x $y 0.62 }
}

# join the four top plates of each quadrant with one patch
foreach {x y} [list -$pitch -$pitch $pitch $pitch -$pitch $pitch $pitch -$pitch] {
    square m6 $x $y 8.54
}

# cross the centre, INN on TopMetal1 and INP on TopMetal2
rect m6 -6 -0.9 6 0.9
rect m6 -6 -3.77 -4.2 0.9
rect m6 4.2 -0.9 6 3.77
rect m7 -1 -6 1 6
rect m7 -6 4 1 6
rect m7 -1 -6 6 -4
square via6 -4.5 5 1.9
square via6 4.5 -5 1.9

# run the summing nodes down to the switches over Metal5 shields on VSS
foreach x [list -$pitch $pitch] {
    rect m5 [expr {$x - 1.25}] [row_y -1] [expr {$x + 1.25}] -$pitch
    rect m6 [expr {$x - 1}] [expr {$switch_y + 2}] [expr {$x + 1}] -$pitch
    stack $x [expr {$switch_y + 2.6}] 2 6
}

# collect the bottom plates on Metal4 buses under each row and Metal3 trunks
set top {}
for {set j 0} {$j < 4} {incr j} {
    set row [lindex $plan [expr {3 - $j}]]
    set slot [lindex $slots [expr {3 - $j}]]
    for {set i 0} {$i < 4} {incr i} {
        set net [lindex $row $i]
        set x [column_x $i]
        set y [expr {[row_y $j] + [dict get $slot $net]}]
        set trunk_x [dict get $trunk $net]
        rect m4 [expr {min($x, $trunk_x) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $trunk_x) + 0.25}] [expr {$y + 0.25}]
        square via4 $x $y 0.4
        square via3 $trunk_x $y 0.4
        dict set top $net $y
    }
}
set bottom [expr {$switch_y - 6}]
foreach {net trunk_x} $trunk {
    set foot [expr {$net in {OUTP OUTN} ? $switch_y - 0.25 : $bottom}]
    rect m3 [expr {$trunk_x - 0.25}] $foot [expr {$trunk_x + 0.25}] [expr {[dict get $top $net] + 0.25}]
    if {$net ni {OUTP OUTN}} { pin $net m3 $trunk_x [expr {$bottom + 0.5}] }
}
stack 45 [row_y -1] 3 5

# place the switches inside and their half-width dummies outside, mirrored
place $dummy M2 -22 [expr {$switch_y - 0.25}]
place $switch M1 -14 $switch_y
place $switch M3 14 $switch_y
place $dummy M4 22 [expr {$switch_y - 0.25}]

# join each summing node to both dummy terminals and the switch source
foreach side {-1 1} {
    set outer [expr {$side * 22.415}]
    set inner [expr {$side * 14.415}]
    rect m2 [expr {min($inner, $outer) - 0.1}] [expr {$switch_y + 1.2}] [expr {max($inner, $outer) + 0.1}] [expr {$switch_y + 1.5}]
    foreach x [list $outer [expr {$side * 21.585}] $inner] {
        rect m2 [expr {$x - 0.1}] $switch_y [expr {$x + 0.1}] [expr {$switch_y + 1.5}]
    }
    set exit_x [expr {$side * $pitch}]
    rect m2 [expr {$exit_x - 0.4}] [expr {$switch_y + 1.2}] [expr {$exit_x + 0.4}] [expr {$switch_y + 2.6}]
}

# take the switch drains up the output trunks and down to their pins
foreach {side net} {-1 OUTP 1 OUTN} {
    set drain_x [expr {$side * 13.585}]
    set trunk_x [dict get $trunk $net]
    rect m2 [expr {min($drain_x, $trunk_x) - 0.1}] [expr {$switch_y - 0.2}] [expr {max($drain_x, $trunk_x) + 0.4}] [expr {$switch_y + 0.3}]
    stack $trunk_x [expr {$switch_y + 0.05}] 2 4
    rect m4 [expr {$trunk_x - 0.25}] $bottom [expr {$trunk_x + 0.25}] [expr {$switch_y + 0.05}]
    pin $net m4 $trunk_x [expr {$bottom + 0.5}]
}

# bring the phase lines in from below, away from the summing nodes
foreach {x y} {-14 -2 14 -2 -22 -3.2 22 -3.2} {
    rect m2 [expr {$x - 0.115}] [expr {$switch_y + $y - 0.3}] [expr {$x + 0.115}] [expr {$switch_y - 0.6}]
    square via2 $x [expr {$switch_y + $y}] 0.4
}
rect m3 -14.4 [expr {$switch_y - 2.4}] 14.4 [expr {$switch_y - 1.6}]
rect m3 -22.4 [expr {$switch_y - 3.6}] 22.4 [expr {$switch_y - 2.8}]
rect m2 -3.4 $bottom -2.6 [expr {$switch_y - 1.6}]
square via2 -3 [expr {$switch_y - 2}] 0.4
rect m3 2.6 $bottom 3.4 [expr {$switch_y - 2.8}]
pin AZ m2 -3 [expr {$bottom + 0.5}]
pin AZ_B m3 3 [expr {$bottom + 0.5}]

# draw one guard ring round all four devices and tie it to the VSS trunk
box position 0 ${switch_y}um
sg13g2::guard_ring 50 3.0 [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
stack 25 [expr {$switch_y - 1.5}] 1 4
rect m4 24.6 [expr {$switch_y - 1.75}] 45.25 [expr {$switch_y - 1.25}]
square via3 45 [expr {$switch_y - 1.5}] 0.4

# label the summing nodes on their TopMetal1 exits
pin INN m6 -$pitch [expr {$switch_y + 4}]
pin INP m6 $pitch [expr {$switch_y + 4}]

# write the GDS
select top cell
puts "sampling_core: [box values] um"
gds write build/sampling_core.gds
quit -noprompt
