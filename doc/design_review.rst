Design review
=============

The project's own table of the findings in the review of the plan ("firn-hold design
review") and of the cases from its second review. Results name the run that gave them; all
are schematic runs on the IHP SG13G2 models, made on 2026-12-22 in the signoff run of CI, unless a line says "not run".

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result so far
   * - R1 sleep clock
     - The sequencer's clock kept running in sleep; d_cosim draws no supply current.
     - high
     - A kit clock-gate cell (sg13g2_lgcp_1) stops the sequencer's clock in sleep; SLEEP
       falling reopens it.
     - sleep bench, fast corner, sequencer as kit transistor cells, CLK running:
       1.34 uA against 2 uA, met. The power bench with the same netlist is too slow for
       the 3-minute bench limit and is pending.
   * - R2 CMFB charge at wake
     - The sense capacitors woke with wrong charge and the first rows carried common-mode
       error.
     - high
     - CLAMP holds the outputs on VCM and the CMFB control node on VCMB from power-down to
       the end of the wake count.
     - sim bench starts from power-down: function 17.8 / 15.1 / 21.3 mV (typical / slow /
       fast), met. wake bench starts with the refresh capacitors at 0 V: row 1 common mode
       0.592 V typical, 0.598 V slow, 0.580 V fast.
   * - R3 SAMPLE before AZ
     - ADC capacitors shared charge with the summing nodes as AZ opened.
     - high
     - SAMPLE rises two cycles before AZ falls; every bench loads the outputs with the
       0.5 pF ADC behind an sg13_lv transmission gate that keeps the last value.
     - sim bench, zero-difference row straight after a full-scale row: gain 2.005 / 2.005 /
       2.002, level error met at all three corners.
   * - R4 gain at 0.3 V output
     - Sinks out of saturation at a 0.3 V output at 85 C.
     - high
     - Sinks and cascodes sized for the low output; the stability bench holds each
       open-loop copy at 0.3 V.
     - stability bench at every corner: open-loop gain 68.4 / 70.1 / 64.4 dB, phase
       margin 76.2 / 76.1 / 76.0 deg.
   * - R5 sink offset
     - NMOS sinks dominate the offset; pedestal about 5.8 mV.
     - medium
     - Not yet fixed: the sinks are 200/1 um each, under the 400 um² that the budget asks.
     - pedestal bench, 30 samples at typical: 28 ran, abs(mean) + 3 sigma 5.58 mV against
       5 mV, not met (pending); two samples lose their operating point. make mc (200 samples) not run yet.
   * - R6 test bus
     - The 2 pF bus slowed the test step; a bus left at another voltage dumps charge on the
       outputs.
     - medium
     - 16-cycle amplify phase in test rows, one-cycle precharge on TPRE, TBUS closes in a
       reset phase.
     - testmode bench, bus wires from 0 V and from 1.32 V in one run: steps within 0.5 %
       at every corner (worst -0.49 %, slow); highest output 0.74 V after PD
       falls.
   * - R7 VDDL absent
     - Shifters hold random states while VDDL is down.
     - high
     - Not built yet: the VDDL-good detector and its power-on bench come next.
     - not run; listed in signoff/pending (vddl_good_detector).
   * - R8 wake timing
     - A wake timed from SLEEP with 16 cycles left row 1 alone right.
     - medium
     - Wake is timed from SLEEP falling with a count of 12 cycles after PD.
     - wake bench measures from SLEEP falling: 1.29 us at typical, slow and fast, met.
   * - R9 budgets
     - beta about 0.20, CI target 30 minutes.
     - low
     - Budgets carry beta 0.20.
     - CI time is recorded in the README.
   * - Second review, case 1: test steps with no sensor
     - With nothing on COL but 1 pF of wire, Cs on the column side acts smaller and the step
       is about 11 % high.
     - high
     - In test mode an sg13_hv NMOS switch driven by TBUS ties COL to VREF.
     - testmode bench with the pixel follower and column load removed, only 1 pF of wire on
       COL: step errors within 0.5 % at every corner, met.
   * - Second review, case 2: CLAMP and TPRE phases
     - No shifted phase for the wake clamp or the bus precharge.
     - high
     - CLAMP and TPRE are sequencer outputs with their own level shifters. CLAMP is held from
       power-down to the end of the wake count. The safe state with VDDL absent (CLAMP on,
       TPRE off) belongs to the VDDL-good detector, not built yet.
     - wake and sim benches as for R2; the safe state is pending (vddl_good_detector).
