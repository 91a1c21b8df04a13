# vddl_detector layout

# R1 as equal segments in series, with shorted dummy segments at both ends
set segments 40
set segment_length 30
set dummies 1

# MOS devices: type, finger width, length, fingers, then drain, gate and source nets
set devices {
    M1  n 4   4    1 NBIAS   NBIAS   VSS
    M2  n 4   4    4 PBIAS   NBIAS   NRES
    M3  p 2   10   1 PBIAS   PBIAS   VDD
    M4  p 2   10   1 NBIAS   PBIAS   VDD
    M5  p 0.5 4    1 NBIAS   START   VDD
    M6  p 1   10   1 START   PBIAS   VDD
    M7  p 0.5 1    1 START_B START   VDD
    M8  n 0.5 1    1 START_B START   VSS
    M9  p 1   10   1 EMITTER PBIAS   VDD
    M10 p 4   10   1 STEP    PBIAS   VDD
    M11 p 0.5 20   1 VSS     EMITTER STEP
    M12 p 10  2    1 REF     REF     STEP
    M13 n 4   4    1 REF     NBIAS   VSS
    M14 p 2   10   1 TAIL    PBIAS   VDD
    M15 p 1   4    1 MIRROR  REF     TAIL
    M16 p 1.5 2    1 SENSE   VDDL    TAIL
    M17 n 1   10   1 MIRROR  MIRROR  VSS
    M18 n 1   10   1 SENSE   MIRROR  VSS
    M19 n 2   10   1 HYST    MIRROR  VSS
    M20 n 0.5 1    1 SENSE   HOLD_B  HYST
    M21 n 0.5 4    1 GOOD    SENSE   VSS
    M22 p 1   10   1 GOOD    PBIAS   VDD
    M23 n 0.5 1    1 GOOD    START_B VSS
    M24 p 0.5 2    1 HOLD    GOOD    VDD
    M25 n 0.5 2    1 HOLD    GOOD    VSS
    M26 p 2   0.4  1 HOLD_B  HOLD    VDD
    M27 n 1   0.45 1 HOLD_B  HOLD    VSS
}

# MOS rows above the resistor row, bottom up, as groups of a ring net and its devices.
# Each matched pair sits side by side in one orientation.
set rows {
    {{VSS M1 M2 M13 M21 M8 M23 M20 M25 M27}}
    {{VSS M17 M18 M19} {STEP M11 M12}}
    {{VDD M3 M4 M9 M10 M14}}
    {{VDD M6 M22 M5 M7 M24 M26} {TAIL M15 M16}}
}

# spacings
set device_gap 1.2
set group_gap 3.6
set ring_margin 1.0
set row_gap 2.6
set track_pitch 0.6
set trunk_pitch 0.8

source layout/helpers/draw.tcl

# Paint a via of the smallest size with its metals, the lower one along y and the upper
# along x. Metal1 needs 5 nm more round Via1 than the other metals.
proc via {k x y} {
    set grow [expr {$k == 1 ? 0.005 : 0}]
    rect m$k [expr {$x - 0.1 - $grow}] [expr {$y - 0.15 - $grow}] [expr {$x + 0.1 + $grow}] [expr {$y + 0.15 + $grow}]
    rect m[expr {$k + 1}] [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vwire {layer x y0 y1} { rect $layer [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}] }
proc hwire {layer y x0 x1} { rect $layer [expr {min($x0, $x1)}] [expr {$y - 0.1}] [expr {max($x0, $x1)}] [expr {$y + 0.1}] }

proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Record a terminal on Metal2 that a stub takes up or down to its net's track.
proc terminal {net x y side} {
    lappend ::terminals($::row,$side) [list $net $x $y]
}

proc ring {type x0 y0 x1 y1} {
    if {$type eq "lv"} {
        set rules {plus_diff_type psd plus_contact_type psc sub_type psub}
    } elseif {$type eq "p"} {
        set rules {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub diff_width 0.4}
    } else {
        set rules {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell guard_sub_type nwell diff_width 0.4}
        rect nwell [expr {$x0 - 0.82}] [expr {$y0 - 0.82}] [expr {$x1 + 0.82}] [expr {$y1 + 0.82}]
    }
    box position [expr {($x0 + $x1) / 2.0}]um [expr {($y0 + $y1) / 2.0}]um
    sg13g2::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] [dict merge $sg13g2::ruleset $rules]
}

