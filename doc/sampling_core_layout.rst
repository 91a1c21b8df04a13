sampling_core layout
====================

sampling_core is the one drawn block of firn-hold. layout/sampling_core.tcl draws it in
Magic with the PDK's own device generators (cap_cmim and sg13_hv_nmos) and writes
build/sampling_core.gds. You build and check it with ``make layout``.

..
   doc/sampling_core.png is generated from build/sampling_core.gds by
   doc/layout_png.py (``make layout-png``, KLayout's LayoutView). Never edit it by hand.

.. image:: sampling_core.png
   :alt: sampling_core layout, capacitor array above the switch row

Floorplan
---------

The 16 capacitor units of 12.86 x 12.86 um (about 250 fF each) stand in a 4 x 4 array on an
18 um pitch, inside a ring of 20 dummy units whose plates are both on VSS. Each unit's
MIM top plate (TopMetal1) is on its summing node, and its bottom plate (Metal5) is on the
driven side. The array below is seen from above, with the cell's origin at its centre.

.. list-table::
   :header-rows: 0

   * - Cs INP (VREF)
     - Cf INP (OUTN)
     - Cf INN (OUTP)
     - Cs INN (COL)
   * - Ct INP (VSS)
     - Cs INP (VREF)
     - Cs INN (COL)
     - Ct INN (CTB)
   * - Ct INN (CTB)
     - Cs INN (COL)
     - Cs INP (VREF)
     - Ct INP (VSS)
   * - Cs INN (COL)
     - Cf INN (OUTP)
     - Cf INP (OUTN)
     - Cs INP (VREF)

Every group is point-symmetric about the centre, so each group's centroid is the array's
centre, and the INP side is the mirror image of the INN side. Cs takes the corners and the
centre, so its mean squared distance from the centre equals that of Cf and Ct. Each
quadrant holds one side's Cs pair, one Cf and one Ct unit, and a TopMetal1 patch at the
quadrant's centre joins its four top plates. INN crosses the array's centre on TopMetal1
and INP on TopMetal2.

The summing nodes leave the array through two mirrored bottom channels, on TopMetal1 over
Metal5 shields on VSS, and drop to Metal2 at the switches. The AZ switches (1/0.45 um) sit
either side of the axis with their half-width dummies (0.5/0.45 um) outboard, all four in
one p+ guard ring. The phase lines come in from below the switches, so no phase line
crosses a summing-node route. Bottom plates are collected on Metal4 buses under each row
and Metal3 trunks. The output trunks rise under the two middle columns straight from the
switch drains to keep the outputs' wiring short.

Pins
----

The cell is 104.06 x 118.03 um. Every pin is labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place (um, from the array centre)
   * - COL, CTB
     - Metal3
     - bottom edge, x = -49 and -45
   * - OUTP, OUTN
     - Metal4
     - bottom edge, x = -9 and 9
   * - AZ
     - Metal2
     - bottom edge, x = -3
   * - AZ_B
     - Metal3
     - bottom edge, x = 3
   * - VSS, VREF
     - Metal3
     - bottom edge, x = 45 and 49
   * - INN, INP
     - TopMetal1, with a stack down to Metal2
     - x = -18 and 18, y = -57.4

Results
-------

``signoff run signoff/sampling_core.toml`` gave these figures on 2026-12-22. The charge
ratio comes from benches/core_ratio.sp on the extracted netlist: each summing node is held
at 0.6 V by a bench source, COL, OUTP, VREF and OUTN step by 0.4 V in turn through 500 ohm
of rppd, and each group's capacitance is its charge over its step.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (PDK KLayout deck)
     - no violation
   * - LVS (Magic and netgen)
     - 40 devices and 10 ports match
   * - Area
     - 12,282 um²
   * - Extracted wiring
     - 223 fF in all, 25 fF on each output and 33 fF on each summing node
   * - Cs/Cf, INN / INP, typical
     - 1.99997 / 1.99959
   * - Cs/Cf, INN / INP, slow
     - 1.99997 / 1.99963
   * - Cs/Cf, INN / INP, fast
     - 1.99997 / 1.99954
   * - Cs/Cf, INN / INP, slow_hot
     - 1.99997 / 1.99963

The limit on Cs/Cf is 2.000 within 0.3 % (1.994 to 2.006) at every corner. Every bench of
signoff/firn_hold.toml simulates this extracted netlist in place of the schematic.
