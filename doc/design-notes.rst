Design notes
============

Each entry records a failure met while designing the stage, its cause and the fix. Figures
come from runs with the PDK's models, on the schematic unless an entry names an extraction.

Level shifter too slow at low VDDL
----------------------------------

The first shifter (2/0.45 um pull-downs, 0.5/0.8 um cross-coupled PMOS) took 21 ns to flip at
the slow process with VDD at 3.6 V, VDDL at 0.98 V and -20 C. The 1.2 V input gives the sg13_hv
pull-downs little overdrive, so they barely win against the PMOS pair. The pull-downs were
widened to 4/0.45 um, and the PMOS pair made 0.5/1 um. The shifter now flips in 1.6 ns at
VDDL 1.08 V and in 2.9 ns at 0.98 V on the shifter bench.

Bias stuck at zero current after power-down
-------------------------------------------

With PD released, the wide-swing cascode mirrors in the bias block stayed in their zero-current
state, because every gate line had been pulled to its rail in power-down and nothing forced a
current back in. A start-up NMOS from VDD to VBNC, gated by IREF, was added. It conducts only
while VBNC is low.

Open-loop gain sweep too slow
-----------------------------

A DC sweep of the input difference for the open-loop gain needed gmin stepping at every point
and ran for more than 10 minutes. The stability bench now holds each open-loop copy at
OUTP = 0.3 V and 0.9 V with a slow servo and reads the gain in AC at 1 kHz.

Leakage through the DC-setting resistors
----------------------------------------

The stability bench sets the summing-node DC through very large resistors. At 1 Tohm, junction
leakage at 85 C pulled CMC and the output common mode about 30 mV off. The resistors are now
100 Gohm and noiseless, and the AC sweeps start at 1 kHz.

Operating point at the slow and fast corners
--------------------------------------------

The operating point of the stability and noise benches failed at the slow and fast corners.
Both benches now carry .nodeset lines for the bias lines, CMC and the outputs.

Shifted phases shorted to the sequencer pins
--------------------------------------------

The first whole-stage run held the outputs near 2.0 V and the gain near zero. In the stage
netlist each phase pin (AZ) and its shifted 3.3 V copy (az) had the same name in different
case, and SPICE names are case-blind, so every level shifter's output was tied to its own
1.2 V input pin. The switches saw about 1.2 V gates. The shifted phases are now named
az_h and az_hb, and the sim bench at typical gives a gain of 2.005.

Pixel level drifting in the stretched row
-----------------------------------------

With the 1 Tohm node shunt that lets the operating point solve, the bench pixel's 20 fF
diffusion lost 1.4 pA and drifted 0.3 mV/us, so the stretched row never settled within
0.1% (settle_ns 1213 at typical). A 1 Pohm shunt left the operating point unsolved. The
bench pixel now holds 0.2 pF, the storage node of a large X-ray pixel, which drifts
7 uV/us; settle_ns is 179 at typical.

Operating point lost under mismatch
-----------------------------------

19 of the first 30 pedestal samples failed their operating point. The cause was the bench's
level servo, a voltage-controlled source of gain 1000 around a replica follower. It now
adds the follower's 0.93 V drop as an offset and uses a gain of 100, which leaves about
1 mV of level error; all 30 samples then reach the transient.

d_cosim does not restart
------------------------

The testmode bench ran its two bus starts with alterparam and reset. The Icarus
co-simulation cannot be loaded a second time, so the second run had no sequencer. The
bench now holds two stages on the same phases, one bus starting at 0 V and one at 1.32 V.

Power bench too slow on kit gates
---------------------------------

With the sequencer as kit transistor cells and its clock running, 1.2 us of the stage
takes about 3.5 minutes on one thread, and a 1.95 us power run took 6.7 minutes before it
stopped with a too-small time step on the clock node. The power bench now runs with
``.options klu``, which is right for a transient (KLU breaks only .noise). The same 1.95 us
then ran to its end in 5.0 minutes at typical and gave 0.254 mW (power bench, schematic,
before the amplifier was resized), within the 8 minutes allowed to this one bench.

Operating point before the sequencer's reset
--------------------------------------------

The wake bench at the fast corner and two pedestal samples still failed their operating
point. Before the sequencer's reset reaches the stage, every phase is low, the CMFB loop is
open and the outputs have no defined level. The stage fixture now gives the outputs, the
CMFB control node and the summing nodes start values for the operating point only; the
wake bench at fast then runs (1.29 us).

Guard ring drawn in the thick-oxide tap layers
----------------------------------------------

The first guard ring round the AZ switches and their dummies was drawn in the sg13_hv tap
layers, as the PDK's generator draws the ring of a single device. Magic then wrote a
ThickGateOx strip only as wide as the ring on each side, and the PDK's KLayout deck found
five TGO.f errors (0.86 um minimum width). The ring is now a plain p+ substrate tap, and
each transistor keeps the thick-oxide marker that its generator draws.

Metal spacing at the switch gates
---------------------------------

The gate lines of the switches first met the generators' bottom gate contacts with 0.4 um
Metal2 stubs, which came within 0.12 um of the source and drain pads (16 M2.b errors). The
stubs now have the gate pad's own 0.23 um width. The AZ and AZ_B lines on Metal3 were
0.2 um apart (M3.b) and are now 0.4 um apart.

Layout script stopped at the first pin
--------------------------------------

A procedure named port in layout/sampling_core.tcl replaced Magic's own port command, so
the script failed at the first label and wrote no GDS. The procedure is now named pin.

Output wiring of the extracted core
-----------------------------------

The first drawn core took the output trunks up the array's two sides, about 190 um of
wire from each switch drain to its two Cf units. Each output carried 42 fF of the core's
own wiring, and the sim bench at typical settled in 184.5 ns on the extracted core against
176.0 ns on the schematic. The trunks now rise under the two middle columns straight from
the drains, and each output carries 25 fF. The extracted core still costs 4 to 8 ns of settling against the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Settling
     - Level error
   * - typical
     - 2.0048 / 2.0046
     - 175.9 / 181.1 ns
     - 18.1 / 17.7 mV
   * - slow
     - 2.0053 / 2.0052
     - 167.2 / 171.1 ns
     - 15.3 / 15.0 mV
   * - fast
     - 2.0019 / 2.0016
     - 190.8 / 197.2 ns
     - 21.7 / 21.3 mV
   * - slow_hot
     - 1.9966 / 1.9953
     - 219.6 / 227.8 ns
     - 14.4 / 9.8 mV

