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
