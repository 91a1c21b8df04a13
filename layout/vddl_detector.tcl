# vddl_detector layout

# R1 as equal segments in series, with shorted dummy segments at both ends
set segments 40
set segment_length 30
set dummies 1

# MOS devices: type, finger width, length, fingers, then the nets of the left strip, the
# gate and the right strip
set devices {
    M1  n 4   4    1 NBIAS   NBIAS   VSS
    M2  n 4   4    4 PBIAS   NBIAS   NRES
    M3  p 2   10   1 PBIAS   PBIAS   VDD
    M4  p 2   10   1 NBIAS   PBIAS   VDD
    M5  p 0.5 4    1 NBIAS   START   VDD
    M6  p 1   10   1 START   PBIAS   VDD
    M7  p 2   1    1 START_B START   VDD
    M8  n 0.5 1    1 START_B START   VSS
    M9  p 1   10   1 EMITTER PBIAS   VDD
    M10 p 4   10   1 STEP    PBIAS   VDD
    M11 p 0.5 20   1 VSS     EMITTER STEP
    M12 p 10  2    1 REF     REF     STEP
    M13 n 4   4    1 REF     NBIAS   VSS
    M14 p 4   10   1 TAIL    PBIAS   VDD
    M15 p 1   4    1 MIRROR  REF     TAIL
    M16 p 1.5 2    1 SENSE   VDDL    TAIL
    M17 n 1   10   1 MIRROR  MIRROR  VSS
    M18 n 1   10   1 SENSE   MIRROR  VSS
    M19 n 2   10   1 HYST    MIRROR  VSS
    M20 n 0.5 1    1 SENSE   HOLD_B  HYST
    M21 n 0.5 4    1 GOOD    SENSE   VSS
    M22 p 2   10   1 VDD     PBIAS   GOOD
    M23 n 0.5 1    1 GOOD    START_B VSS
    M24 p 1   1    1 HOLD    GOOD    VDD
    M25 n 0.5 2    1 HOLD    GOOD    VSS
    M26 p 2   0.4  1 HOLD_B  HOLD    VDD
    M27 n 1   0.45 1 HOLD_B  HOLD    VSS
}

# Rows above the resistor row, bottom up, each with its left edge. Each row faces the
# channel above or below it,
# where its terminals meet those of the row on the other side, and only the nets in
# back_nets leave by its back. The bias and reference form the lower pair of rows, the
# comparator and output stage the upper pair. Matched devices sit side by side in one
# orientation.
set rows {
    {up   1.2 {ring VSS M13} {ring STEP M12 M11} {pnp Q1} {ring VSS M1 M2 M8} {cap C1}}
    {down 1.2 {ring VDD M10 M9 M3 M4 M5 M6 M7}}
    {up   1.2 {ring VSS M17 M18 M19 M20 M21 M23 M25 M27}}
    {down 1.2 {ring TAIL M15 M16} {ring VDD M14 M22 M24 M26} {cap C2}}
}
set back_nets {VDD VSS NRES}
set caps {C1 {5 START} C2 {2 GOOD}}

# Metal4 trunks, outwards from each edge. REF is kept short at the left edge, where its
# devices sit in both pairs of rows.
set left_trunks {REF}
set right_trunks {VSS VDD START_B PBIAS}

# spacings
set device_gap 1.2
set group_gap 3.6
set ring_margin 1.0
set row_gap 1.6
set track_pitch 0.6
set trunk_pitch 0.8

source layout/helpers/draw.tcl

proc vwire {layer x y0 y1} { rect $layer [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}] }
proc hwire {layer y x0 x1} { rect $layer [expr {min($x0, $x1)}] [expr {$y - 0.1}] [expr {max($x0, $x1)}] [expr {$y + 0.1}] }

proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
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

# Record a terminal on Metal2 at (x, y) whose stub reaches the channel below (0) or
# above (1) the row, y being relative to the row's centre in rows above the first.
proc terminal {row net x y above} {
    lappend ::marks($row) [list $net $x $y $above]
}

# Record a terminal of a net by its side: the back for back_nets, else the facing side.
proc facing {row net x y_up y_down} {
    set up [expr {$::facing($row) eq "up"}]
    if {$net in $::back_nets} { set up [expr {!$up}] }
    terminal $row $net $x [expr {$up ? $y_up : $y_down}] $up
}

