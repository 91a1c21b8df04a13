# amplifier layout

# input pair, one row of units each, top row first (A on INP and FOLDN, B on INN and
# FOLDP, d a dummy on TAIL)
set pair_pitch 11.0
set pair_row_pitch 12.5
set pair_plan {
    {d A B B A d}
    {d B A A B d}
}

# sinks, top row first (A on VBN and FOLDN, B on VBN and FOLDP, a on CMG and FOLDN,
# b on CMG and FOLDP, d a dummy on VSS); each row also gets a one-finger dummy at both ends.
# Three CMG units a side cannot sit on an exact centroid, so a and b are mirrored about
# the centre line and sit 0.17 of a pitch apart in x.
set sink_pitch 12.8
set sink_row_pitch 8.5
set sink_plan {
    {A B A B A B}
    {d A a b B d}
    {B b a b a A}
    {B A B A B A}
}

# tail, folded into rows of equal fingers
set tail_rows 2
set tail_fingers 18

# CMFB sizes (caps in um of MIM side, switch widths in um)
set sense_cap 11.5
set refresh_cap 8.13
set switch_length 0.45
set switch_pitch 3.0

# CMFB switches: name, left and right terminal, gate, width, slot (x = slot * pitch)
set switches {
    {M29 VCMB CMC CLAMP 0.6 -0.5}
    {M30 CMC CMC CLAMP_B 0.3 0.5}
    {M25 CTLN CMC CMR1 0.6 -1.5}
    {M26 CMC CMC CMR1_B 0.4 -2.5}
    {M19 VCMB CTLN CMR2 0.6 -3.5}
    {M20 CTLN CTLN CMR2_B 0.3 -4.5}
    {M18 VCM REFN CMR2 0.6 -5.5}
    {M32 REFN REFN CMR2_B 0.3 -6.5}
    {M24 OUTN REFN CMR1 0.6 -7.5}
    {M28 VCM OUTN CLAMP 2.0 -8.5}
    {M22 CMC CTLP CMR1 0.6 1.5}
    {M23 CMC CMC CMR1_B 0.4 2.5}
    {M16 CTLP VCMB CMR2 0.6 3.5}
    {M17 CTLP CTLP CMR2_B 0.3 4.5}
    {M15 REFP VCM CMR2 0.6 5.5}
    {M31 REFP REFP CMR2_B 0.3 6.5}
    {M21 REFP OUTP CMR1 0.6 7.5}
    {M27 OUTP VCM CLAMP 2.0 8.5}
}

# heights of the blocks, bottom up
set phase_y {CMR1 0.8 CMR1_B 1.8 CMR2 2.8 CMR2_B 3.8 CLAMP 4.8 CLAMP_B 5.8}
set shield_y 7.0
set switch_y 10.5
set bus_y {CTL 14.0 VCMB 15.0 CMC 16.0 VCM 17.0 REF 18.0 OUT 19.0}
set cap_y 27.5
set out_y 43.0
set sink_y [expr {$out_y + 15.0}]
set pair_y [expr {$sink_y + 3 * $sink_row_pitch + 28.0}]
set cascode_y [expr {$pair_y + 18.0}]
set tail_y [expr {$cascode_y + 7.5}]

# left-edge tracks (mirrored on the right)
set vbp_x 51.5
set vbpc_x 50.5
set vdd_x 49.0
set vss_x 47.0
set vbn_x 46.0

source layout/helpers/draw.tcl

