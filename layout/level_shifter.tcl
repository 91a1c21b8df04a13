# level_shifter layout

# Devices sit in one NMOS row and one PMOS row, each half mirrored about x = 0 (Q and
# HV_B on the left, Q_B and HV on the right). Places are distances from the centre line.
set gap 0.36
set nmos_ring {7.54 2.85}
set pmos_y 6.22
set pmos_ring {9.08 4.55 8.37}
set inverter_y -5.8
set track_hv_b 3.5
set track_hv 4.1
set jog_y [expr {$pmos_y + 1.6}]
set wait_x 10.4
set wait_y -3.6
set bottom -8.2

source layout/helpers/draw.tcl

# vertical and horizontal wires of width 0.2 um
proc vwire {layer x y0 y1} { rect $layer [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}] }
proc hwire {layer y x0 x1} { rect $layer [expr {min($x0, $x1)}] [expr {$y - 0.1}] [expr {max($x0, $x1)}] [expr {$y + 0.1}] }

# generate the PDK devices
cellname create level_shifter
load level_shifter
set tail [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 0.45 nf 2 guard 0 topc 0 botc 1]
set input [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 0.45 nf 1 guard 0 topc 0 botc 1]
set force [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 guard 0 topc 0 botc 1]
set pull_feedback [magic::gencell_makecell sg13g2::sg13_hv_nmos w 3 l 0.45 nf 1 guard 0 topc 1 botc 0]
set pull_wait [magic::gencell_makecell sg13g2::sg13_hv_nmos w 3 l 0.45 nf 1 guard 0 topc 0 botc 1]
set latch [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.5 l 2 nf 1 guard 0 topc 0 botc 1 viasrc 0 viagate 0]
set series [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 0.4 nf 1 guard 0 topc 1 botc 0]
# The minimum lv devices are drawn without vias, which crowd them, and with their tap
# rings moved out to clear the implant spacing to the gate.
set lv {nf 1 guard 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 set_y_to_guard 0.9}
set inverter_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 {*}$lv]
set inverter_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.5 l 0.13 {*}$lv]
load level_shifter

# Device centres from the centre line out. Diffusions reach 0.98 um (tail), 0.565 um
# (0.45 um NMOS) and 0.54 um (0.4 um PMOS) from their centres, and the contact strips
# sit 0.415, 0.39 and 1.19 um (2 um latch PMOS) from the gate centre.
set u_input [expr {0.98 + $gap + 0.565}]
set u_force [expr {$u_input + 1.13 + $gap}]
set u_feedback [expr {$u_force + 1.13 + $gap}]
set u_wait [expr {$u_feedback + 1.13 + $gap}]
set u_latch 1.64
set u_series [expr {$u_wait - 0.025}]
set u_top [expr {$u_series + 1.08 + $gap}]

# place the tail and the mirrored halves, named as in the schematic
place $tail M17 0 0 0 bottom
foreach {side names} {-1 {M3 M7 M11 M12 M5 M10 M9} 1 {M4 M8 M15 M16 M6 M14 M13}} {
    lassign $names m_input m_force m_feedback m_wait m_latch m_series m_top
    set out [expr {$side > 0}]
    set in [expr {$side < 0}]
    place $input $m_input [expr {$side * $u_input}] 0 $out bottom
    place $force $m_force [expr {$side * $u_force}] 0 $in bottom
    place $pull_feedback $m_feedback [expr {$side * $u_feedback}] 0 $out top
    place $pull_wait $m_wait [expr {$side * $u_wait}] 0 $in bottom
    place $latch $m_latch [expr {$side * $u_latch}] $pmos_y $out bottom
    place $series $m_series [expr {$side * $u_series}] $pmos_y $in top
    place $series $m_top [expr {$side * $u_top}] $pmos_y $in top
}

# place the input inverter at VDDL below the NMOS row
place $inverter_n M2 -1.3 $inverter_y 1
place $inverter_p M1 1.3 $inverter_y 0

