# test_network layout

# The bus row is mirrored about x = 0 (OUTN side on the left, OUTP side on the right) with
# the COL switch on the centre line. The Ct row above it is one orientation at one pitch,
# with a dummy at each end, so the three Ct switches see the same neighbours.
set finger_pitch 0.83
set gap 1.5
set bus_width 10.0
# an even count keeps the two halves of the bus row mirror images
set bus_fingers 2
set bus_y 0.0
set ct_pitch 2.5
set ct_y 8.0

# Ct row, left to right: name, gate and source (a dummy has every terminal on VSS)
set ct_plan {
    {D1 VSS VSS}
    {M1 TGND VSS}
    {M2 TV1 VT1}
    {M3 TV2 VT2}
    {D2 VSS VSS}
}

# Metal3 line heights: above the Ct row, between the rows, and under the bus row
set top_lines {CTB 9.8 VSS 10.4 VT1 11.0 VT2 11.6}
set gate_lines {TGND 6.0 TV1 5.4 TV2 4.8 TBUS 4.2 TPRE 3.6}
set wire_y -3.3
set vcm_y -3.9
set col_y -4.5

# guard ring centre lines
set ring_x 7.6
set ring_top 12.4
set ring_bottom -5.3

source layout/helpers/draw.tcl

# vertical and horizontal wires of width 0.2 um
proc vwire {layer x y0 y1} { rect $layer [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}] }
proc hwire {layer y x0 x1} { rect $layer [expr {min($x0, $x1)}] [expr {$y - 0.1}] [expr {max($x0, $x1)}] [expr {$y + 0.1}] }

# x of source or drain strip k of a device of nf fingers centred on x
proc strip {x nf k} { expr {$x + ($k - $nf / 2.0) * $::finger_pitch} }

# Run Metal2 from a strip or gate pad to a Metal3 line and via it there. The wire may run
# on past the line to end, so that every wire of a row has the same length.
proc drop {x from line {end ""}} {
    if {$end eq ""} { set end $line }
    set stop [expr {$end + ($end > $from ? 0.15 : -0.15)}]
    vwire m2 $x $from $stop
    via 2 $x $line
}

# generate the PDK devices
cellname create test_network
load test_network
set ct_switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 0.45 nf 1 guard 0 topc 0 botc 1]
set finger_width [expr {$bus_width / $bus_fingers}]
set bus_switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w $finger_width l 0.45 nf $bus_fingers guard 0 topc 1 botc 0]
set precharge [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 guard 0 topc 1 botc 0]
set col_switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 0.45 nf 1 guard 0 topc 1 botc 0]
load test_network

# Device centres from the centre line out. Diffusions reach nf x 0.415 + 0.15 um from
# their centres.
set bus_half [expr {$bus_fingers * $finger_pitch / 2.0 + 0.15}]
set u_bus [expr {0.565 + $gap + $bus_half}]
set u_pre [expr {$u_bus + $bus_half + $gap + 0.565}]
set line_x [expr {$ring_x + 0.2}]

# run the Metal3 lines across the leaf
foreach {net y} [concat $top_lines $gate_lines] {
    hwire m3 $y -$line_x $line_x
    pin $net m3 [expr {-$line_x + 0.3}] $y
}
hwire m3 $vcm_y -$line_x $line_x
pin VCM m3 [expr {-$line_x + 0.3}] $vcm_y

# place the Ct row and take each device's three wires to their lines
set last_gate [dict get $gate_lines TV2]
set top [lindex $top_lines end]
set pad_y [expr {$ct_y - 1.22}]
set x [expr {-([llength $ct_plan] - 1) / 2.0 * $ct_pitch}]
foreach entry $ct_plan {
    lassign $entry name gate source
    place $ct_switch $name $x $ct_y 0 bottom
    set drain [expr {$gate eq "VSS" ? "VSS" : "CTB"}]
    drop [expr {$x - 0.415}] $ct_y [dict get $top_lines $drain] $top
    drop [expr {$x + 0.415}] $ct_y [dict get $top_lines $source] $top
    if {$gate eq "VSS"} {
        # tie the dummy's gate pad to its source strip and run its wire down unjoined
        rect m1 [expr {$x - 0.215}] [expr {$pad_y - 0.105}] [expr {$x + 0.565}] [expr {$pad_y + 0.105}]
        rect m1 [expr {$x + 0.265}] [expr {$pad_y - 0.105}] [expr {$x + 0.565}] [expr {$ct_y - 0.88}]
        vwire m2 $x $pad_y [expr {$last_gate - 0.15}]
    } else {
        drop $x $pad_y [dict get $gate_lines $gate] $last_gate
    }
    set x [expr {$x + $ct_pitch}]
}