proc hwire {layer y x0 x1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# Metal4 trunk with a Via3 at every line it joins
proc trunk {x y0 y1 joins {layer m4}} {
    vwire $layer $x $y0 $y1
    set via [expr {$layer eq "m4" ? "via3" : "via4"}]
    foreach y $joins { square $via $x $y 0.26 }
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# device records: cell, centre, fingers, length, finger width
proc mos {name cell x y nf l w} {
    place $cell $name $x $y
    set ::device($name) [list $x $y $nf $l $w]
}

proc strip {name k} {
    lassign $::device($name) x y nf l w
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc bar {name side} {
    lassign $::device($name) x y nf l w
    expr {$y + $side * ($w / 2.0 + 0.22)}
}

# Via2 on every drain (even) or source (odd) strip, dy above the device centre
proc tap {name kind dy} {
    lassign $::device($name) x y nf l w
    set yy [expr {$y + $dy}]
    for {set k [expr {$kind eq "D" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        set sx [strip $name $k]
        rect m2 [expr {$sx - 0.15}] [expr {$yy - 0.25}] [expr {$sx + 0.15}] [expr {$yy + 0.25}]
        square via2 $sx $yy 0.2
    }
}

# Via1 and Via2 on the top (1) or bottom (-1) gate bar; returns the height of the line
# over it. The generator's own Metal2 bar sits 0.15 um from the strips (M2.b), so the
# bars are drawn without it and each patch here grows away from the device.
proc gate {name side} {
    lassign $::device($name) x y nf l w
    set b [bar $name $side]
    set line [expr {$b + $side * 0.2}]
    if {$nf == 1} {
        set xs [list $x]
    } else {
        set xs {}
        for {set k 1} {$k < $nf} {incr k} { lappend xs [strip $name $k] }
    }
    foreach sx $xs {
        rect m1 [expr {$sx - 0.15}] [expr {$b - $side * 0.08}] [expr {$sx + 0.15}] [expr {$b + $side * 0.5}]
        rect m2 [expr {$sx - 0.15}] $b [expr {$sx + 0.15}] [expr {$b + $side * 0.5}]
        square via1 $sx $line 0.2
        square via2 $sx $line 0.2
    }
    return $line
}

# join a dummy's top gate bar to all of its strips on Metal1
proc short_dummy {name} {
    set b [bar $name 1]
    rect m1 [expr {[strip $name 0] - 0.1}] [expr {$b - 0.6}] [expr {[strip $name [lindex $::device($name) 2]] + 0.1}] [expr {$b + 0.1}]
}

proc left {name} { expr {[strip $name 0] - 0.2} }
proc right {name} { expr {[strip $name [lindex $::device($name) 2]] + 0.2} }

# generate the PDK devices
cellname create amplifier
load amplifier
set pair_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 9.375 l 0.8 nf 8 guard 0 conn_gates 1 viagate 0 viasrc 40 viadrn 40]
set sink_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6.4 l 2 nf 5 guard 0 conn_gates 1 viagate 0 viasrc 40 viadrn 40]
set sink_end [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6.4 l 2 nf 1 guard 0 viagate 0 viasrc 40 viadrn 40]
set tail_fold [expr {$tail_fingers / $tail_rows}]
set tail_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 5 nf $tail_fold guard 0 conn_gates 1 viagate 0]
set cascode_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 8 l 1 nf 18 guard 0 conn_gates 1 viagate 0]
set top_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 5 nf 2 guard 0 conn_gates 1 viagate 0]
set pcascode_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 8 l 1 nf 2 guard 0 conn_gates 1 viagate 0]
set ncascode_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 1 nf 16 guard 0 conn_gates 1 viagate 0]
set sense_unit [magic::gencell_makecell sg13g2::cap_cmim w $sense_cap l $sense_cap]
set refresh_unit [magic::gencell_makecell sg13g2::cap_cmim w $refresh_cap l $refresh_cap]
set switch_cells {}
foreach entry $switches {
    set w [lindex $entry 4]
    if {![dict exists $switch_cells $w]} {
        dict set switch_cells $w [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $switch_length nf 1 guard 0 topc 0 botc 1 gate_to_polycont 0.32]
    }
}

# The one-sided switch cells sit 0.145 um above their diffusion centre, with the gate pad
# under it at the moved poly contact.
foreach w [dict keys $switch_cells] {
    dict set switch_terminal $w 0.145
    dict set switch_gate $w [expr {0.145 - $w / 2.0 - 0.32}]
}
load amplifier

# place the switches in one row, gates down towards the phase lines
foreach entry $switches {
    lassign $entry name net_left net_right phase w slot
    set x [expr {$slot * $switch_pitch}]
    mos $name [dict get $switch_cells $w] $x $switch_y 1 $switch_length $w
}

# run the phase lines under the switches, with a VSS shield between them and the row
set span [expr {8.5 * $switch_pitch + 1.0}]
foreach {net y} $phase_y {
    hwire m3 $y -$span $span
    pin $net m3 -$span $y
}
hwire m3 $shield_y -$vss_x $span 0.6
stack -$vss_x $shield_y 3 5