# generate the PDK devices
cellname create vddl_detector
load vddl_detector
foreach {name type w l nf left gate right} $devices {
    set key $type/$w/$l/$nf
    if {![info exists unit($key)]} {
        set unit($key) [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf $nf guard 0 conn_gates 1 viagate 0]
    }
    set device($name) [list $type $w $l $nf $left $gate $right $unit($key)]
}
set resistor [magic::gencell_makecell sg13g2::rhigh w 0.5 l $segment_length nx [expr {$segments + 2 * $dummies}] bar 0 guard 0 vias 0]
set pnp [magic::gencell_makecell sg13g2::pnpMPA w 2 l 1 guard 0]
foreach {name entry} $caps {
    set cap($name) [magic::gencell_makecell sg13g2::cap_cmim w [lindex $entry 0] l [lindex $entry 0]]
}
load vddl_detector

# Resistor row: R1 with its terminals upwards. Its ring keeps its pSD 0.8 um clear of the
# resistor's, whose nSD copies its pSD.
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
    terminal 0 $net $segment_x($k) [expr {$y + $head}] 1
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
terminal 0 VSS [expr {$ring_x - 0.5}] [expr {$y + $ring_y}] 1
set row_y(0) $y
set row_top(0) [expr {$y + $ring_y + 0.5}]
set right [expr {$ring_x + 0.2}]

# Pack the groups of each row along x, and record every terminal relative to the row's
# centre. A gate is taken out on its facing side from a Metal1 tab over its first
# finger; a short device's tab turns towards its back-side strip, clear of the other.
set row 0
foreach entry $rows {
    incr row
    set facing($row) [lindex $entry 0]
    set sign [expr {$facing($row) eq "up" ? 1 : -1}]
    set half_height($row) 0
    set x [lindex $entry 1]
    foreach group [lrange $entry 2 end] {
        set kind [lindex $group 0]
        if {$kind eq "cap"} {
            set name [lindex $group 1]
            lassign [dict get $caps $name] side net
            set half [expr {$side / 2.0 + 0.6}]
            set x [expr {$x + $half + 1.7}]
            lappend items($row) [list cap $name $x]
            facing $row $net $x [expr {$half + 1.2}] [expr {-$half - 1.2}]
            facing $row VSS [expr {$x - $half - 1.0}] [expr {$half + 1.0}] [expr {-$half - 1.0}]
            set x [expr {$x + $half + $group_gap}]
            continue
        }
        if {$kind eq "pnp"} {
            set x [expr {$x + 2.7}]
            lappend items($row) [list pnp [lindex $group 1] $x]
            facing $row EMITTER $x 0 0
            facing $row VSS [expr {$x - 2.0}] 2.2 -2.2
            set half_height($row) [expr {max($half_height($row), 2.2)}]
            set x [expr {$x + 2.7 + $group_gap}]
            continue
        }
        set net [lindex $group 1]
        set ring_left $x
        set x [expr {$x + 0.2 + $ring_margin}]
        foreach name [lrange $group 2 end] {
            lassign $device($name) type w l nf left gate right_net
            set half_height($row) [expr {max($half_height($row), $w / 2.0 + 1.2)}]
            set finger [expr {$l + 0.38}]
            set half [expr {$nf * $finger / 2.0 + 0.15}]
            set x [expr {$x + $half}]
            set device_x($name) $x
            set gx [expr {$x + (0.5 - $nf / 2.0) * $finger + ($l < 1 ? 0.7 : 0)}]
            set gy [expr {$w / 2.0 + 0.45}]
            terminal $row $gate $gx [expr {$sign * $gy}] [expr {$sign > 0}]
            for {set k 0} {$k <= $nf} {incr k} {
                set strip [expr {$w / 2.0 - 0.03}]
                facing $row [expr {$k % 2 == 0 ? $left : $right_net}] [expr {$x + ($k - $nf / 2.0) * $finger}] $strip -$strip
            }
            set x [expr {$x + $half + $device_gap}]
        }
        set ring_right [expr {$x - $device_gap + $ring_margin + 0.2}]
        lappend items($row) [list ring [expr {$type eq "n" ? "p" : "n"}] $net $ring_left $ring_right]
        set x [expr {$ring_right + $group_gap}]
    }
    set right [expr {max($right, $x - $group_gap)}]
    foreach item $items($row) {
        if {[lindex $item 0] eq "ring"} {
            set tie [expr {[lindex $item 3] + 0.5}]
            facing $row [lindex $item 2] $tie $half_height($row) -$half_height($row)
        }
    }
}
set last $row