Each pair is schematic core / extracted core, from sim bench runs of 2026-12-22 with the
same stage netlist (the core's own wire loads removed). At slow_hot the stage's operating
point fails on the schematic too, and ngspice falls back to a transient operating point.
The settling limit of 200 ns is missed there, at 227.8 ns with the core extracted, and the
170 ns budget for settling (firn-hold architecture, Budgets) is missed at typical and fast.

VDDL-good detector threshold spread
-----------------------------------

The first detector compared VDDL on the gate of a long sg13_hv NMOS against a PTAT current
from a weak-inversion beta multiplier with a 1.4 Mohm rppd resistor. Its release level
spread from 0.860 V to 1.022 V over the corners and crossings (DC sweeps of the leaf), wider
than the 0.85 V to 1.0 V window. The sg13_hv NMOS threshold alone moves about 107 mV between
ss and ff, and the moderate-inversion sense device turned the resistor corners into another
35 to 45 mV. The detector now compares VDDL with a reference made of the emitter-base voltage
of a pnpMPA (1 mV between the corners) and two PTAT steps: a PMOS step from a narrow device in
moderate inversion to a wide one in weak inversion, and the size ratio of the PMOS comparator
pair. Both steps are ratios of like devices, so the PMOS threshold cancels. The release level
now spans 0.878 V to 0.977 V (table below).

Detector bias would not start from a VDD ramp
---------------------------------------------

The first start-up sensed the bias with a chain of eight diode-connected PMOS devices. At ff,
85 C and 3.6 V the chain conducted 9.6 nA, lifted the start-up gate to 0.36 V and moved the
release level 34 mV with VDD. With two more devices in the chain, the bias no longer started
at all on a 2 us VDD ramp, because the chain held the start-up gate at 0.44 V. The start-up
PMOS is now driven by a node that a MIM capacitor holds low through the ramp and that a PMOS
copy of the bias pulls to VDD once the bias runs, so it draws no static current. The same
node blocks the release until the bias has run, because at -20 C the output stage otherwise
released during the VDD ramp with VDDL absent. The bias starts on ramps from 2 us to 1 ms.

Detector comparator output stuck at mid-rail
--------------------------------------------

The PMOS comparator's output can rise only to its tail node, about 1.6 V, so the inverter
behind it drew 4.8 uA with VDDL absent. A common-source NMOS stage with a 6 nA PMOS load now
follows the comparator, and only it drives rail-to-rail logic.

Level shifter too slow at the release level
-------------------------------------------

With VDDL at 0.87 V, the lowest release level, the previous shifter took 41 ns to flip at the
slow corner (level_shifter bench). With the NOR outputs below and the same 0.5/1 um latch
PMOS it took 28 ns, and 59 ns with VDD at 3.6 V (runs of the shifter alone). The input
pull-downs have little overdrive there, and the latch PMOS devices nearly match them. The
latch PMOS devices are now 0.5/2 um, and the shifter flips in 7.5 ns at the slow corner with
VDDL at 0.87 V.

AZ dummies closing before the AZ switches opened
------------------------------------------------

The shifter's outputs came from two inverters, one on each latch node, so on every edge Q_B
followed the fast pull-down side while Q waited for the PMOS side. At the AZ load the
dummies' gates rose through the switches' turn-on band before the main switches' gates fell
through it: 0.44 ns of overlap at typical, 0.45 ns at slow, 0.63 ns at slow_hot and 0.45 ns at
fast (level_shifter bench with the previous shifter, schematic). Each output is now a NOR gate
of its latch node and a wait input, which the stage ties to the other output, so it rises
only once the other has fallen below about 1 V. AZ_B now rises through every level from
0.9 V to 1.8 V 0.12 ns (typical), 0.17 ns (slow), 0.20 ns (slow_hot) and 0.08 ns (fast) after
AZ has fallen through it. The nominal
pedestal at typical, with the core extracted, moved from +0.041 mV to +0.002 mV (pedestal
bench, no mismatch). Over the same 30 mismatch samples, with AZ's outputs plain and then
waiting, the pedestal moved by -0.141 mV in every sample that ran (spread of the shift
0.015 mV): the mean went from -0.08 mV to -0.22 mV and the sigma stayed at 2.09 mV.

Safe state lost to a live input
-------------------------------

With a forcing pull-down alone, a shifter whose input still drove the other latch node held
both nodes low, and its NOR outputs then kept their last state. At the fast corner with VDD at
3.0 V, VDDL falling through 0.7 V left a SET shifter with Q low and a CLEAR shifter with Q
high (vddl_detector bench, safe_errors 1). At fast_wcs the same fight stopped the run at
8.2 ms with a too-small time step, and the bench still printed figures from the part that
had run, so it now fails when the run ends early. Both input pull-downs of each shifter now
return through one NMOS that HOLD_B turns off while the safe state is forced, and the
detector bench runs to its end with no error at every corner and crossing.

Operating point with the detector in the stage
----------------------------------------------

With the detector in the stage, the nominal pedestal bench lost its operating point at
typical, the sim bench lost it at slow_hot, and 9 of 30 pedestal mismatch samples gave no
value, against 2 of 30 without the detector. Inside gmin stepping HOLD is released late,
when the stage is already stiff, and all ten shifters flip at once. With the detector's
outputs taken to fixed sources, every one of these converged. The stage fixture now gives
HOLD, HOLD_B and the shifters' latch nodes and outputs start values for the operating
point, and the sim bench at every corner and the testmode bench converge by gmin stepping.
Start values on the detector's own nodes made it worse: they are nanoampere nodes whose
levels move with temperature, and at slow_hot a start value 0.1 V off failed the operating
point outright. The pedestal mismatch run still loses 7 of its 30 samples, and 6 more
converge only through the transient operating point. This is open.

Power-on bench start and run time
---------------------------------

No operating point exists for a stage whose rails are at 0 V while the bench's own sources
are up, so the poweron bench starts every node at 0 V (uic) and the bench references at their
values. The resistors of the bench sources still carry a 2 uA spike in the first
nanoseconds, so the stages' rails start at 0.2 us and the figures begin at 0.1 us. The first
run took 6.8 minutes. With KLU, the clock source idle until the reset is released (its edges
forced a time step every 25 ns) and the reset released at 23 us, it takes 2.7 minutes at
typical.

CMFB common mode moved by the dummy timing
------------------------------------------

With every shifter's outputs waiting for each other, so that every dummy closed after its
main switch opened, the held outputs' common mode at typical fell from 0.583 V to 0.568 V.
The sim bench's level error rose to 40.6 mV at typical, 30.5 mV at slow and 52.5 mV at fast,
against 30 mV. Runs with the previous shifter on one phase at a time placed the cause on
CMR2 (19.0 mV with it on the previous shifter, 38.4 mV with CMR1 on it). CMR2 refreshes the
CMFB capacitor between REFP (to VCM) and CTLP (to VCMB), but only CTLP carries a dummy. When
both switches kicked the capacitor, the two kicks cancelled across it; with the dummy
working, the kick on CTLP is cancelled and the one on REFP remains. The shifter's wait
inputs are therefore pins, and the stage ties CMR2's to VSS, so its outputs are plain
inverters and CMR2 keeps its previous timing. The level error is then 14.6 mV at typical,
10.6 mV at slow and 18.8 mV at fast. The resized amplifier has dummies on all four refresh
plates, but CMR2 with waiting outputs still put the common mode 12 to 16 mV low (section
"Common mode with the waiting shifters"), so it keeps its plain outputs.

VDDL-good detector figures
--------------------------

The table gives the detector's levels and current from the vddl_detector bench (schematic,
2026-12-22). VDDL ramps at 0.1 mV/us, which shifts each level by about 3 mV in the direction
of the ramp. The current is over both rails of the detector alone, with VDDL at the corner
value, and in parentheses with VDDL absent. The crossings come from benches/crossings.toml
(make crossings) and are not part of CI.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Release (V)
     - Assert (V)
     - Current (uA)
   * - typical (tt, 3.3 V, 27 C)
     - 0.927
     - 0.869
     - 0.054 (0.060)
   * - slow (ss, 3.0 V, -20 C, wcs)
     - 0.941
     - 0.890
     - 0.033 (0.036)
   * - slow_hot (ss, 3.0 V, 85 C, wcs)
     - 0.883
     - 0.816
     - 0.059 (0.064)
   * - fast (ff, 3.6 V, 85 C, bcs)
     - 0.932
     - 0.865
     - 0.102 (0.111)
   * - fast_hot_low (ff, 3.0 V, 85 C)
     - 0.930
     - 0.863
     - 0.099 (0.109)
   * - fast_cold_high (ff, 3.6 V, -20 C)
     - 0.974
     - 0.923
     - 0.056 (0.062)
   * - typical_cold (tt, 3.3 V, -20 C)
     - 0.954
     - 0.903
     - 0.041 (0.046)
   * - typical_hot (tt, 3.3 V, 85 C)
     - 0.902
     - 0.835
     - 0.074 (0.081)
   * - slow_bcs (ss, 3.0 V, -20 C, bcs)
     - 0.977
     - 0.926
     - 0.055 (0.061)
   * - fast_wcs (ff, 3.6 V, 85 C, wcs)
     - 0.878
     - 0.812
     - 0.060 (0.066)