# drop each gate to its phase line on Metal2
foreach entry $switches {
    lassign $entry name net_left net_right phase w slot
    set x [expr {$slot * $switch_pitch}]
    set pad [expr {$switch_y + [dict get $switch_gate $w]}]
    set y [dict get $phase_y $phase]
    vwire m2 $x $pad $y 0.23
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.2
}

# ring the switch row with a guard ring tied to the shield's VSS
set widest [tcl::mathfunc::max {*}[lmap entry $switches {lindex $entry 4}]]
set ring_left [expr {-$span - 1.0}]
set ring_bottom [expr {$switch_y - ($widest + 3.0) / 2.0}]
ring p 0 $switch_y [expr {-2 * $ring_left}] [expr {$widest + 3.0}]
stack $ring_left $ring_bottom 1 3
vwire m3 $ring_left $ring_bottom $shield_y

# take every terminal up to its bus on Metal2
proc bus {net x} {
    foreach {group nets} {CTL {CTLN CTLP} REF {REFN REFP} OUT {OUTN OUTP}} {
        if {$net in $nets} { return [dict get $::bus_y $group] }
    }
    dict get $::bus_y $net
}
foreach entry $switches {
    lassign $entry name net_left net_right phase w slot
    foreach net [list $net_left $net_right] k {0 1} {
        set x [strip $name $k]
        set y [bus $net $x]
        set pad [expr {$switch_y + [dict get $switch_terminal $w]}]
        rect m1 [expr {$x - 0.15}] [expr {$pad - 0.1}] [expr {$x + 0.15}] [expr {$pad + 0.35}]
        vwire m2 $x [expr {$pad + 0.05}] $y 0.2
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        square via2 $x $y 0.2
    }
}

# Run the buses over the switch row, the driven and sensed nets mirrored about the centre.
# CMC, CTLP and CTLN float while the row is held, so each of their buses has a static
# bus (VCMB or VCM) beside it, and CMC reaches only its own switches. A CTL bus beside
# the CMC bus once put 2.6 fF between them and added 2.4 mV to the held common mode at fast.
set cmc_reach 0.0
foreach entry $switches {
    lassign $entry name net_left net_right
    if {"CMC" in [list $net_left $net_right]} {
        set cmc_reach [expr {max($cmc_reach, abs([lindex $entry 5]) * $switch_pitch + 0.5)}]
    }
}
set cap_x [expr {$sense_cap / 2.0 + 3.0}]
set out_x 25.0
set refresh_x [expr {$out_x + 3.0 + $refresh_cap / 2.0 + 0.6}]
hwire m3 [dict get $bus_y VCM] -$span $span
hwire m3 [dict get $bus_y VCMB] -$span $span
hwire m3 [dict get $bus_y CMC] -$cmc_reach $cmc_reach
foreach side {-1 1} {
    hwire m3 [dict get $bus_y CTL] [expr {$side * 1.5 * $switch_pitch}] [expr {$side * ($refresh_x + 2.0)}]
    hwire m3 [dict get $bus_y REF] [expr {$side * 5.0 * $switch_pitch}] [expr {$side * ($refresh_x - 2.0)}]
    hwire m3 [dict get $bus_y OUT] [expr {$side * 7.5 * $switch_pitch}] [expr {$side * $span}]
}
pin VCM m3 $span [dict get $bus_y VCM]
pin VCMB m3 $span [dict get $bus_y VCMB]
pin CMC m3 $cmc_reach [dict get $bus_y CMC]

# place the sense caps, top plates on the outputs and bottom plates joined on Metal5 for CMC
place $sense_unit C2 -$cap_x $cap_y
place $sense_unit C1 $cap_x $cap_y
set plate [expr {$sense_cap / 2.0 + 0.6}]
rect m5 [expr {-$cap_x + $plate - 0.5}] [expr {$cap_y - 3.0}] [expr {$cap_x - $plate + 0.5}] [expr {$cap_y + 3.0}]
trunk 0 [dict get $bus_y CMC] $cap_y [list [dict get $bus_y CMC]]
square via4 0 $cap_y 0.4