# Draw the tap rings, VSS round the NMOS row and VDD in one n-well round the PMOS row.
# Their diffusion is 0.4 um wide, because the thick-oxide marker that grows 0.27 um
# round a minimum ring is narrower than TGO.f where no device lies near it.
lassign $nmos_ring half_width half_height
box position 0 0
sg13g2::guard_ring [expr {2 * $half_width}] [expr {2 * $half_height}] \
    [dict merge $sg13g2::ruleset {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub diff_width 0.4}]
lassign $pmos_ring ring_x ring_bottom ring_top
box position 0 [expr {($ring_bottom + $ring_top) / 2.0}]um
sg13g2::guard_ring [expr {2 * $ring_x}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell guard_sub_type nwell diff_width 0.4}]
set well_x [expr {$ring_x + 0.2 + 0.62}]
rect nwell -$well_x [expr {$ring_bottom - 0.82}] $well_x [expr {$ring_top + 0.82}]

# join the tail gates, and the tail drains over the source on Metal3
rect m1 -0.63 -2.325 0.63 -2.115
via 2 -0.83 -1.0
via 2 0.83 -1.0
hwire m3 -1.0 -0.83 0.83

# each half, drawn once for the left and mirrored for the right
foreach {s out wait} {-1 Q Q_WAIT 1 Q_B Q_B_WAIT} {
    # bridge shared source and drain strips on Metal1
    foreach {inner outer} [list 0.98 [expr {$u_input - 0.565}] \
                                [expr {$u_input + 0.565}] [expr {$u_force - 0.565}] \
                                [expr {$u_force + 0.565}] [expr {$u_feedback - 0.565}] \
                                [expr {$u_feedback + 0.565}] [expr {$u_wait - 0.565}]] {
        rect m1 [expr {min($s * $inner, $s * $outer)}] -0.3 [expr {max($s * $inner, $s * $outer)}] 0.3
    }
    set inner [expr {$u_series + 0.52}]
    set outer [expr {$u_top - 0.52}]
    rect m1 [expr {min($s * $inner, $s * $outer)}] [expr {$pmos_y - 0.3}] [expr {max($s * $inner, $s * $outer)}] [expr {$pmos_y + 0.3}]

    # tie the sources to the rings
    set strip [expr {$u_wait + 0.565}]
    set ring [expr {$half_width - 0.08}]
    rect m1 [expr {min($s * $strip, $s * $ring)}] -0.3 [expr {max($s * $strip, $s * $ring)}] 0.3
    set x [expr {$s * ($u_force + 0.415)}]
    rect m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $half_height
    set strip [expr {$u_top + 0.52}]
    set ring [expr {$ring_x - 0.08}]
    rect m1 [expr {min($s * $strip, $s * $ring)}] [expr {$pmos_y - 0.3}] [expr {max($s * $strip, $s * $ring)}] [expr {$pmos_y + 0.3}]

    # take the output from the NMOS drains straight up to the PMOS drain
    set x [expr {$s * ($u_wait - 0.415)}]
    vwire m2 $x 1.3 [expr {$pmos_y - 0.8}]
    pin $out m2 $x [expr {($track_hv + $ring_bottom) / 2.0}]

    # carry the drain node up from the input device and down from the latch device
    set track [expr {$s < 0 ? $track_hv_b : $track_hv}]
    set x [expr {$s * ($u_input + 0.415)}]
    vwire m2 $x 1.8 [expr {$track + 0.15}]
    via 2 $x $track
    set x [expr {$s * ($u_latch + 1.19)}]
    vwire m2 $x [expr {$track - 0.15}] [expr {$jog_y + 0.15}]
    via 2 $x $track
    via 2 $x $jog_y

    # drain node to the feedback pull-down gate, the series gate and the far latch gate
    set x [expr {$s * $u_feedback}]
    vwire m2 $x 1.7 [expr {$track + 0.15}]
    via 2 $x $track
    set x [expr {$s * $u_series}]
    vwire m2 $x [expr {$pmos_y + 1.2}] [expr {$jog_y + 0.15}]
    via 2 $x $jog_y
    hwire m3 $jog_y [expr {$s * ($u_latch + 1.19)}] $x
    set x [expr {-$s * $u_latch}]
    vwire m2 $x [expr {$track - 0.15}] [expr {$pmos_y - 0.32}]
    via 1 $x [expr {$pmos_y - 0.47}]
    via 2 $x $track
    hwire m3 $track [expr {$s * ($u_feedback + 0.1)}] [expr {-$s * ($u_latch + 0.1)}]

    # bring the wait input to its pull-down and its pull-up gates
    set x [expr {$s * $u_top}]
    vwire m2 $x [expr {$pmos_y + 1.2}] [expr {$jog_y + 0.15}]
    via 2 $x $jog_y
    set edge [expr {$s * $wait_x}]
    hwire m3 $jog_y $x [expr {$edge + $s * 0.1}]
    vwire m3 $edge $bottom [expr {$jog_y + 0.1}]
    set x [expr {$s * $u_wait}]
    vwire m2 $x -1.7 [expr {$wait_y - 0.15}]
    via 2 $x $wait_y
    hwire m3 $wait_y $x [expr {$edge + $s * 0.1}]
    pin $wait m3 $edge [expr {$bottom + 0.3}]

    # run the forcing gate down to its pin
    set x [expr {$s * $u_force}]
    vwire m2 $x -0.7 $bottom
    pin [expr {$s < 0 ? "SET" : "CLEAR"}] m2 $x [expr {$bottom + 0.3}]
}