Power-on and start-up figures
-----------------------------

The poweron bench runs two stages from one sequencer, one with VDD first and VDDL 10 us
later and one with VDDL first, then the wake and one full-scale row. The startup bench
ramps VDD in 0.2 us with PD low and reads the time from the end of the ramp until every
bias line stays within 1% of its final value. All runs are on the schematic with the core
extracted, 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest output before reset (V)
     - VT1, VT2 current (uA)
     - First row, VDD first / VDDL first (mV)
     - Bias settled (us)
   * - typical
     - 0.600
     - 0.089
     - 14.8 / 14.7
     - 0.39
   * - slow
     - 0.634
     - 0.202
     - 11.3 / 11.4
     - 0.41
   * - slow_hot
     - 0.600
     - 0.060
     - 10.0 / 11.2
     - 0.46
   * - fast
     - 0.600
     - 0.047
     - 18.7 / 18.6
     - 0.38

The startup bench also gave 0.37 us at typical and -20 C, 0.42 us at typical and 85 C and
0.34 us at fast and -20 C. The largest test-voltage current is a spike while VDD passes
0.8 V with VDDL present, before the detector's output can follow VDD. Each poweron run takes
2.2 to 2.5 minutes. With the detector in, the sleep bench gives 1.50 uA at the fast corner,
against 1.39 uA without it.

These figures were made with the first cut's amplifier. With the resized amplifier the
first-row error is 1.72 / 0.31 / 0.23 / 3.43 mV at typical, slow, slow_hot and fast and the
bias settles in 0.31 to 0.35 us (section "Power-on bench lost at fast" and the README).

Amplifier sizing from kit pair runs
-----------------------------------

The first cut's input pair (600/0.4 um) gave the amplifier an offset sigma of 1.68 mV over
24 seeds in unity gain (an offset bench whose common-mode loop was an ideal controlled
source; it is no longer in the project, because no ideal amplifier may stand in for a part
of the IP), and the 30-sample pedestal was 5.58 mV against 5 mV.
The kit's hv PMOS mismatches worst at its minimum length. Its mismatch model also draws the
length and width offsets once for each instance, however many fingers the instance has, so
a wide device drawn as one instance keeps the error of a single finger. Every matched device
is therefore drawn as repeated unit instances, as the layout places them in common centroid.

The pair runs below (``make pairs``, diode-connected pairs, mos_tt_mismatch, 27 C,
200 fixed seeds) set the sizes. The last column is the current mismatch that a pair puts on
its folding node, which the input pair's transconductance divides into an input offset.

.. list-table:: Pair runs, 200 seeds, at the amplifier's currents
   :header-rows: 1

   * - Pair (W/L um, instances)
     - Current
     - sigma of delta VGS
     - gm/ID
     - Gate capacitance
     - Current mismatch
   * - PMOS 600/0.4, 1 (first cut)
     - 36 uA
     - 1.51 mV
     - 22.1
     - 417 fF
     - 1201 nA
   * - PMOS 300/0.8, 1
     - 36 uA
     - 0.70 mV
     - 16.5
     - 563 fF
     - 414 nA
   * - PMOS 300/0.8, 4 (input pair)
     - 36 uA
     - 0.48 mV
     - 16.5
     - 566 fF
     - 284 nA
   * - PMOS 300/1.0, 4
     - 36 uA
     - 0.43 mV
     - 15.5
     - 735 fF
     - 238 nA
   * - PMOS 400/1.0, 4
     - 36 uA
     - 0.37 mV
     - 16.8
     - 936 fF
     - 223 nA
   * - NMOS 400/1, 1 (first cut's size)
     - 44 uA
     - 0.51 mV
     - 22.1
     - 689 fF
     - 496 nA
   * - NMOS 176/1, 11
     - 44 uA
     - 0.72 mV
     - 18.0
     - 360 fF
     - 570 nA
   * - NMOS 352/2, 11 (sinks)
     - 44 uA
     - 0.38 mV
     - 17.3
     - 1525 fF
     - 284 nA
   * - NMOS 528/3, 11
     - 44 uA
     - 0.24 mV
     - 17.2
     - 3470 fF
     - 181 nA

With the input pair's 594 uS a side, the chosen pair and sinks give 284 and 284 nA, an
input offset sigma of about 0.68 mV. That offset bench measured 0.64 mV over 24 seeds.

The input pair is 4 units of 75/0.8 um a side and the sinks are 11 units of 32/2 um a side.
Longer sinks match better and give more output resistance, but their gate load on VBN and
CMG slowed the bias after power-down (see below), so L stops at 2 um.

The amplifier draws 88 uA (a 72 uA tail and two 8 uA top sources) and the bias block 48 uA,
137 uA in all from VDD at typical, or 0.45 mW at 3.3 V.

Kit mismatch of a wide device
-----------------------------

A 300/0.8 um PMOS pair mismatched 0.70 mV as one 30-finger instance and 0.48 mV as four
75 um instances at the same current. The model's length and width offsets are absolute and
drawn per instance. The matched devices of the amplifier and the bias replicas are repeated
instances of one unit, and every PMOS current source uses fingers of the 2 um bias unit.

Operating point lost in the CMFB gate resistor
----------------------------------------------

With the longer devices the amplifier's operating point failed at the slow corner (gmin and
source stepping both failed). The 1 kohm rppd between the sense node and the steered sinks'
gates printed vmax warnings from its r3_cmc model while Newton searched, and an ideal 1 kohm
in its place converged at once. The resistor filtered nothing useful (a 1 ns time constant)
and only gave the stability testbench a place to break the common-mode loop. It is removed.
The sense node (CMC) and the steered gates (CMG) are now separate pins, joined in the stage,
and the stability testbench injects between them.

Operating point of the stage benches under mismatch
---------------------------------------------------

Ten of the 30 first-cut pedestal samples fell back to ngspice's transient operating point,
and two of them (18 and 26) then failed. The ADC hold capacitors float behind their open
transmission gates at the operating point. The stage fixture gives them, and the test
capacitor's bottom plate, start values. The sim bench at fast and slow_hot still fell back
until the level servos, their replica columns and the column got start values on the first
row's levels; a start value on the pixel diffusion made it worse and is not used. Every
sim, wake, pedestal and testmode run and the sleep bench at fast now converge by dynamic
gmin stepping, with no fallback, and all 30 pedestal samples give a value.

Open-loop copies in the stability testbench
-------------------------------------------

The open-loop copies were held at 0.3 V and 0.9 V by a servo of gain 10 around the
amplifier. They now sit in unity gain with a DC level shift in the feedback, so that one
output rests at 0.28 V, and take their AC input through 1 F. A first version fed back through
1 GH inductors and its operating point failed at every corner. The feedback is a noiseless
1 Gohm resistor, which converges directly and leaves the loop open above 1 Hz. The bench
checks the copies' output swing and prints their lowest output (open_loop_low_v), which the
common-mode balance moves a few millivolts from 0.28 V.

VBPC diode left too much source headroom
----------------------------------------