# place the refresh caps, top plates on REFP and REFN and bottom plates on CTLP and CTLN
place $refresh_unit C4 -$refresh_x $cap_y
place $refresh_unit C3 $refresh_x $cap_y
set small [expr {$refresh_cap / 2.0 + 0.6}]
set under [expr {$cap_y - $small - 1.2}]
foreach side {-1 1} {
    set x [expr {$side * $refresh_x}]
    # take the bottom plate down to the CTL bus
    set ctl_x [expr {$x + $side * 2.0}]
    rect m5 [expr {$ctl_x - 0.7}] [expr {$cap_y - $small + 0.5}] [expr {$ctl_x + 0.7}] [expr {$under - 0.7}]
    stack $ctl_x $under 4 5
    trunk $ctl_x [dict get $bus_y CTL] $under [list [dict get $bus_y CTL]]
    # bring the top plate out on TopMetal1 and down to the REF bus
    set ref_x [expr {$x - $side * 2.0}]
    set top [expr {$refresh_cap / 2.0 - 0.2}]
    set low [expr {$under - 1.5}]
    rect m6 [expr {$ref_x - 1.0}] [expr {$cap_y - $top + 0.5}] [expr {$ref_x + 1.0}] $low
    stack $ref_x $low 4 6
    trunk $ref_x [dict get $bus_y REF] $low [list [dict get $bus_y REF]]
}

# place the NMOS cascodes mirrored about the centre, inside one ring
set cascode_x 11.8
mos M9 $ncascode_unit -$cascode_x $out_y 16 1 8
mos M10 $ncascode_unit $cascode_x $out_y 16 1 8
ring p 0 $out_y 48.0 11.0

# place the PMOS top sources and cascodes in an n-well island on each side
set pcascode_x 28.5
set top_x 37.5
set top_y [expr {$out_y - 2.5}]
mos M7 $pcascode_unit -$pcascode_x $out_y 2 1 8
mos M8 $pcascode_unit $pcascode_x $out_y 2 1 8
mos M5 $top_unit -$top_x $top_y 2 5 2
mos M6 $top_unit $top_x $top_y 2 5 2
foreach side {-1 1} {
    set x0 [expr {$side * 25.2}]
    set x1 [expr {$side * 45.2}]
    rect nwell $x0 [expr {$out_y - 6.3}] $x1 [expr {$out_y + 6.3}]
    ring n [expr {$side * 35.15}] $out_y 18.3 11.0
}

# strap the cascodes and top sources, joined across each half
foreach {side sink cascode top} {-1 M9 M7 M5 1 M10 M8 M6} {
    set y_out [expr {$out_y + 2.0}]
    set y_fold [expr {$out_y - 2.0}]
    tap $sink D 2.0
    tap $sink S -2.0
    tap $cascode D 2.0
    tap $cascode S -2.0
    tap $top D 0.5
    tap $top S -0.5
    set inner [expr {$side < 0 ? "right" : "left"}]
    set outer [expr {$side < 0 ? "left" : "right"}]
    hwire m3 $y_out [$inner $sink] [$outer $cascode]
    hwire m3 $y_fold [left $sink] [right $sink]
    hwire m3 $y_fold [$inner $cascode] [$outer $top]
    set y_vdd [expr {$top_y - 0.5}]
    hwire m3 $y_vdd [strip $top 1] [expr {$side * $vdd_x}]
    stack [expr {$side * $vdd_x}] $y_vdd 3 5
    stack [expr {$side * 44.3}] $y_vdd 1 3
    # run the gate lines out to the bias trunks
    set g [gate $cascode 1]
    hwire m3 $g [strip $cascode 1] [expr {$side * $vbpc_x}]
    square via3 [expr {$side * $vbpc_x}] $g 0.26
    set vbpc_low($side) $g
    set g [gate $top 1]
    hwire m3 $g [strip $top 1] [expr {$side * $vbp_x}]
    square via3 [expr {$side * $vbp_x}] $g 0.26
    set vbp_low($side) $g
}
set g [gate M9 1]
gate M10 1
hwire m3 $g [left M9] [right M10]
pin VBNC m3 0 [expr {[bar M9 1] + 0.2}]

