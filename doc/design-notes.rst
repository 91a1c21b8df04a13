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
stopped with a too-small time step on the clock node. The bench limit is 3 minutes, so the
power bench is not yet in the configuration (listed in signoff/pending).

Operating point before the sequencer's reset
--------------------------------------------

The wake bench at the fast corner and two pedestal samples still failed their operating
point. Before the sequencer's reset reaches the stage, every phase is low, the CMFB loop is
open and the outputs have no defined level. The stage fixture now gives the outputs, the
CMFB control node and the summing nodes start values for the operating point only; the
wake bench at fast then runs (1.29 us).

Amplifier sizing from kit pair runs
-----------------------------------

The first cut's input pair (600/0.4 um) gave the amplifier an offset sigma of 1.68 mV over
24 seeds in unity gain (offset bench), and the 30-sample pedestal was 5.58 mV against 5 mV.
The kit's hv PMOS mismatches worst at its minimum length. Its mismatch model also draws the
length and width offsets once for each instance, however many fingers the instance has, so
a wide device drawn as one instance keeps the error of a single finger. Every matched device
is therefore drawn as repeated unit instances, as the layout places them in common centroid.

The pair runs below (``make pairs``, diode-connected pairs, mos_tt_mismatch, 27 C,
200 fixed seeds) set the sizes. The last column is the current mismatch that a pair puts on
its folding node, which the input pair's transconductance divides into an input offset.

PAIR_TABLE

The input pair is 4 units of 75/0.8 um a side and the sinks are 11 units of 32/2 um a side.
Longer sinks match better and give more output resistance, but their gate load on VBN and
CMG slowed the bias after power-down (see below), so L stops at 2 um.

Kit mismatch of a wide device
-----------------------------

A 300/0.8 um PMOS pair mismatched 0.66 mV as one 30-finger instance and 0.47 mV as four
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

Eleven of the 30 first-cut pedestal samples reached their transient only through ngspice's
transient fallback, and samples 18 and 26 failed. The ADC hold capacitors float behind their
open transmission gates at the operating point. The stage fixture gives them, and the test
capacitor's bottom plate, start values. All 30 pedestal samples and the sleep bench at the
fast corner now converge by dynamic gmin stepping, with no fallback.

Open-loop copies in the stability testbench
-------------------------------------------

The open-loop copies were held at 0.3 V and 0.9 V by a servo of gain 10 around the
amplifier. They now sit in unity gain with a DC level shift in the feedback, so that one
output rests at 0.28 V, and take their AC input through 1 F. A first version fed back through
1 GH inductors and its operating point failed at every corner. The feedback is a noiseless
1 Gohm resistor, which converges directly and leaves the loop open above 1 Hz.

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
large sinks the VBN line took 0.5 us to rise on a 4 uA branch. The PMOS sources came up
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

Open-loop gain at the lowest output
-----------------------------------

At a 0.28 V output and 85 C the NMOS cascode and sink share 9 UT of drain voltage. Both sit
near the edge of saturation, their output resistance falls with exp(VDS/UT), and the common-
mode loop makes the differential gain follow the low side. Longer sinks and cascodes, a
larger share of the tail in the sink current, and a folding node placed at the gain's
optimum (the VBNC diode tracks it within 2 mV at every corner) all help, but none reaches
66 dB at the hot corners. The best figures are in the table, at the VBNC that the bias
gives unless noted.

GAIN_TABLE

Settling and pedestal attempts
------------------------------

ATTEMPT_TABLE