The 1/8 um VBPC diode at 4 uA stood 2.2 V below VDD, so the top and tail sources had 1.3 V
of drain voltage. With the longer input pair at the slow corner the tail stack ran out of
room and the operating point failed. The diode is now 4/8 um at 8 uA, which leaves the
sources 0.6 to 0.75 V, just above their saturation voltage.

Mirror ratio of the PMOS sources
--------------------------------

The 24/5 um tail drawn as 2 fingers carried 46.5 uA where 12 bias units (2/5 um) give
48.3 uA, and the output common mode sat 8 mV low. Narrow-width effects differ between 12 um
and 2 um fingers. Every PMOS source is now drawn in 2 um fingers, and the common mode at
the operating point is within 2.5 mV of 0.6 V at every corner.

Output common mode after wake
-----------------------------

The common mode must be right when CLAMP releases, because the sense capacitors keep
whatever the clamp left on them and each refresh removes only a third of an error. With
3 um sinks the VBN line took about 0.4 us to rise. The PMOS sources came up
first, the input pair drove the folding nodes to 3 V, and they recovered only after the clamp
had released (the first row's common mode was 30 to 60 mV off). The IREF mirror is now at
0.25 uA/sq so the bias restarts quickly, the VBP, VBPC, VBNC and VCMB branches carry 8 uA
and VBN 16 uA, and the sinks are 2 um long. A VCMB replica split between VBN and its own
diode overshot by 80 mV while VBN rose, so VCMB is a plain diode built as VBN's.

Common-mode offset from CMR2
----------------------------

At every CMR2 edge the stored VCM - VCMB on the refresh capacitors moved by -10 mV. CMR2_B
rises about 0.4 ns before CMR2 falls at the switches, so the dummies take their charge from
VCM and VCMB instead of from the plates, and the main switches' charge lands on the floating
plates (both dropped by 0.28 V). The refresh capacitors are now 100 fF on 0.6/0.45 switches
with 0.3/0.45 dummies on all four plates, a quarter of the first cut's sensitivity. The
overlap itself is the level shifter's (design review R21).

With these changes and those above, the held common mode is within 4.3 mV of 0.6 V in
every sim row at every corner (2.4, 1.3, 1.0 and 4.3 mV at typical, slow, slow_hot and
fast), printed as sim.output_cm_error_mv. Those figures were made with the shifters of the
time, whose outputs overlapped; with the waiting shifters the fast corner moved to 5.8 mV
(next section but one).

Open-loop gain at the lowest output
-----------------------------------

At a 0.28 V output and 85 C the NMOS cascode and sink share 9 UT of drain voltage. Both sit
near the edge of saturation, their output resistance falls with exp(VDS/UT), and the common-
mode loop makes the differential gain follow the low side. Longer sinks and cascodes, a
larger share of the tail in the sink current, and a folding node placed at the gain's
optimum (the VBNC diode keeps it within 0.5 dB of the best at every corner) all help, but none reaches
66 dB at the hot corners. The best figures are in the table, at the VBNC that the bias
gives unless noted.

.. list-table:: Open-loop gain with one output at 0.28 V, schematic, stability bench
   :header-rows: 1

   * - Attempt
     - typical
     - slow
     - slow_hot
     - fast
   * - First cut (200/1 um sinks, 30 uA tail)
     - 66.6 dB
     - 69.2 dB
     - 58.3 dB
     - 61.5 dB
   * - Sinks 48/3 um, cascodes 128/1 um, 48 uA tail, best VBNC
     - 68.0 dB
     - not run
     - 63.1 dB
     - 63.1 dB
   * - Sinks 64/4 um, cascodes 128/1 um, 48 uA tail
     - 68.1 dB
     - not run
     - 64.2 dB (best VBNC)
     - 64.0 dB
   * - Final (sinks 11 x 32/2 um a side, 72 uA tail)
     - 66.6 dB
     - 68.7 dB
     - 61.9 dB
     - 62.4 dB
   * - Final, one output at 0.30 V, best VBNC
     - not run
     - not run
     - 64.7 dB
     - 64.7 dB

The 4 um sinks were dropped for the wake settling above and the 3 um ones for the same
reason. The closed-loop gain that the sim bench measures stays within 0.3% of 2 at every
corner. Reaching 66 dB at 85 C would need the NMOS cascodes gain-boosted, which is not
done. The row carries out_of_reach in signoff/firn_hold.toml with the records of the three
sizings (doc/records/open_loop_gain_attempt1.csv to attempt3.csv) and stays pending.

The closed loop shows little of the missing gain. At slow_hot, in the signoff run with
sampling_core, amplifier and level_shifter extracted, the held difference over the input is
2.0013 in the 0.15 V row and 2.0007 to 2.0010 in the three 0.30 V rows (sim bench, held
values printed to 0.1 mV), so the gain falls by well under 0.1% at full scale. With the
amplifier extracted the open-loop gain is 62.2 dB at slow_hot and 62.7 dB at fast.

Settling and pedestal attempts
------------------------------

Settling (sim.settle_ns) and the 30-sample pedestal, schematic, 2026-12-22 and 2026-12-23:

.. list-table::
   :header-rows: 1

   * - Attempt
     - typical
     - slow
     - slow_hot
     - fast
     - Pedestal
   * - First cut (30 uA tail, 600/0.4 um pair)
     - 176.5 ns
     - 168 ns
     - operating point failed
     - 191 ns
     - 5.58 mV, 28 of 30 samples
   * - 48 uA tail, 4 x 75/1 um pair, 48/3 um sinks
     - 168.6 ns
     - not run
     - 205.4 ns
     - not run
     - not run
   * - 64 uA tail, 4 x 75/0.8 um pair, bias at 8 uA
     - 137.1 ns
     - 129.6 ns
     - 168.1 ns
     - 147.6 ns
     - not run
   * - 72 uA tail (final amplifier)
     - 131.3 ns
     - 123.1 ns
     - 157.7 ns
     - 142.5 ns
     - not run
   * - Final, bench pixel reset from a well on its level
     - 122.1 ns
     - 118.0 ns
     - 152.5 ns
     - 129.2 ns
     - 2.11 mV, 30 of 30 samples
   * - Merged with the waiting shifters, 0.4 um CMC dummies (signoff run, 2026-12-23)
     - 127.3 ns
     - 122.8 ns
     - 160.3 ns
     - 135.6 ns
     - 1.69 mV, 30 of 30 samples

On the amplifier before the merge, ``make mc`` (200 fixed-seed samples, -j 2, run on
2026-12-23 in 73 minutes) gave a pedestal
of -0.02 mV mean and 0.68 mV sigma, 2.05 mV as abs(mean) plus three sigma. All 200 samples
reached their transient without the fallback; none failed. The column step stayed within
-0.13 to +0.12 mV.

On the merged design (waiting shifters, 0.4 um CMC dummies), ``make mc JOBS=7`` on
2026-12-23 took 38 minutes on 8 cores and gave a mean of +0.10 mV and a sigma of 0.66 mV,
2.07 mV as abs(mean) plus three sigma, with every one of the 200 samples giving a value and
none taking the transient fallback. The column step stayed within -0.16 to +0.14 mV.

The first cut slewed on its 10 uA top sources and then settled with a 21 ns time constant.
The final amplifier slews on its 8 uA top sources for about 40 ns and then settles with a
time constant of about 12 ns at typical and 17 ns at slow_hot.

Bench pixel not reset before the first row
------------------------------------------

With PIXEL_RESET high through power-down and wake, the first sim row's column still sat at
0.06 V instead of 0.35 V. The pixel's PMOS reset switch had its well on VDD, so with its
source near 1.3 V its threshold rose to about the gate drive, and the 0.2 pF diffusion crept
up from 0 V through the whole wake. The reset and transfer switches now have their well on
the reset level, the highest level the diffusion sees. The first row's column sits at
0.355 V, and every row reaches its levels within 5 mV.

Pedestal row with two diffusion levels
--------------------------------------

The pedestal bench set both diffusion levels from two level servos on the same target. Their
replica followers mismatch, so the column moved by up to 11.7 mV between the two samples,
and the zero-input bound had been widened to 30 mV. The pedestal bench now feeds one level to
both switches (pixel_column_level). The column step from AZ opening to SAMPLE falling is
-0.09 to +0.11 mV over the 30 samples, it is printed as pedestal.column_step_mv, and the
bound is back at 3 mV.

Common mode with the waiting shifters
-------------------------------------

With the shifters whose outputs wait for each other in the stage and the resized amplifier,
the CI run of 2026-12-23 found the held common mode 5.84 mV low at fast (limit 5 mV, project
row output_common_mode); its first row sat lowest (0.5942 V) and later rows rose towards
0.597 V. The waveform put the step at CMR1 closing: the common mode fell by 8 mV within
100 ns of it in every row and rose again when CMR1 opened. The runs, all with the sim
bench at fast on the schematic with the core extracted (held common mode error of the worst
row):

.. list-table::
   :header-rows: 1

   * - Change
     - fast
     - typical
   * - as merged (CMR2 plain, 0.3/0.45 dummies on CMC)
     - 5.84 mV
     - not run alone
   * - CMR2 waiting as well, now that its refresh pair has dummies on all four plates
     - 15.9 mV
     - 12.4 mV
   * - CMR1 plain
     - 5.84 mV
     - not run
   * - CLAMP plain
     - 5.07 mV
     - not run
   * - extra 0.3/0.45 dummies on CTLP and CTLN, gated by CMR1_B
     - 17.2 mV
     - 12.5 mV
   * - CMC dummies 0.2/0.45
     - 8.46 mV
     - 5.50 mV
   * - CMC dummies 0.4/0.45
     - 3.23 mV
     - 2.03 mV

Every change moved the common mode down except a wider CMC dummy, and the dummy's width
moves it by about 2.6 mV for each 0.1 um at fast. The kick at CMR1 closing is not only the
channel charge of the switches that join CMC and CTL: the refresh capacitors' floating
plates and the gate of CMG take part, and the runs, not a charge count, set the size. The
CMC dummies are now 0.4/0.45 um, and the held common mode is 2.03, 1.29, 1.27 and 3.23 mV
low at typical, slow, slow_hot and fast, with the first row no longer the worst. CMR2
keeps its plain outputs.

Power bench lost at a clock edge
--------------------------------

After the resized amplifier and the waiting shifters were merged, the power bench (sequencer
on kit transistor cells, Gear, reltol 1e-3, KLU) stopped at typical with "timestep too
small" at a clock edge, 1.7 us into the run, and gave no value. The runs at typical, each
ended at a clock edge: Gear with reltol 1e-4 at 1.80 us, Gear without KLU at 1.80 us, Gear
with abstol 1e-10 at 1.55 us, Gear with a 1 ns step limit at 0.25 us, Gear with gmin 1e-10
at 1.70 us, Gear with a 0.5 ns print step at 1.60 us, trapezoidal integration at 1.75 us
(though it ran, 0.483 mW, on the amplifier with 0.3 um CMC dummies), and Gear with the pixel's level servos replaced by fixed levels behind 500 ohm at 0.50 us.
The same bench with the sequencer as its d_cosim model ran (0.464 mW). The nodes named at
the failures were the clock's (the source, the fixture's and2_1 and its output), and that
one and2_1 drove the clock pins of every flip-flop and the clock gate of the sequencer on
kit cells. With a kit buf_4 between them, as a clock tree would have, the bench ran with
Gear and KLU in 6.6 minutes and with trapezoidal integration and KLU in 5.3 minutes (both
with seven other runs on the machine), each giving 0.484 mW at typical against 0.6 mW. It
keeps trapezoidal integration for the time.

