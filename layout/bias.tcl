# bias layout

# fingers of each unit, and the rows of units from left to right (a device of two
# units is drawn as a and b)
set source_fingers 2
set pcascode_fingers 2
set cascode_fingers 16
set mirror_fingers 4
set load_fingers 10
set source_row {M10 M14a M3 M14b M18}
set pcascode_row {M11 M15a M4 M15b M19}
set upper_row {M8 M5 M20}
set lower_row {M16a M16b M1}
set mirror_row {M9 M2 M6}
set load_row {M17a M17b M21}

# drain, gate and source of every device, as in the schematic
set nets {
    M3 {PBP VBP VDD} M10 {PBNC VBP VDD} M14 {PBN VBP VDD} M18 {PCM VBP VDD}
    M4 {VBP VBPC PBP} M11 {VBNC VBPC PBNC} M15 {VBN VBPC PBN} M19 {VCMB VBPC PCM}
    M7 {VBPC VBPC VDD} M22 {VBP PD_B VDD} M23 {VBPC PD_B VDD}
    M1 {IREF VBNC NREF} M5 {VBP VBNC NBP} M8 {VBPC VBNC NBPC} M16 {VBN VBNC NBN}
    M20 {VCMB VBNC NCM} M2 {NREF IREF VSS} M6 {NBP IREF VSS} M9 {NBPC IREF VSS}
    M17 {NBN VBN VSS} M21 {NCM VCMB VSS} M12 {VBNC VBNC VSS}
    M24 {IREF PD VSS} M25 {VBNC PD VSS} M26 {VBN PD VSS} M27 {VCMB PD VSS}
    M28 {VDD IREF VBNC}
}

# Unit pitches from the generator's cell widths (nf (l + 0.38) + 0.3 um of diffusion
# and, for PMOS, 0.62 um of n-well at each side)
proc cell_width {nf l} { expr {$nf * ($l + 0.38) + 0.3} }
set source_pitch [expr {[cell_width $source_fingers 5] + 1.24 + 0.5}]
set cascode_pitch [expr {max([cell_width $cascode_fingers 1], [cell_width $load_fingers 2]) + 1.0}]
set mirror_pitch [expr {[cell_width $mirror_fingers 1] + 0.8}]

# row heights, top down
set source_y 0.0
set pcascode_y [expr {$source_y - 7.0}]
set upper_y [expr {$pcascode_y - 15.0}]
set lower_y [expr {$upper_y - 10.0}]
set mirror_y [expr {$lower_y - 12.0}]
set load_y [expr {$mirror_y - 11.0}]
set switch_y [expr {$load_y - 8.5}]

source layout/helpers/draw.tcl