# tie the cascode ring to VSS on a line under the stage
set vss_line [expr {$out_y - 5.5}]
hwire m3 $vss_line -$vss_x $vss_x
foreach x {-12 0 12} { stack $x $vss_line 1 3 }
foreach side {-1 1} { stack [expr {$side * $vss_x}] $vss_line 3 5 }

# take the outputs down the gaps beside the sense caps to the OUT buses
foreach {side net cap} {-1 OUTN C2 1 OUTP C1} {
    set x [expr {$side * $out_x}]
    trunk $x [dict get $bus_y OUT] [expr {$out_y + 2.0}] [list [dict get $bus_y OUT] [expr {$out_y + 2.0}]]
    set top [expr {$sense_cap / 2.0 - 0.2}]
    rect m6 [expr {$side * ($cap_x + $top - 0.5)}] [expr {$cap_y - 1.0}] $x [expr {$cap_y + 1.0}]
    stack $x $cap_y 4 6
    pin $net m4 $x [expr {$out_y + 1.0}]
}

# name the next unit of a plan: schematic name and letter, or a numbered dummy
proc unit_name {counts names dummy kind} {
    upvar $counts number
    if {$kind eq "d"} {
        set name $dummy[dict get $number d]
    } else {
        set name [dict get $names $kind][lindex $::letters [dict get $number $kind]]
    }
    dict incr number $kind
    return $name
}

# place the sink rows with their lines and end dummies
set sink_columns [llength [lindex $sink_plan 0]]
set sink_rows [llength $sink_plan]
set sink_half [expr {($sink_columns - 1) / 2.0}]
set end_x [expr {($sink_half + 0.5) * $sink_pitch + 2.0}]
set number {A 0 B 0 a 0 b 0 d 0}
set names {A M11 B M14 a M12 b M13}
set letters {a b c d e f g h i}
set fold_lines {FOLDN {} FOLDP {} VBN {} CMG {}}
for {set j 0} {$j < $sink_rows} {incr j} {
    set y [expr {$sink_y + ($sink_rows - 1 - $j) * $sink_row_pitch}]
    set row [lindex $sink_plan $j]
    set cmg_x {}
    for {set i 0} {$i < $sink_columns} {incr i} {
        set kind [lindex $row $i]
        set x [expr {($i - $sink_half) * $sink_pitch}]
        set name [unit_name number $names DS $kind]
        mos $name $sink_unit $x $y 5 2 6.4
        tap $name S 0.0
        switch $kind {
            A { tap $name D 1.0; gate $name 1 }
            B { tap $name D -1.0; gate $name 1 }
            a { tap $name D 1.0; gate $name -1; lappend cmg_x $x }
            b { tap $name D -1.0; gate $name -1; lappend cmg_x $x }
            d { short_dummy $name; tap $name D 0.0 }
        }
    }
    foreach side {-1 1} {
        set name DE[dict get $number d]
        dict incr number d
        mos $name $sink_end [expr {$side * $end_x}] $y 1 2 6.4
        short_dummy $name
        tap $name D 0.0
        tap $name S 0.0
    }
    set x0 [expr {-$sink_half * $sink_pitch - 6.0}]
    hwire m3 [expr {$y + 1.0}] $x0 [expr {-$x0}]
    hwire m3 $y -$vss_x $vss_x
    hwire m3 [expr {$y - 1.0}] $x0 [expr {-$x0}]
    set g [expr {$y + 3.2 + 0.22 + 0.2}]
    hwire m3 $g -$vbn_x [expr {-$x0}]
    dict lappend fold_lines FOLDN [expr {$y + 1.0}]
    dict lappend fold_lines FOLDP [expr {$y - 1.0}]
    dict lappend fold_lines VBN $g
    if {[llength $cmg_x] > 0} {
        set reach [expr {max(abs([tcl::mathfunc::min {*}$cmg_x]), abs([tcl::mathfunc::max {*}$cmg_x])) + 6.0}]
        set g [expr {$y - 3.2 - 0.22 - 0.2}]
        hwire m3 $g -$reach $reach
        dict lappend fold_lines CMG $g
    }
    foreach side {-1 1} {
        stack [expr {$side * ($end_x + 3.0)}] $y 1 3
        stack [expr {$side * $vss_x}] $y 3 5
    }
}
set sink_top [expr {$sink_y + ($sink_rows - 1) * $sink_row_pitch}]
set sink_mid [expr {($sink_y + $sink_top) / 2.0}]
ring p 0 $sink_mid [expr {2 * ($end_x + 3.0)}] [expr {$sink_top - $sink_y + 11.0}]
trunk -$vbn_x [lindex [dict get $fold_lines VBN] end] [lindex [dict get $fold_lines VBN] 0] [dict get $fold_lines VBN]