The buffer stands for the chip's clock distribution up to the sequencer's CLK pin, so it
sits on the bench's 1.2 V rail like the fixture's and2_1. On the stage's VDDL it had put the
sleep bench, with the clock running, at 2.30 uA at fast against 2 uA; on the bench's rail
the sleep bench gives 1.49 uA and the power bench 0.483 mW at typical. A clock tree that the
sequencer's own flow adds inside the IP will add its current to both rows.

Power-on bench lost at fast
---------------------------

In the CI run of 2026-12-23 the poweron bench stopped at fast 13 ns into the run ("timestep
too small" on the bench pixel's diffusion). The run starts with every node at 0 V, and each
bench column's level servo, a gain of 100 on the column's error, then drove its diffusion
level towards 70 V. The servos and their replica columns now start on their levels
(1.68 V and 1.38 V for the 0.75 V and 0.45 V targets), and the bench ran at fast with the
highest output 0.600 V, 0.05 uA from the test voltages and a first-row error of 6.0 mV.

With the CMC dummies widened (section "Common mode with the waiting shifters") the same
bench failed again at fast, now at its first time point, on the VDDL-good detector's pnp
(stage a). Runs at fast, all from every node at 0 V: a 5 ns step limit, KLU off, gmin
1e-11 with abstol 1e-11, an rshunt of 10 Gohm and trapezoidal integration each failed at the
same point. Starting instead from the operating point with both stages' rails at 0 V ran at
typical, fast and slow_hot but lost the operating point at slow (-20 C), with or without
gmin 1e-10. In all of them the bench's own rails stood at their full value at t = 0 while
every node sat at 0 V. The bench's rails now rise from 0 V in the first 0.1 us, as at a real
power-on, and the run starts with every node at 0 V again; that run passed its first time
point at fast. At fast it gives the highest
output 0.600 V while VDDL is absent, 0.05 uA from the test voltages and a first-row error of
3.4 mV.

Bench run time in CI
--------------------

In the CI run of 2026-12-23 on a clean clone (8 cores, eight runs side by side), the sim
bench took 183 to 194 s at one corner and the testmode bench up to 182 s, against the
3 minutes that any bench but the power bench may take. With KLU, which the tool notes give
as right and faster for a transient, a run of sim and testmode at the four corners, eight
runs side by side, took 163 to 174 s for sim and 140 to 158 s for testmode, with the same
figures to the third digit (gain 2.0018 / 2.0001 / 1.9996 / 2.0035, settling 128.0 / 123.1
/ 160.4 / 135.5 ns). The sim, testmode and wake benches now use KLU. The power bench took
346 s in that CI run, within its 8 minutes.

The next CI run, with KLU, still took 180 s for sim at fast and 188 s for poweron at
typical. Alone on the machine the two took 154 and 158 s. Runs of one corner each, alone:

.. list-table::
   :header-rows: 1

   * - Change
     - Run time
     - Figures
   * - sim at fast, reltol 1e-4 to 2e-4
     - 124 s
     - settling 135.43 ns (135.54), level error 3.219 mV (3.228)
   * - sim at fast, print step 2 ns to 10 ns
     - 147 s
     - settling 142.3 ns: the coarser step moved the figure, not taken
   * - poweron at typical, reltol 1e-4 to 1e-3
     - 108 s
     - first row 1.62 mV (1.72); lost at slow_hot 57 ns into the run, not taken
   * - poweron at typical, print step 5 ns to 20 ns
     - 127 s
     - first row 1.73 mV (1.72)

The sim bench now runs with reltol 2e-4 (at the four corners, side by side with four other
runs: 2 minutes, settling 128.1 / 123.1 / 159.5 / 135.4 ns), and the poweron bench with a
20 ns print step (134 to 142 s at the four corners with seven other runs, figures within
0.03 mV of the 5 ns step).

Held gain above the capacitor ratio
-----------------------------------

The sim bench gives a gain of 2.0018 at typical and 2.0035 at fast, while the extracted
core's Cs/Cf is 1.9995 to 2.0000 and a finite loop gain can only take the gain below it.
The first model, Cs/Cf/(1 + 1/(A·beta)) with beta from the capacitances, gave 1.9968 at
typical. Two causes were found in the sim bench's waveforms (typical, extracted core):

* The amplifier's own outputs, read 3 ns before SAMPLE falls, give a gain of 1.9955. The
  held outputs give 2.0018, so the column ADC adds 0.32%. Its transmission gate takes
  channel charge that depends on the level at which it opens, and the hold step grows
  with the output (1.86 mV at a 0.6 V output at typical, 2.66 mV at fast, model bench).
* The amplifier's input-to-output capacitance (0.29 fF at mid swing, 0.44 to 0.65 fF
  with one output at 0.3 V) adds to Cf. With it, the model's error at mid swing matches
  the amplify loop gain of 513 that the stability bench and the model bench measure.