# place the COL switch on the centre line, COL out to the left and VREF to the right
place $col_switch M8 0 $bus_y 0 top
set tbus_y [dict get $gate_lines TBUS]
set tpre_y [dict get $gate_lines TPRE]
drop 0 [expr {$bus_y + 1.22}] $tbus_y
foreach {side net} {-1 COL 1 VREF} {
    set x [expr {$side * 0.415}]
    drop $x $bus_y $col_y
    hwire m3 $col_y [expr {$x - $side * 0.15}] [expr {$side * $line_x}]
    pin $net m3 [expr {$side * ($line_x - 0.3)}] $col_y
}

# each half of the bus row, drawn the same for the left and the mirrored right
set bus_gate [expr {$bus_y + $finger_width / 2.0 + 0.22}]
set out_y [expr {$ring_bottom - 0.5}]
foreach {side bus pre out wire} {-1 M5 M7 OUTN TBUSN 1 M4 M6 OUTP TBUSP} {
    set flip [expr {$side < 0}]
    set xb [expr {$side * $u_bus}]
    set xp [expr {$side * $u_pre}]
    place $bus_switch $bus $xb $bus_y $flip top
    place $precharge $pre $xp $bus_y $flip top

    # bus switch: the odd strips on the output down past the ring, where they join, the
    # even ones on the bus wire, and every finger's gate up to TBUS
    for {set k 0} {$k <= $bus_fingers} {incr k} {
        set x [strip $xb $bus_fingers $k]
        if {$k % 2} {
            vwire m2 $x $bus_y [expr {$out_y - 0.1}]
        } else {
            drop $x $bus_y $wire_y
        }
    }
    hwire m2 $out_y [strip $xb $bus_fingers 1] [strip $xb $bus_fingers [expr {$bus_fingers - 1}]]
    pin $out m2 [strip $xb $bus_fingers 1] $out_y
    for {set k 0} {$k < $bus_fingers} {incr k} {
        drop [strip $xb $bus_fingers [expr {$k + 0.5}]] $bus_gate $tbus_y
    }

    # precharge switch: inner strip on the bus wire, outer strip on VCM, gate up to TPRE
    drop [expr {$xp - $side * 0.415}] $bus_y $wire_y
    drop [expr {$xp + $side * 0.415}] $bus_y $vcm_y
    drop $xp [expr {$bus_y + 0.72}] $tpre_y

    # the bus wire's own half line, out to its side's edge
    set inner [expr {[strip $xb $bus_fingers [expr {$side < 0 ? $bus_fingers : 0}]] - $side * 0.15}]
    hwire m3 $wire_y $inner [expr {$side * $line_x}]
    pin $wire m3 [expr {$side * ($line_x - 0.3)}] $wire_y
}

# Draw the substrate guard ring round both rows. Its diffusion is 0.4 um wide, because
# the thick-oxide marker that grows round a minimum ring is narrower than TGO.f.
box position 0 [expr {($ring_top + $ring_bottom) / 2.0}]um
sg13g2::guard_ring [expr {2 * $ring_x}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub diff_width 0.4}]

# tie the VSS line to the ring at both ends, on a Metal2 pad of the least area
set vss_y [dict get $top_lines VSS]
foreach x [list -$ring_x $ring_x] {
    via 1 $x $vss_y
    via 2 $x $vss_y
    square m2 $x $vss_y 0.4
}

# write the GDS
select top cell
puts "test_network: [box values] um"
gds write build/test_network.gds
quit -noprompt