# The CMG lines reach only the CMG units, and their trunk runs down the centre line to
# just above the sense caps, so the stage's strap to CMC stays short.
set cmg_foot [expr {$cap_y + $sense_cap / 2.0 + 2.0}]
trunk 0 $cmg_foot [lindex [dict get $fold_lines CMG] 0] [dict get $fold_lines CMG]
pin VBN m4 -$vbn_x $sink_mid
pin CMG m4 0 $cmg_foot

# run the VSS trunks on Metal5 from the shield to the top of the sinks
foreach side {-1 1} {
    vwire m5 [expr {$side * $vss_x}] $shield_y $sink_top 1.0
}
pin VSS m5 -$vss_x $sink_mid

# place the input pair rows with their lines
set pair_columns [llength [lindex $pair_plan 0]]
set pair_rows [llength $pair_plan]
set pair_half [expr {($pair_columns - 1) / 2.0}]
set number {A 0 B 0 d 0}
set names {A M3 B M4}
set pair_lines {FOLDN {} FOLDP {} TAIL {} INP {} INN {}}
for {set j 0} {$j < $pair_rows} {incr j} {
    set y [expr {$pair_y - $j * $pair_row_pitch}]
    set row [lindex $pair_plan $j]
    for {set i 0} {$i < $pair_columns} {incr i} {
        set kind [lindex $row $i]
        set x [expr {($i - $pair_half) * $pair_pitch}]
        set name [unit_name number $names DP $kind]
        mos $name $pair_unit $x $y 8 0.8 9.375
        tap $name S 0.45
        tap $name S -0.45
        switch $kind {
            A { tap $name D 1.35; gate $name 1 }
            B { tap $name D -1.35; gate $name -1 }
            d { short_dummy $name; tap $name D 0.45; tap $name D -0.45 }
        }
    }
    set x0 [expr {-($pair_half - 1) * $pair_pitch - 5.5}]
    set x1 [expr {($pair_half + 0.5) * $pair_pitch + 1.5}]
    hwire m3 [expr {$y + 1.35}] $x0 [expr {-$x0}]
    hwire m3 [expr {$y + 0.45}] -$x1 $x1
    hwire m3 [expr {$y - 0.45}] -$x1 $x1
    hwire m3 [expr {$y - 1.35}] $x0 [expr {-$x0}]
    set top [expr {$y + 9.375 / 2.0 + 0.22 + 0.2}]
    set bottom [expr {$y - 9.375 / 2.0 - 0.22 - 0.2}]
    hwire m3 $top $x0 [expr {-$x0}]
    hwire m3 $bottom $x0 [expr {-$x0}]
    dict lappend pair_lines FOLDN [expr {$y + 1.35}]
    dict lappend pair_lines FOLDP [expr {$y - 1.35}]
    dict lappend pair_lines TAIL [expr {$y + 0.45}] [expr {$y - 0.45}]
    dict lappend pair_lines INP $top
    dict lappend pair_lines INN $bottom
    foreach side {-1 1} {
        stack [expr {$side * $x1}] [expr {$y - 0.45}] 1 3
    }
}

# draw one n-well on TAIL with its own ring
set pair_bottom [expr {$pair_y - ($pair_rows - 1) * $pair_row_pitch}]
set pair_mid [expr {($pair_y + $pair_bottom) / 2.0}]
set pair_width [expr {2 * $x1}]
set pair_height [expr {$pair_y - $pair_bottom + 13.0}]
rect nwell [expr {-$x1 - 1.0}] [expr {$pair_mid - $pair_height / 2.0 - 1.0}] [expr {$x1 + 1.0}] [expr {$pair_mid + $pair_height / 2.0 + 1.0}]
ring n 0 $pair_mid $pair_width $pair_height