# generate the PDK devices
cellname create vddl_detector
load vddl_detector
foreach {name type w l nf drain gate source} $devices {
    set key $type/$w/$l/$nf
    if {![info exists unit($key)]} {
        set unit($key) [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf $nf guard 0 conn_gates 1 viagate 0]
    }
    set device($name) [list $type $w $l $nf $drain $gate $source $unit($key)]
}
set resistor [magic::gencell_makecell sg13g2::rhigh w 0.5 l $segment_length nx [expr {$segments + 2 * $dummies}] bar 0 guard 0 vias 0]
set pnp [magic::gencell_makecell sg13g2::pnpMPA w 2 l 1 guard 0]
set cap_start [magic::gencell_makecell sg13g2::cap_cmim w 3 l 3]
set cap_good [magic::gencell_makecell sg13g2::cap_cmim w 2 l 2]
load vddl_detector

# Resistor row: R1 at the left, then Q1 and the two caps. Every terminal leaves upwards.
# R1's ring keeps its pSD 0.8 um clear of the resistor's, whose nSD copies its pSD.
set row 0
set pitch 0.98
set count [expr {$segments + 2 * $dummies}]
set head [expr {$segment_length / 2.0 + 0.28}]
set ring_y [expr {$segment_length / 2.0 + 1.41}]
set ring_half [expr {($count - 1) * $pitch / 2.0 + 1.23}]
set resistor_x [expr {$ring_half + 1.2}]
set y [expr {$ring_y + 1.0}]
place $resistor R1 $resistor_x $y
ring lv [expr {$resistor_x - $ring_half}] [expr {$y - $ring_y}] [expr {$resistor_x + $ring_half}] [expr {$y + $ring_y}]
set ring_x [expr {$resistor_x + $ring_half}]
for {set i 0} {$i < $count} {incr i} {
    set segment_x($i) [expr {$resistor_x + ($i - ($count - 1) / 2.0) * $pitch}]
}

# join the segments into a serpentine on Metal1, alternately below and above
for {set i $dummies} {$i < $dummies + $segments - 1} {incr i} {
    set side [expr {($i - $dummies) % 2 == 0 ? -1 : 1}]
    set j [expr {$i + 1}]
    rect m1 [expr {$segment_x($i) - 0.23}] [expr {$y + $side * $head - 0.145}] [expr {$segment_x($j) + 0.23}] [expr {$y + $side * $head + 0.145}]
}
foreach net {NRES VSS} k [list $dummies [expr {$dummies + $segments - 1}]] {
    via 1 $segment_x($k) [expr {$y + $head}]
    terminal $net $segment_x($k) [expr {$y + $head}] up
}

# tie both ends of each dummy to the resistor's ring
for {set i 0} {$i < $dummies} {incr i} {
    foreach k [list $i [expr {$count - 1 - $i}]] edge [list [expr {2 * $resistor_x - $ring_x}] $ring_x] {
        foreach side {-1 1} {
            rect m1 [expr {min($segment_x($k), $edge) - 0.23}] [expr {$y + $side * $head - 0.145}] [expr {max($segment_x($k), $edge) + 0.23}] [expr {$y + $side * $head + 0.145}]
        }
    }
}
via 1 [expr {$ring_x - 0.5}] [expr {$y + $ring_y}]
terminal VSS [expr {$ring_x - 0.5}] [expr {$y + $ring_y}] up