# join the latch sources across the centre and tie them to the ring
rect m1 -0.32 [expr {$pmos_y - 0.18}] 0.32 [expr {$pmos_y + 0.18}]
rect m1 -0.15 $pmos_y 0.15 $ring_top

# tie the tail source to the ring top and bring ENABLE down from one tail gate
rect m1 -0.15 0 0.15 $half_height
vwire m2 -0.415 -2.2 [expr {$wait_y - 0.1}]
vwire m2 0.415 -2.2 -2.9
pin ENABLE m2 -0.415 $wait_y

# IN to its input device and to both inverter gates
set gate_y [expr {$inverter_y + 1.0}]
vwire m2 -$u_input -2.2 $bottom
via 2 -$u_input $gate_y
foreach {x pad} {-1.3 0.195 1.3 0.295} {
    set y [expr {$inverter_y + $pad}]
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.45}]
    via 1 $x [expr {$y + 0.25}]
    vwire m2 $x [expr {$y + 0.25}] [expr {$gate_y + 0.15}]
    via 2 $x $gate_y
}
hwire m3 $gate_y [expr {-$u_input - 0.1}] 1.4
pin IN m2 -$u_input [expr {$bottom + 0.3}]

# IN_B from both inverter drains to the other input device
set join_y [expr {$inverter_y - 2.1}]
set y [expr {$inverter_y - 0.35}]
rect m1 -1.175 [expr {$inverter_y - 0.55}] -0.915 [expr {$inverter_y - 0.015}]
via 1 -1.045 $y
via 1 1.045 [expr {$inverter_y - 0.095}]
vwire m2 -1.045 $y [expr {$join_y - 0.1}]
vwire m2 1.045 [expr {$inverter_y - 0.095}] [expr {$join_y - 0.1}]
hwire m2 $join_y -1.145 [expr {$u_input + 0.1}]
vwire m2 $u_input $join_y -2.2

# tie the inverter sources to their rings and the NMOS ring to the inverter's
rect m1 -1.985 [expr {$inverter_y - 0.175}] -1.685 [expr {$inverter_y - 0.015}]
rect m1 1.685 [expr {$inverter_y - 0.275}] 1.985 [expr {$inverter_y + 0.085}]
rect m1 -2.145 $inverter_y -1.985 [expr {-$half_height + 0.08}]

# label the supplies
pin VSS m1 -2.065 [expr {-$half_height - 0.6}]
pin VDD m1 0 [expr {$ring_top - 0.6}]
pin VDDL m1 1.835 [expr {$inverter_y - 0.095}]

# write the GDS
select top cell
puts "level_shifter: [box values] um"
gds write build/level_shifter.gds
quit -noprompt