The model now carries both, each from its own block simulation, and agrees with the short
stage run within 0.016% at the four CI corners (model bench, doc/records/model_agreement.csv).
The circuit is unchanged, because the gain row is met with 1.4% to spare.

Operating point of the model's amplify copies at fast
-----------------------------------------------------

The amplify copies of the model bench's loop deck first took their CMC level from a servo
of gain 1 through 100 Gohm, as the stability bench does. At fast the operating point failed
(gmin and source stepping) and the transient started with both outputs near 0.91 V, so the
hold-step copies spanned 6 mV instead of 0.6 V and the bench stopped. The servo now has a
gain of 100 through 1 Gohm in every model deck. The copies then converge at every corner
with the common mode within 1 mV of 0.6 V, and the open-loop gain at typical moved by 0.02%
at mid swing and 0.3% at a 0.6 V output.

Model fit at slow and 0 C
-------------------------

The first make model-temperature run gave a model gain of 1.847 at slow and 0 C against
2.000 at -20 C and 27 C. The operating point of the amplifier deck had failed (a singular
matrix at the open-loop outputs, then failed source stepping), ngspice carried on with
its AC analysis and exited 0, and the fit read a feedback capacitance of 40.9 fF at every
output. The model bench now fails any block run whose log reports failed source stepping,
an aborted simulation or an error, and the amplifier deck starts each copy's outputs at
their level. The deck then converges at slow and 0 C (open-loop gain 72.0 dB at mid swing),
and the typical corner's fit is unchanged to the printed digits.

Model amplifier deck at slow and -20 C
--------------------------------------

Once the amplifier deck started each copy's outputs at their level, the model bench failed
at slow and -20 C: with KLU, the operating point of the nineteen amplifier copies stopped on
a singular matrix and gmin and source stepping both failed. Without KLU the same deck
converges by dynamic gmin stepping in 21 s, and at typical it gives the same open-loop gains
and feedback capacitances to six digits as with KLU. The deck now runs without KLU.

Model linearity not measured in CI
----------------------------------

The first CI run with the model bench printed linearity_mv = 0.020055 at slow, and signoff
left the stretch row unmeasured, because a figure that small against a 2 mV limit looks
like one printed without its unit's prefix. The model's deviation from a line really is
about 20 uV at slow, so the model bench now lists linearity_mv under as_printed. The bench
rerun at slow then gave 0.0201 mV, met.

Common-mode memory after over-range rows
----------------------------------------

A band of eight rows with the pixel fully discharged (reset level 0.75 V, column down to
0.11 to 0.15 V, so reset minus signal is 0.60 to 0.64 V) drove one output to about 0.08 V,
where the NMOS cascode and sink are in triode, and the common-mode loop lost its hold of
that side. The CMFB refreshed in cycles 7 to 11, in the amplify phase, so each band row
stored its clipped common mode on the sense capacitors. At fast the held common mode of the
zero row after the band was 0.542 V, 58 mV low, and each band row added to it (over-range
bench, schematic leaves, core extracted).

CMR1 now refreshes in reset, while AZ holds both outputs at the common mode, and CMR2
recharges the refresh capacitors in the amplify phase and through the wake count. With CMR1
in cycles 1 to 4 the zero row sat 5.42 mV low at fast (5.66, 3.78 and 4.74 mV at typical,
slow and slow_hot), because the refresh closed 50 ns after the pixel's reset switch had
opened and the common mode was still ringing from the band row. CMR1 in cycles 2 to 5 opens
with AZ and left 1.12 mV at fast. The sim bench's held common mode at fast moved from
3.22 mV to 2.50 mV with it.

High output of an over-range row
--------------------------------

With one output clipped, the differential loop pulls the other output up to about its
partner plus twice the input, and only the CMG-steered sinks pull back. At fast the high
output reached 1.3228 V with two of the eleven sink units a side on CMG (over-range bench,
CMR1 in cycles 2 to 5), against the column ADC's 1.32 V. Three units a side on CMG and
eight on VBN, the same 22 units, keep it at 1.310 V at fast (1.288, 1.261 and 1.281 V at
typical, slow and slow_hot), and the zero row's common mode within 0.65 mV at fast. The
stability bench at fast and slow_hot gave the same loop and common-mode phase margins as
before (68.0 and 80.1 degrees at fast).

.. list-table:: Over-range attempts at fast, over-range bench, schematic leaves, core extracted
   :header-rows: 1

   * - Attempt
     - Highest output
     - Zero row common mode error
   * - First cut (CMR1 in cycles 7 to 11, two CMG units)
     - 1.27 V
     - 58 mV
   * - CMR1 in cycles 1 to 4
     - 1.3229 V
     - 5.42 mV
   * - CMR1 in cycles 2 to 5
     - 1.3228 V
     - 1.12 mV
   * - CMR1 in cycles 2 to 5, three CMG units a side
     - 1.3101 V
     - 0.65 mV

The bench pixel's PMOS transfer switch stops the diffusion near its threshold, so the
column does not reach 0 V. A column that did would ask for more than 1.32 V on the high
side, because the output follows the input until the pair is fully steered.

Level shifter layout
--------------------

The kit's generators drew the 1.2 V inverter's minimum devices (0.3 and 0.5 um wide, 0.13 um
long) with vias and tap rings that broke the Via1, metal spacing, metal area and
implant-to-gate rules. They are drawn without vias, with the ring pulled back, and with
vias of their own on widened Metal1. On the 2 um latch PMOS the generator's Metal2 gate pad
came 0.2 um from the drain's Metal2 (M2.b), so its gate and source get one Via1 each in
place of the generator's strips. The generator does not join the two outer drains of the
two-finger tail, and LVS split COMMON into two nets until a Metal3 link joined them. Along
the PMOS ring's top the thick-oxide marker was 0.84 um wide (TGO.f), so both rings' diffusion
is 0.4 um wide.

The drawn shifter is 21.0 x 17.4 um. Q and Q_B carry 1.904 and 1.918 fF of their own metal,
HV and HV_B 4.538 and 4.540 fF, and the dummy timing at the AZ load is 0.0741 ns at fast on
the extraction against 0.0773 ns on the schematic (level_shifter bench).

Merged fingers
--------------