# place Q1 in its own collector ring, base and collector both on VSS
set pnp_x [expr {$ring_x + 5.5}]
place $pnp Q1 $pnp_x $y
via 1 $pnp_x $y
terminal EMITTER $pnp_x $y up
ring lv [expr {$pnp_x - 2.7}] [expr {$y - 2.2}] [expr {$pnp_x + 2.7}] [expr {$y + 2.2}]
rect m1 [expr {$pnp_x - 2.78}] [expr {$y - 0.2}] [expr {$pnp_x - 1.29}] [expr {$y + 0.2}]
via 1 [expr {$pnp_x - 2.0}] [expr {$y + 2.2}]
terminal VSS [expr {$pnp_x - 2.0}] [expr {$y + 2.2}] up

# place the caps, top plates on START and GOOD and bottom plates on VSS
set cap_x [expr {$pnp_x + 7.0}]
foreach {name cap net side} [list C1 $cap_start START 3.0 C2 $cap_good GOOD 2.0] {
    set half [expr {$side / 2.0 + 0.6}]
    place $cap $name $cap_x $y
    rect m5 [expr {$cap_x - $half - 1.7}] [expr {$y - 0.5}] [expr {$cap_x - $half}] [expr {$y + 0.5}]
    stack [expr {$cap_x - $half - 1.0}] $y 2 5
    terminal VSS [expr {$cap_x - $half - 1.0}] $y up
    set strap [expr {max($side - 0.4, 2.0) / 2.0}]
    rect m6 $cap_x [expr {$y - $strap}] [expr {$cap_x + $half + 2.2}] [expr {$y + $strap}]
    stack [expr {$cap_x + $half + 1.2}] $y 2 6
    terminal $net [expr {$cap_x + $half + 1.2}] $y up
    set right [expr {$cap_x + $half + 2.2}]
    set cap_x [expr {$right + 5.8}]
}
set row_top($row) [expr {$y + $ring_y + 0.5}]

# MOS rows: pack each group into its ring, then place it above the channel it needs
foreach groups $rows {
    incr row

    # pack the groups along x and list the terminals relative to the row centre
    set half_height 0
    set marks {}
    set rings {}
    set x 1.2
    foreach group $groups {
        set net [lindex $group 0]
        set ring_left $x
        set x [expr {$x + 0.2 + $ring_margin}]
        foreach name [lrange $group 1 end] {
            lassign $device($name) type w l nf drain gate source
            set half_height [expr {max($half_height, $w / 2.0 + 1.2)}]
            set finger [expr {$l + 0.38}]
            set half [expr {$nf * $finger / 2.0 + 0.15}]
            set x [expr {$x + $half}]
            set device_x($name) $x

            # Drain and source strips of short devices both leave downwards, clear of
            # the gate's via.
            lappend marks [list $gate [expr {$x + (0.5 - $nf / 2.0) * $finger}] [expr {$w / 2.0 + 0.45}] up]
            set drain_side [expr {$l < 1 ? "down" : "up"}]
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$x + ($k - $nf / 2.0) * $finger}]
                if {$k % 2 == 0} {
                    lappend marks [list $drain $sx [expr {($drain_side eq "up" ? 1 : -1) * ($w / 2.0 - 0.03)}] $drain_side]
                } else {
                    lappend marks [list $source $sx [expr {-$w / 2.0 + 0.03}] down]
                }
            }
            set x [expr {$x + $half + $device_gap}]
        }
        set ring_right [expr {$x - $device_gap + $ring_margin + 0.2}]
        lappend rings [list [expr {$type eq "n" ? "p" : "n"}] $net $ring_left $ring_right]
        set right [expr {max($right, $ring_right)}]
        set x [expr {$ring_right + $group_gap}]
    }

    # leave room below for the tracks of both channels
    set previous [expr {$row - 1}]
    set below [llength [lsort -unique [lmap t $terminals($previous,up) {lindex $t 0}]]]
    set here [llength [lsort -unique [lmap t [lsearch -all -inline -index 3 $marks down] {lindex $t 0}]]]
    set y [expr {$row_top($previous) + ($below + $here + 1) * $track_pitch + $row_gap + $half_height}]

    # place the devices with a Metal1 tab and via on each gate
    foreach group $groups {
        foreach name [lrange $group 1 end] {
            lassign $device($name) type w l nf drain gate source cell
            place $cell $name $device_x($name) $y
            set gx [expr {$device_x($name) + (0.5 - $nf / 2.0) * ($l + 0.38)}]
            set gy [expr {$y + $w / 2.0 + 0.45}]
            rect m1 [expr {$gx - 0.105}] [expr {$y + $w / 2.0 + 0.14}] [expr {$gx + 0.105}] $gy
            via 1 $gx $gy
        }
    }
    foreach mark $marks {
        lassign $mark net tx dy side
        terminal $net $tx [expr {$y + $dy}] $side
    }

    # ring each group and tie the ring to its net
    foreach entry $rings {
        lassign $entry type net ring_left ring_right
        ring $type $ring_left [expr {$y - $half_height}] $ring_right [expr {$y + $half_height}]
        via 1 [expr {$ring_left + 0.5}] [expr {$y + $half_height}]
        terminal $net [expr {$ring_left + 0.5}] [expr {$y + $half_height}] up
    }
    set row_top($row) [expr {$y + $half_height + 0.82}]
    set row_bottom($row) [expr {$y - $half_height - 0.82}]
}

