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