A test cell of one 8-finger PMOS and one 5-finger NMOS, merged into one device each with w
and ng summed, gave the per-finger netlist's drain current and gate capacitance to seven
digits, but 1.7 to 3.1% more drain capacitance at the four corners. The kit's gate
resistance grows with ng, and the extra resistance shows in the drain admittance. Each group
is now written as one finger with m, which matched every figure (layout/merge_fingers.py
--multiplier, the Makefile's default).

Amplifier layout
----------------

With its gate bars joined, the kit's MOS generator draws the Metal2 gate bar 0.15 um from
the strips' Metal2, which gave 1180 M2.b errors. The amplifier's devices are drawn without
gate vias, with Via1 and Via2 patches that grow away from the device. The one-sided gate
contact of the 0.3 and 0.4 um CMFB switches sat 0.16 um from the terminal Metal1 (M1.b), and
their terminal pads were under the Metal1 area (M1.d), so their gate contacts are moved out
to 0.32 um and the terminals get Metal1 patches.

The generator's full-length strip Metal2 and unmirrored straps first gave each folding node
167 fF of wiring. Shorter strip vias and straps mirrored about the centre line cut it to
142 fF and gave 1.2 degrees of loop margin back.

The first extraction held the stage's output common mode 5.62 mV from 0.6 V at fast (sim
bench), against 3.22 mV with the schematic amplifier. A CTL bus ran beside the CMC bus,
about 2.6 fF a side, and CTLP and CTLN float while CMR1 is open. The buses are now ordered
CTL, VCMB, CMC, VCM, REF, OUT, so static lines separate the floating ones, and CMC stops at
its own switches. The coupling fell to 0.57 fF a side and the error to 2.45 mV at fast.

Sinks do not fit as three rows of eight within the core's width, because a 32/2 um unit is
12.2 um wide. They are four rows of six with a one-finger dummy at each row end. With an
odd number of units on each side no exact common centroid exists, and the VBN groups sit
0.11 of a pitch apart in x.

Operating point of the per-finger amplifier
-------------------------------------------

On signoff's per-finger extraction (268 active fingers and 50 dummy fingers) the amplifier's
loop bench lost its operating point at the slow corner. Gmin and source stepping failed
with NaN on the bias block's nodes, and the transient fallback left the outputs at 1.37 V.
Start values on the tail, the folding nodes and the outputs, colder bias start values, KLU,
a node shunt and more iterations did not help. The same bench on the merged extraction (37
devices, every capacitor kept) converges at every corner, so the amplifier's own row and
every stage bench use the merged netlist.

Common mode of the first row with the amplifier drawn
------------------------------------------------------

With the amplifier extracted, the first row after the wake held its common mode 5.3 mV above
0.6 V at slow_hot (sim bench, sampling_core, amplifier and level_shifter extracted), and the
error fell by about a quarter each row after it. The clamp holds CMC on VCMB through the wake
count and CMR2 charges the refresh capacitors to VCM - VCMB, so both store VCMB as it is
when the clamp releases. The amplifier's own bias-line metal (about 224 fF on VBN) slowed the
bias lines, and after 12 cycles VCMB had not reached its final level. A release of the clamp
after 6 cycles with one refresh in the wake count was tried first and held the first row
240 mV high at slow_hot, because the refresh then stored the unsettled amplifier. The wake
count is now 16 cycles, and the first row's common mode was 0.8 mV from 0.6 V at slow_hot.
The first SAMPLE falls 1.45 us after SLEEP, against the specification's 2 us for the wake.

Model amplify deck at fast with the amplifier drawn
---------------------------------------------------

With the extracted amplifier, the model's amplify loop deck lost its operating point at fast
again (source stepping failed) with its common-mode servo at a gain of 30. At a gain of 10
it converges, and the model agreed with the transistors within 0.003% at fast.

High output of an over-range row with the amplifier drawn
---------------------------------------------------------

With the amplifier extracted, the high output of the over-range band reached 1.336 V at fast
(signoff run), against 1.310 V on the schematic amplifier and the column ADC's 1.32 V. The
row is listed in signoff/pending with the three attempts above. A fourth CMG unit a side, or
a column clamp that keeps the column above about 0.2 V, is the next step, and neither is done.

Bias layout
-----------

The bias block is drawn as rows of units in one orientation: the PMOS sources off VBP side by
side in one n-well with their cascodes in the row below, then the NMOS cascodes, the IREF
mirror with its diode in the middle, and the load diodes, inside one p-ring (93.1 x 72.2 um),
with a substrate tie at each end of the mirror row.
signoff's extraction gives every finger its own device, 168 devices for the schematic's 27.
On that netlist the start-up bench gave the same figure as on the merged one (0.3066 against
0.3065 us at typical) in twice the time (68 against 34 s), and the sim bench at typical lost
its operating point, with every convergence method failing and NaN on every node. The bias
lines have no start values, so Newton starts the self-biased loop with every line at 0 V and
only the start-up follower M28 to turn it on, and gmin stepping reached the on state on 27
devices but not on 168. The bias signs off on its extraction with the fingers of each drawn
unit merged into one device with m, 27 devices, on which every stage bench converges. Start
values on the six bias lines also converged the per-finger netlist (gain 2.00274, settling
123.27 ns at typical), and they are not used.

Bias mirror out of reach of a substrate tie
-------------------------------------------

The p-ring was the bias block's only substrate tie, and the middle of the IREF mirror and the
foot of M1 lay more than 20 um inside it, beyond the 20 um that the kit's latch-up rule LU.b
allows between any part of N+Activ and a tie. The kit's KLayout deck, which signoff runs,
passes an N+Activ shape when any part of it lies within 20 um of a tie, so its DRC did not
show it. A tie of p+ Activ, 7.1 um tall, now stands 0.9 um beyond each end of the mirror row,
on its VSS line. From the drawn coordinates, the middle of the mirror is then 10.4 um from a tie
and the far corner of M1's foot 13.2 um. The block keeps its size, and its start-up figures
are unchanged to 1 ns (signoff run of the bias configuration, extracted).

Test network layout
-------------------

The test network is drawn as two rows in one substrate ring (16.1 x 18.8 um). The bus
switches are mirrored about the centre line with the COL switch on it, each 10 um bus switch
as two fingers of 5 um, and the three Ct switches stand in one row above at one pitch between
shorted dummies. The via stacks that tied the VSS line to the ring broke the Metal2 minimum
area (M2.d) until each got a 0.4 um Metal2 pad. Its own row is the difference between the
loads that it adds to OUTP and OUTN in normal operation (test_network bench, an .ac run at
10 MHz): 5.70 fF on each output at typical and 2e-5 fF of difference, against 1 fF. A 1 fF
difference turns a 0.32 V output step into at most 0.32 mV of common mode on the 0.5 pF ADC
capacitor, a tenth of the common-mode budget that the fast corner leaves. A 3 um Metal2 stub
added to OUTP moved the figure to 0.249 fF, so the row sees a drawn asymmetry.

Detector layout
---------------

The detector is drawn as two pairs of device rows, each pair facing a channel of tracks with
VSS shields between the tracks that carry moving nets, above R1 (96.7 x 95.2 um). R1 is 40
equal rhigh segments of 30 um joined on Metal1, with a shorted dummy at each end, and LVS
merges the segments into the schematic's 1.2 mm. The kit's pnpMPA generator, with its own
ring, drew the collector ring over the emitter and shorted E, B and C, and its rhigh
generator's ring merged its pSD with the resistor's. Both are drawn without the generator's
ring and with rings of their own. Magic writes rhigh without the nSD and EXTBlock layers, so
layout/rhigh_layers.py adds them to the GDS from the end of the layout script.