# join the inputs, and take the folding nodes down through the sinks to the cascodes
set fold_x 4.0
set input_x 14.0
trunk -$input_x [lindex [dict get $pair_lines INP] end] [lindex [dict get $pair_lines INP] 0] [dict get $pair_lines INP]
trunk $input_x [lindex [dict get $pair_lines INN] end] [lindex [dict get $pair_lines INN] 0] [dict get $pair_lines INN]
pin INP m4 -$input_x $pair_mid
pin INN m4 $input_x $pair_mid
foreach {side net} {-1 FOLDN 1 FOLDP} {
    set joins [concat [dict get $pair_lines $net] [dict get $fold_lines $net] [list [expr {$out_y - 2.0}]]]
    trunk [expr {$side * $fold_x}] [expr {$out_y - 2.0}] [lindex $joins 0] $joins
}

# place the cascode M2 under the tail rows, all in one n-well on VDD
mos M2 $cascode_unit 0 $cascode_y 18 1 8
tap M2 D 2.0
tap M2 S -2.0
set tail_pitch 4.5
for {set r 0} {$r < $tail_rows} {incr r} {
    set name M1[lindex $letters $r]
    set y [expr {$tail_y + $r * $tail_pitch}]
    mos $name $tail_unit 0 $y $tail_fold 5 2
    tap $name D 0.5
    tap $name S -0.5
    lappend tails_lines [expr {$y + 0.5}]
    lappend vdd_lines [expr {$y - 0.5}]
    set g [gate $name 1]
    hwire m3 $g -$vbp_x $vbp_x
    hwire m3 [expr {$y + 0.5}] [left $name] [right $name]
    hwire m3 [expr {$y - 0.5}] [left $name] [right $name]
    foreach side {-1 1} { square via3 [expr {$side * $vbp_x}] $g 0.26 }
    lappend vbp_lines $g
}
set g [gate M2 1]
hwire m3 $g -$vbpc_x $vbpc_x
foreach side {-1 1} { square via3 [expr {$side * $vbpc_x}] $g 0.26 }
hwire m3 [expr {$cascode_y + 2.0}] [left M2] [right M2]
hwire m3 [expr {$cascode_y - 2.0}] [left M2] [right M2]

# draw the tail well and ring, with the VDD rail on the ring's top side
set tail_top [expr {$tail_y + ($tail_rows - 1) * $tail_pitch}]
set well_bottom [expr {$cascode_y - 6.0}]
set well_top [expr {$tail_top + 3.0}]
rect nwell -28.0 [expr {$well_bottom - 1.0}] 28.0 [expr {$well_top + 1.0}]
ring n 0 [expr {($well_bottom + $well_top) / 2.0}] 54.0 [expr {$well_top - $well_bottom}]
hwire m3 $well_top -$vdd_x $vdd_x 0.8
foreach x {-20 -10 0 10 20} { stack $x $well_top 1 3 }
foreach side {-1 1} { stack [expr {$side * $vdd_x}] $well_top 3 5 }
pin VDD m3 5.0 $well_top

# join TAILS between the tail rows and the cascode, TAIL down to the pair's sources
# and VDD from the tail sources up to the rail
foreach side {-1 1} {
    trunk [expr {$side * 6.0}] [expr {$cascode_y - 2.0}] [lindex $tails_lines end] [concat $tails_lines [expr {$cascode_y - 2.0}]]
    trunk [expr {$side * 10.0}] [lindex [dict get $pair_lines TAIL] end] [expr {$cascode_y + 2.0}] [concat [dict get $pair_lines TAIL] [expr {$cascode_y + 2.0}]]
    trunk [expr {$side * 18.0}] [lindex $vdd_lines 0] $well_top [concat $vdd_lines $well_top]
}

# run the bias trunks on both edges, from the tail rows down to the output stage
foreach side {-1 1} {
    trunk [expr {$side * $vbp_x}] $vbp_low($side) [lindex $vbp_lines end] {}
    trunk [expr {$side * $vbpc_x}] $vbpc_low($side) $g {}
    vwire m5 [expr {$side * $vdd_x}] [expr {$top_y - 0.5}] $well_top 1.0
}
pin VBP m4 -$vbp_x $sink_mid
pin VBPC m4 -$vbpc_x $sink_mid

# write the GDS
select top cell
puts "amplifier: [box values] um"
gds write build/amplifier.gds
quit -noprompt