proc hwire {layer y x0 x1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# device records: centre, fingers, length, finger width
proc mos {name cell x y nf l w} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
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

proc nets_of {name} { dict get $::nets [string trimright $name ab] }

# Record a piece of Metal3 line of a net; pieces of one net at one height are joined
# where no other net's piece lies between them.
proc line {net y x0 x1} {
    lappend ::lines([format %.3f $y]) [list [expr {min($x0, $x1)}] [expr {max($x0, $x1)}] $net]
}

# put Via2 on every drain (D) or source (S) strip at height y, under the net's line
proc tap {name kind y} {
    lassign $::device($name) x yc nf
    lassign [nets_of $name] drain gate source
    set first [expr {$kind eq "D" ? 0 : 1}]
    set last $first
    for {set k $first} {$k <= $nf} {incr k 2} {
        set sx [strip $name $k]
        rect m2 [expr {$sx - 0.15}] [expr {$y - 0.25}] [expr {$sx + 0.15}] [expr {$y + 0.25}]
        square via2 $sx $y 0.2
        set last $k
    }
    line [expr {$kind eq "D" ? $drain : $source}] $y [strip $name $first] [strip $name $last]
}

# Contact the top (1) or bottom (-1) gate bar with Via1 and Via2 under the gate line. The
# generator's own Metal2 bar sits 0.15 um from the strips (M2.b), so the bars are drawn
# without it and each patch here grows away from the device.
proc gate {name side} {
    lassign $::device($name) x y nf
    set b [bar $name $side]
    set y [expr {$b + $side * 0.2}]
    set xs [list $x]
    if {$nf > 1} {
        set xs {}
        for {set k 1} {$k < $nf} {incr k} { lappend xs [strip $name $k] }
    }
    foreach sx $xs {
        rect m1 [expr {$sx - 0.15}] [expr {$b - $side * 0.08}] [expr {$sx + 0.15}] [expr {$b + $side * 0.5}]
        rect m2 [expr {$sx - 0.15}] $b [expr {$sx + 0.15}] [expr {$b + $side * 0.5}]
        square via1 $sx $y 0.2
        square via2 $sx $y 0.2
    }
    line [lindex [nets_of $name] 1] $y [lindex $xs 0] [lindex $xs end]
    return $y
}

# stretch the piece of a net at height y so that it reaches x
proc reach {net y x} { line $net $y $x $x }

# draw the recorded lines, each height sorted and joined net by net
proc draw_lines {} {
    foreach key [array names ::lines] {
        set joined {}
        foreach piece [lsort -real -index 0 $::lines($key)] {
            lassign $piece x0 x1 net
            lassign [lindex $joined end] j0 j1 jnet
            if {$jnet eq $net} {
                lset joined end [list $j0 [expr {max($j1, $x1)}] $net]
            } else {
                lappend joined $piece
            }
        }
        foreach piece $joined {
            lassign $piece x0 x1 net
            hwire m3 $key $x0 $x1
            lappend ::pieces($net) [list $key $x0 $x1]
        }
        set ::lines($key) $joined
    }
    # refuse two nets that overlap at one height
    foreach key [array names ::lines] {
        set end -1e9
        foreach piece $::lines($key) {
            lassign $piece x0 x1 net
            if {$x0 - $end < 0.61} { error "bias: lines too close at y $key near x $x0 ($net)" }
            set end $x1
        }
    }
}

# run a net's Metal4 trunk at x, with a Via3 on every piece of the net that it crosses
proc trunk {net x} {
    set joins {}
    foreach piece $::pieces($net) {
        lassign $piece y x0 x1
        if {$x >= $x0 - 0.07 && $x <= $x1 + 0.07} { lappend joins $y }
    }
    if {[llength $joins] < 2} { error "bias: trunk of $net at x $x joins [llength $joins] piece" }
    set low [tcl::mathfunc::min {*}$joins]
    set high [tcl::mathfunc::max {*}$joins]
    vwire m4 $x $low $high
    foreach y $joins { square via3 $x $y 0.26 }
    lappend ::trunks [list $x $low $high $net]
    return [expr {($low + $high) / 2.0}]
}

# generate the PDK devices
cellname create bias
load bias
set device_options {guard 0 conn_gates 1 viagate 0}
set source_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 5 nf $source_fingers {*}$device_options]
set pcascode_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 8 l 1 nf $pcascode_fingers {*}$device_options]
set diode_p [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 8 nf 2 {*}$device_options]
set switch_p [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 0.4 nf 1 {*}$device_options]
set cascode_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 1 nf $cascode_fingers {*}$device_options]
set reference_cascode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 1 nf $cascode_fingers {*}$device_options]
set mirror_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 1 nf $mirror_fingers {*}$device_options]
set reference_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 1 nf $mirror_fingers {*}$device_options]
set load_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6.4 l 2 nf $load_fingers {*}$device_options]
set diode_n [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 1 nf 1 {*}$device_options]
set follower [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 1 nf 1 {*}$device_options]
set switch_n [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 {*}$device_options]
load bias

# Place a row of units about x = 0, top gate bars in line: a unit with wider fingers
# (given in wide as name, cell and finger width) sits lower by half the difference.
proc place_row {names cell pitch y nf l w {wide {}}} {
    set half [expr {([llength $names] - 1) / 2.0}]
    set i 0
    foreach name $names {
        set x [expr {($i - $half) * $pitch}]
        if {[dict exists $wide $name]} {
            lassign [dict get $wide $name] unit width
            mos $name $unit $x [expr {$y + ($w - $width) / 2.0}] $nf $l $width
        } else {
            mos $name $cell $x $y $nf $l $w
        }
        incr i
    }
}

# Tap a row's drains and sources at dy above the row and contact its top gate bars
proc strap_row {names y drain_dy source_dy} {
    foreach name $names {
        tap $name D [expr {$y + $drain_dy}]
        tap $name S [expr {$y + $source_dy}]
        gate $name 1
    }
}

# place the PMOS sources off VBP, with VDD on the line above the drains
place_row $source_row $source_unit $source_pitch $source_y $source_fingers 5 2
strap_row $source_row $source_y -0.5 0.5

# Place the PMOS cascodes under their sources. M15 takes its lines one step further
# out, so that PBN and VBN pass over M4 to its other unit.
place_row $pcascode_row $pcascode_unit $source_pitch $pcascode_y $pcascode_fingers 1 8
foreach name $pcascode_row {
    set step [expr {[string match M15* $name] ? 2.0 : 1.0}]
    tap $name D [expr {$pcascode_y - $step}]
    tap $name S [expr {$pcascode_y + $step}]
    gate $name 1
}