# Pack the tracks of each channel from the left edge, nets side by side where they do not
# overlap. A stub from below must end under any stub from above at its place, and a VSS
# shield runs between two tracks where nets that are not quiet overlap.
set quiet {VSS VDD NRES NBIAS PBIAS START_B VDDL}
for {set c 0} {$c <= $last} {incr c} {
    set from_below [expr {[info exists marks($c)] ? [lsearch -all -inline -index 3 $marks($c) 1] : {}}]
    set from_above [expr {$c < $last ? [lsearch -all -inline -index 3 $marks([expr {$c + 1}]) 0] : {}}]
    array unset reach
    foreach t [concat $from_below $from_above] {
        lassign $t net x
        lappend xs_of($c,$net) $x
    }
    set nets [lsort -unique [lmap t [concat $from_below $from_above] {lindex $t 0}]]
    foreach net $nets {
        set x0 [expr {[tcl::mathfunc::min {*}$xs_of($c,$net)] - 0.5}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs_of($c,$net)] + 0.5}]
        if {$net in $left_trunks} { set x0 -1e9 }
        if {$net in $right_trunks} { set x1 1e9 }
        set reach($net) [list $x0 $x1]
    }
    set below {}
    foreach low $from_below {
        foreach high $from_above {
            if {[lindex $low 0] ne [lindex $high 0] && abs([lindex $low 1] - [lindex $high 1]) < 0.6} {
                lappend below [list [lindex $low 0] [lindex $high 0]]
            }
        }
    }
    set placed {}
    set order {}
    set nets [lsort -command [list apply {{c a b} {
        expr {[tcl::mathfunc::min {*}$::xs_of($c,$a)] < [tcl::mathfunc::min {*}$::xs_of($c,$b)] ? -1 : 1}
    }} $c] $nets]
    while {[llength $nets]} {
        set track {}
        foreach net $nets {
            set ready 1
            foreach pair $below {
                if {[lindex $pair 1] eq $net && [lindex $pair 0] ni $placed} { set ready 0 }
            }
            lassign $reach($net) x0 x1
            foreach other $track {
                lassign $reach($other) y0 y1
                if {$x0 < $y1 + 0.3 && $y0 < $x1 + 0.3} { set ready 0 }
            }
            if {$ready} { lappend track $net }
        }
        if {![llength $track]} { error "channel $c: stubs cross in a loop among [lsort -unique $below]" }

        # shield the overlap with the track below
        set shield 1e9
        foreach net $track {
            foreach other [expr {[llength $order] ? [lindex $order end] : {}}] {
                if {$net in $quiet || $other in $quiet} continue
                lassign $reach($net) x0 x1
                lassign $reach($other) y0 y1
                if {$x0 < $y1 && $y0 < $x1} { set shield [expr {min($shield, max($x0, $y0, 0))}] }
            }
        }
        if {$shield < 1e9} { lappend order [list SHIELD $shield] }
        lappend order $track
        lappend placed {*}$track
        set nets [lmap net $nets {expr {$net in $track ? [continue] : $net}}]
    }
    set channel_order($c) $order
    set channel_terminals($c) [list $from_below $from_above]
}