The first routing coupled the slow nodes to each other (GOOD to HOLD 12.7 fF, SENSE to REF
14.6 fF, START to START_B 16.6 fF), and in the VDD-first power-on HOLD never released. The
redraw with shielded channels and a short REF trunk brought REF from 46 to 13 fF. On signoff's
own extraction the detector bench then stopped at typical with "timestep too small" at a node
between two R1 segments as HOLD fell. Magic extracts each rhigh body as a node of its own
that only capacitors touch (42 nodes, 140 of the 403 fF), and the rhigh model already carries
its body capacitance, so the detector signs off on its extraction without those nodes
(layout/merge_fingers.py --drop-floating).

Power-on with the detector drawn
--------------------------------

With the drawn detector in the stage, the power-on bench missed its first-row limit at slow
(302.67 mV against 30 mV). With VDD first, HOLD must fall within the 8.8 us between VDDL's
arrival and the release of the sequencer's reset. The release is paced by GOOD, a 6 nA load
into C2, and SENSE, on the comparator's 12 nA tail, and the drawn wiring put about 11 fF on
each, about 0.3 us a femtofarad against 1.6 us of margin. The tail (M14) and the GOOD load
(M22) now carry twice the current. The detector draws 0.119 uA at fast against 0.2 uA, and
the release level moved by under 5 mV.

The same stage then drew 28.6 uA from VT2 at typical and 10.5 uA at fast during the VDD
ramp, against 1 uA, and its outputs reached 0.86 V. HOLD stayed low until VDD was about
1.0 V, against about 0.8 V on the schematic, and the shifters' outputs rose at random
meanwhile. START couples 4.2 fF to PBIAS and 2.5 fF to VDD, both of which follow VDD in the
ramp, and START_B carries 12.4 fF to VSS, so START rose with VDD and START_B, which turns on
M23 and holds GOOD low, came up late. C1 is now 5 x 5 um, M7 2/1 um and M24, which pulls HOLD
up, 1/1 um. In a run of the detector alone on a 2 us ramp at typical, HOLD then reached
0.99 V at a VDD of 0.99 V (0.80 V on the schematic detector), and the power-on bench gave
0.20 uA from the test voltages at typical and the highest output 0.600 V.

Pedestal samples at the hot corners
-----------------------------------

At fast, samples 1 and 19 of 20 of the pedestal bench lost the operating point: gmin
stepping, source stepping and the transient fallback all failed, with NaN on the phase
buffers' and the detector's nodes. With start values on the detector's rail-level nodes
(START, START_B, GOOD, SENSE) sample 1 converged and sample 19 did not. With 1000 Newton
iterations (itl1) in place of 100, gmin stepping converged in both, with no start value
added. At 1000, sample 6 of 30 at slow_hot still fell back to a transient operating point
(make mc CORNER=slow_hot), and start values on the detector's nodes or on the bias lines
did not help. At 5000 it converged by gmin stepping, and the stage fixture now sets itl1 to
5000. The 30 fast samples came out the same to the last digit at 1000 and 5000, and at
slow_hot only samples 6 and 26 moved, by 0.6 and 0.5 uV.

Operating point without the plain Newton pass
---------------------------------------------

The CI run of the drawn stage took 33.5 minutes on 8 cores, over its 30. In 55 of the 72
bench runs of signoff/firn_hold.toml the operating point's plain Newton pass failed after
its 5000 iterations (itl1) before gmin stepping converged, so every stage bench paid 5000
wasted iterations: the power bench's op took 39085 - 33204 = 5881 of its iterations and
about 130 s of 790 s at typical. Cause: the stage has no operating point that plain Newton
reaches from zero, only one that gmin stepping reaches. Fix: the stage fixture sets
noopiter, which starts with gmin stepping and keeps itl1 = 5000 for its last step. Runs
(`signoff sim signoff/firn_hold.toml BENCH --corner NAME`, the runs of each comparison
started together): the power bench at typical took 677 s against 806 s with the same
0.48396 mW; two pedestal samples at typical gave the same pedestals with and without
noopiter, and the first 20 samples at fast and the first 6 at slow_hot (sample 6 being the
one that needed 5000 iterations) gave the recorded pedestals of doc/records to the printed
digit.
The same run showed that the pedestal bench's last 60 ns, after the held outputs are read
25 ns past SAMPLE falling, took 175 of its 3371 time points; it now stops at 1.64 us.
Setting xtrtol to 5, a maximum step of 5 ns or itl4 = 40 left the pedestal bench's time
unchanged (its rejected points come from the truncation error at the phase and clock
edges), and trapezoidal integration saved 13% but moved the pedestal by 4 uV, so the
pedestal bench keeps Gear and the mismatch records stand.

Truncation error with XSPICE devices
------------------------------------

ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit when
the deck holds an XSPICE device, and every stage bench holds two: the sequencer's d_cosim and
the poly source of the bench pixel's level servo. About 70% of the sim bench's time points
fall within 4 ns of a clock edge, where the kit's and2_1 and the sequencer's bridges switch,
and a looser tolerance takes fewer of them. Runs of the sim bench at fast, started together:

.. list-table::
   :header-rows: 1

   * - trtol
     - Run time
     - Settling
     - Level error
     - Held common mode
   * - 3
     - 293 s
     - 130.29 ns
     - 2.405 mV
     - 1.684 mV
   * - 5
     - 277 s
     - 131.5 ns
     - 2.449 mV
     - 1.728 mV
   * - 7
     - 266 s
     - 130.3 ns
     - 2.431 mV
     - 1.711 mV

A run at 1 took 272 s on a less loaded machine, where the run at 7 took 188 s. At 7 the
power bench lost its time step at a clock edge 1.5 us into the run at typical, and the
power-on bench at 39 ns at typical and at fast, so the stage benches hold trtol at 3 (set
xtrtol=3), at which the power-on bench runs at every corner. The power bench keeps
ngspice's own setting. Slower clock edges (2 ns in place of 1 ns) did not shorten the
pedestal bench, and neither did a longer print step (5 or 10 ns in place of 2 ns), because
the edges and not the step limit set the time points.

Pedestal bench on one row
-------------------------

In the CI run of the stage with every leaf extracted, the pedestal row's 30 samples took 40%
of the CPU time of signoff/firn_hold.toml. The bench ran the wake and two zero-input rows
and judged the second. Over those 30 samples the first row's pedestal differed from the
second's by 0.3 uV on average, with a sigma of 1.5 uV, and abs(mean) + 3 sigma was
2.9994 mV on the first row against 2.9995 mV on the second. The bench now stops after the
first row and runs with KLU and reltol 2e-4 (1.2 uV moved on two samples), in half the time.

Detector bench at the crossings
-------------------------------

On the schematic detector, the vddl_detector bench stopped with "timestep too small" at four
of the six crossings. At each HOLD edge, HOLD_B on the gate of M20 kicks SENSE, and the kick
reaches TAIL, REF, STEP and EMITTER through the devices' own capacitance. Those nodes carry
nanoamperes and no wiring on the schematic, and ngspice failed at Q1 or NBIAS. 5 fF on those
nodes let all four crossings run. The drawn detector has 10 to 23 fF there, and it ran at all
six crossings with its first sizes. With the sizes of "Power-on with the detector drawn" it
stopped again at typical_cold (10.31 ms, the step back to VDDL's corner value) and fast_wcs
(2.92 ms, the release), on the pnp. The bench now takes steps of 0.5 us at most in place of
1 us. Both crossings then ran, with the release and assert levels within 3 uV of a run with
0.2 us steps, in 54 s against about 25 s with 1 us steps where it ran.