# Place the VBPC diode at the left end of the cascode row, its top gate bar on the
# cascodes' gate line.
set left_unit [expr {[lindex $::device([lindex $pcascode_row 0]) 0] - [cell_width $pcascode_fingers 1] / 2.0 - 0.62}]
set diode_x [expr {$left_unit - 0.5 - [cell_width 2 8] / 2.0 - 0.62}]
set pring_left [expr {$diode_x - [cell_width 2 8] / 2.0 - 2.6}]
set diode_y [expr {$pcascode_y + 3.0}]
mos M7 $diode_p $diode_x $diode_y 2 8 2
tap M7 D [expr {$diode_y - 0.5}]
tap M7 S [expr {$diode_y + 0.5}]
set vbpc_line [gate M7 1]
reach VDD [expr {$diode_y + 0.5}] $pring_left

# place the power-down pull-ups, M22 right of M4 and M23 at the right end of the row
set pull_y [expr {$pcascode_y - 1.0}]
foreach {name x} [list M22 [expr {$source_pitch / 2.0}] M23 [expr {[lindex $::device(M19) 0] + 4.9}]] {
    mos $name $switch_p $x $pull_y 1 0.4 1
    tap $name D $pull_y
    tap $name S $pull_y
    gate $name 1
}
reach VBPC $vbpc_line [strip M23 0]

# place the NMOS cascodes on VBNC in two rows (M1 with 10 um fingers)
place_row $upper_row $cascode_unit $cascode_pitch $upper_y $cascode_fingers 1 8
strap_row $upper_row $upper_y 1.0 -1.0
place_row $lower_row $cascode_unit $cascode_pitch $lower_y $cascode_fingers 1 8 [list M1 [list $reference_cascode 10]]
strap_row $lower_row $lower_y 1.0 -1.0

# Place the IREF mirror with the M2 diode between its units. NREF runs one step higher,
# over M6.
place_row $mirror_row $mirror_unit $mirror_pitch $mirror_y $mirror_fingers 1 8 [list M2 [list $reference_unit 10]]
foreach name $mirror_row {
    tap $name D [expr {$mirror_y + ($name eq "M2" ? 2.0 : 1.0)}]
    tap $name S [expr {$mirror_y - 1.0}]
    set iref_line [gate $name 1]
}

# place the diode loads of VBN (two units) and VCMB
place_row $load_row $load_unit $cascode_pitch $load_y $load_fingers 2 6.4
strap_row $load_row $load_y 1.0 -1.0

# Put each trunk on a strip or a unit centre that all of its lines cross, and VDD 3 um
# right of the load row for the follower.
set trunk_x [dict create \
    NBN [strip [lindex $lower_row 0] 1] VBPC [strip M7 2] VBNC [strip M11 2] \
    NBPC [strip M8 [expr {$cascode_fingers - 1}]] VBN [lindex $::device(M15a) 0] VBP [strip M4 2] \
    NBP [strip M5 [expr {$cascode_fingers - 1}]] IREF [strip M1 0] NREF [strip M1 1] VCMB [strip M19 2] \
    NCM [strip M20 [expr {$cascode_fingers - 1}]] VDD [expr {[strip M21 $load_fingers] + 3.15}]]
set pring_right [expr {max([strip [lindex $source_row end] $source_fingers] + 0.77, [strip M23 1] + 0.77) + 1.75}]
set nring_x [expr {[dict get $trunk_x VDD] + 3.2}]

# Place the switches and the VBNC diode in the bottom row, each drain under its net's
# trunk. Their sources reach the ring below on Metal2, under the gate lines.
set nring_bottom [expr {$switch_y - 4.5}]
foreach {name net} {M25 VBNC M26 VBN M24 IREF M27 VCMB} {
    mos $name $switch_n [expr {[dict get $trunk_x $net] + 0.415}] $switch_y 1 0.45 1
    tap $name D $switch_y
    gate $name 1
    set x [strip $name 1]
    vwire m2 $x $switch_y $nring_bottom 0.3
    stack $x $nring_bottom 1 2
}
mos M12 $diode_n [expr {[dict get $trunk_x VBNC] - 3.5}] $switch_y 1 1 6
tap M12 D $switch_y
reach VBNC [gate M12 1] [dict get $trunk_x VBNC]
set x [strip M12 1]
vwire m2 $x $switch_y $nring_bottom 0.3
stack $x $nring_bottom 1 2