# place the rows above their channels, bottom up
for {set row 1} {$row <= $last} {incr row} {
    set c [expr {$row - 1}]
    set y [expr {$row_top($c) + 0.8 + [llength $channel_order($c)] * $track_pitch + $row_gap + $half_height($row) + 0.82}]
    set row_y($row) $y
    set row_top($row) [expr {$y + $half_height($row) + 0.82}]
    set sign [expr {$facing($row) eq "up" ? 1 : -1}]
    foreach item $items($row) {
        switch [lindex $item 0] {
            cap {
                lassign $item kind name x
                lassign [dict get $caps $name] side net
                set half [expr {$side / 2.0 + 0.6}]
                set strap [expr {max($side - 0.4, 2.0) / 2.0}]
                place $cap($name) $name $x $y
                rect m6 [expr {$x - $strap}] $y [expr {$x + $strap}] [expr {$y + $sign * ($half + 2.2)}]
                stack $x [expr {$y + $sign * ($half + 1.2)}] 2 6
                rect m5 [expr {$x - $half - 1.7}] [expr {$y - 0.5}] [expr {$x - $half}] [expr {$y + 0.5}]
                stack [expr {$x - $half - 1.0}] $y 2 5
                vwire m2 [expr {$x - $half - 1.0}] $y [expr {$y - $sign * ($half + 1.0)}]
            }
            pnp {
                lassign $item kind name x
                place $pnp $name $x $y
                via 1 $x $y
                ring lv [expr {$x - 2.7}] [expr {$y - 2.2}] [expr {$x + 2.7}] [expr {$y + 2.2}]
                rect m1 [expr {$x - 2.78}] [expr {$y - 0.2}] [expr {$x - 1.29}] [expr {$y + 0.2}]
                via 1 [expr {$x - 2.0}] [expr {$y - $sign * 2.2}]
            }
            ring {
                lassign $item kind type net x0 x1
                ring $type $x0 [expr {$y - $half_height($row)}] $x1 [expr {$y + $half_height($row)}]
                set back [expr {$net in $back_nets ? -$sign : $sign}]
                via 1 [expr {$x0 + 0.5}] [expr {$y + $back * $half_height($row)}]
            }
        }
    }
    foreach group [lrange [lindex $rows [expr {$row - 1}]] 2 end] {
        if {[lindex $group 0] ne "ring"} continue
        foreach name [lrange $group 2 end] {
            lassign $device($name) type w l nf left gate right_net cell
            set x $device_x($name)
            place $cell $name $x $y
            set gx [expr {$x + (0.5 - $nf / 2.0) * ($l + 0.38)}]
            set tab [expr {$l < 1 ? 0.7 : 0}]
            set gy [expr {$y + $sign * ($w / 2.0 + 0.45)}]
            rect m1 [expr {$gx - 0.105}] [expr {$y + $sign * ($w / 2.0 + 0.14)}] [expr {$gx + $tab + 0.105}] [expr {$gy + $sign * 0.105}]
            via 1 [expr {$gx + $tab}] $gy
        }
    }
}

# Route each channel: Metal3 tracks and Metal2 stubs from the terminals.
for {set c 0} {$c <= $last} {incr c} {
    set base [expr {$row_top($c) + 0.8}]
    lassign $channel_terminals($c) from_below from_above
    set k 0
    foreach track $channel_order($c) {
        set track_y [expr {$base + $k * $track_pitch}]
        incr k
        if {[lindex $track 0] eq "SHIELD"} {
            lappend tracks(VSS) $track_y
            set span(VSS,$track_y) [list [lindex $track 1] [lindex $track 1]]
            continue
        }
        foreach net $track {
            lappend tracks($net) $track_y
            foreach t $from_below {
                lassign $t name x dy
                if {$name ne $net} continue
                set y [expr {$c == 0 ? $dy : $row_y($c) + $dy}]
                vwire m2 $x $y $track_y
                via 2 $x $track_y
            }
            foreach t $from_above {
                lassign $t name x dy
                if {$name ne $net} continue
                vwire m2 $x [expr {$row_y([expr {$c + 1}]) + $dy}] $track_y
                via 2 $x $track_y
            }
            set span($net,$track_y) [list [tcl::mathfunc::min {*}$xs_of($c,$net)] [tcl::mathfunc::max {*}$xs_of($c,$net)]]
        }
    }
}

# join the tracks of each net on its trunk
set trunks [concat $left_trunks $right_trunks]
foreach net [lsort [array names tracks]] {
    if {[llength $tracks($net)] > 1 && $net ni $trunks} { error "$net needs a trunk" }
}
foreach side {-1 1} nets [list $left_trunks $right_trunks] {
    set x [expr {$side < 0 ? -0.6 : $right + 1.5}]
    foreach net $nets {
        set ys $tracks($net)
        rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        foreach track_y $ys {
            lassign $span($net,$track_y) x0 x1
            hwire m3 $track_y [expr {$side < 0 ? $x : $x0 - 0.15}] [expr {$side < 0 ? $x1 + 0.15 : $x}]
            via 3 $x $track_y
        }
        set label($net) [list m4 $x [tcl::mathfunc::max {*}$ys]]
        set x [expr {$x + $side * $trunk_pitch}]
    }
}
foreach net [array names tracks] {
    if {$net in $trunks} continue
    set track_y [lindex $tracks($net) 0]
    lassign $span($net,$track_y) x0 x1
    hwire m3 $track_y [expr {$x0 - 0.5}] [expr {$x1 + 0.5}]
    set label($net) [list m3 $x0 $track_y]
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
