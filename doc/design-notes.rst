Design notes
============

Each entry records a failure met while designing the stage, its cause and the fix. Figures
come from schematic runs with the PDK's models unless an entry says otherwise.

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
10.6 mV at slow and 18.8 mV at fast. CMR2 can wait like the other phases once its refresh
switches have dummies on both sides or on neither, which is a change to the amplifier.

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