# Place the follower M28 under the VDD trunk, with its gate on the bottom bar and its
# VBNC source on a line under the row.
set x [expr {[dict get $trunk_x VDD] + 0.69}]
mos M28 $follower $x $switch_y 1 1 1
tap M28 D $switch_y
reach IREF [gate M28 -1] [dict get $trunk_x IREF]
set vbnc_bus [expr {$switch_y - 1.9}]
set sx [strip M28 1]
vwire m2 $sx $switch_y $vbnc_bus 0.3
rect m2 [expr {$sx - 0.15}] [expr {$vbnc_bus - 0.25}] [expr {$sx + 0.15}] [expr {$vbnc_bus + 0.25}]
square via2 $sx $vbnc_bus 0.2
line VBNC $vbnc_bus [dict get $trunk_x VBNC] $sx

# stretch the jogs to their trunks
reach NBPC [expr {$mirror_y + 1.0}] [dict get $trunk_x NBPC]
reach NBP [expr {$mirror_y + 1.0}] [dict get $trunk_x NBP]
reach NREF [expr {$mirror_y + 2.0}] [dict get $trunk_x NREF]
reach IREF $iref_line [dict get $trunk_x IREF]
reach VDD [expr {$source_y + 0.5}] $pring_left
reach VDD [expr {$source_y + 0.5}] [dict get $trunk_x VDD]

# run the VSS lines of the mirror and load rows out to the NMOS ring
foreach y [list [expr {$mirror_y - 1.0}] [expr {$load_y - 1.0}]] {
    reach VSS $y -$nring_x
    reach VSS $y $nring_x
}

draw_lines

# draw the trunks, and the short PMOS ones from each source to its cascode
foreach {net x} $trunk_x { set middle($net) [trunk $net $x] }
foreach name $source_row { trunk [lindex [nets_of $name] 0] [lindex $::device($name) 0] }
trunk VBPC [strip M23 0]
foreach name {M22 M23} { trunk VDD [strip $name 1] }

# draw the PMOS ring and n-well, tied to the VDD lines at both sides
set pring_top [expr {$source_y + 3.0}]
set pring_bottom [expr {$pcascode_y - 6.0}]
ring n [expr {($pring_left + $pring_right) / 2.0}] [expr {($pring_top + $pring_bottom) / 2.0}] \
    [expr {$pring_right - $pring_left}] [expr {$pring_top - $pring_bottom}]
rect nwell [expr {$pring_left - 0.82}] [expr {$pring_bottom - 0.82}] [expr {$pring_right + 0.82}] [expr {$pring_top + 0.82}]
stack $pring_left [expr {$source_y + 0.5}] 1 3
stack $pring_left [expr {$diode_y + 0.5}] 1 3
stack $pring_right [expr {$source_y + 0.5}] 1 3

# draw the NMOS ring, tied to the VSS lines at both sides
set nring_top [expr {$upper_y + 6.0}]
ring p 0 [expr {($nring_top + $nring_bottom) / 2.0}] [expr {2 * $nring_x}] [expr {$nring_top - $nring_bottom}]
foreach y [list [expr {$mirror_y - 1.0}] [expr {$load_y - 1.0}]] {
    foreach side {-1 1} { stack [expr {$side * $nring_x}] $y 1 3 }
}

# Tie the substrate beside both ends of the mirror row, on its VSS line: the middle of
# the mirror and the foot of M1 lie over 20 um from the ring, the most that the kit's
# latch-up rule LU.b allows between N+Activ and a substrate tie.
set tie_x [expr {[strip [lindex $mirror_row end] $mirror_fingers] + 1.2}]
foreach side {-1 1} {
    box position [expr {$side * $tie_x}]um [expr {$mirror_y}]um
    # a 7 um column of minimum contacts with the kit's least diffusion and Metal1 surrounds
    sg13g2::draw_contact 0.16 7.0 0.07 0.05 0.16 psd psc m1 vert
    stack [expr {$side * $tie_x}] [expr {$mirror_y - 1.0}] 1 3
}

# label the ports
foreach net {IREF VBP VBPC VBNC VBN VCMB} {
    pin $net m4 [dict get $trunk_x $net] $middle($net)
}
pin PD m3 [dict get $trunk_x VCMB] [expr {$switch_y + 0.92}]
pin PD_B m3 [expr {1.5 * $source_pitch}] [expr {$pull_y + 0.92}]
pin VDD m3 [expr {$pring_right + 1.0}] [expr {$source_y + 0.5}]
pin VSS m3 [expr {$nring_x - 1.0}] [expr {$load_y - 1.0}]

# write the GDS
select top cell
puts "bias: [box values] um"
gds write build/bias.gds
quit -noprompt