# Route each channel: one Metal3 track a net, Metal2 stubs from its terminals, and a
# Metal4 trunk at the right edge for every net that has tracks in more than one channel.
set last $row
for {set row 0} {$row <= $last} {incr row} {
    foreach side {up down} {
        if {![info exists terminals($row,$side)]} continue
        set nets [lsort -unique [lmap t $terminals($row,$side) {lindex $t 0}]]
        set k 0
        foreach net $nets {
            incr k
            set edge [expr {$side eq "up" ? $row_top($row) : $row_bottom($row)}]
            set track_y [expr {$edge + ($side eq "up" ? 1 : -1) * ($k * $track_pitch + 0.2)}]
            lappend tracks($net) $track_y
            set xs {}
            foreach t $terminals($row,$side) {
                lassign $t name tx ty
                if {$name ne $net} continue
                vwire m2 $tx $ty $track_y
                via 2 $tx $track_y
                lappend xs $tx
            }
            set span($net,$track_y) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
}

# join the tracks of each net on its trunk
set trunk_x [expr {$right + 1.5}]
foreach net [lsort [array names tracks]] {
    set ys $tracks($net)
    if {[llength $ys] > 1} {
        set x $trunk_x
        set trunk_x [expr {$trunk_x + $trunk_pitch}]
        rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        foreach track_y $ys {
            lassign $span($net,$track_y) x0 x1
            hwire m3 $track_y [expr {$x0 - 0.15}] $x
            via 3 $x $track_y
        }
        set label($net) [list m4 $x [tcl::mathfunc::max {*}$ys]]
    } else {
        set track_y [lindex $ys 0]
        lassign $span($net,$track_y) x0 x1
        hwire m3 $track_y [expr {$x0 - 0.5}] [expr {$x1 + 0.5}]
        set label($net) [list m3 $x0 $track_y]
    }
}

# label the ports
foreach net {VDDL HOLD HOLD_B VDD VSS} {
    lassign $label($net) layer x y
    pin $net $layer $x $y
}

# write the GDS
select top cell
puts "vddl_detector: [box values] um"
gds write build/vddl_detector.gds

# add the rhigh implant layers that Magic leaves out
puts [exec klayout -zz -rd gds=build/vddl_detector.gds -r layout/rhigh_layers.py]
quit -noprompt
