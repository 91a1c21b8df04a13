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
     - A VDDL-good detector in the 3.3 V domain forces every shifter into the safe state
       (SET or CLEAR, chosen per phase) and cuts its inputs until VDDL is good.
     - poweron bench, VDD first and VDDL first, every corner: highest output 0.60 to
       0.63 V against 1.32 V, test-voltage current 0.2 uA or less, first row within
       30 mV; vddl_detector bench: no shifter outside the safe state at VDDL 0.7 V.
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
       TPRE off) is forced by the VDDL-good detector.
     - wake and sim benches as for R2; the safe state as for R7.
   * - R18 detector release level
     - A release at 1.08 V, the legal minimum, would hold the stage in power-down at the
       slow corner.
     - high
     - The detector compares VDDL with a pnpMPA emitter-base voltage plus two PTAT steps,
       with 45 to 65 mV of hysteresis. The shifters flip at 0.87 V.
     - vddl_detector bench at every corner and crossing: release 0.878 to 0.977 V, assert
       0.812 to 0.926 V, 0.10 uA at fast, met; level_shifter bench: flips at VDDL 0.87 V
       in 7.5 ns at slow.
   * - R21 dummy timing
     - AZ_B rose before AZ fell at the switches, so the dummies drew their charge through the
       closed AZ switches.
     - medium
     - The shifter's outputs are NOR gates whose wait inputs the stage ties to the other
       output, so each rises only after the other has fallen. CMR2 keeps plain outputs until
       its refresh switches carry dummies on both sides (design notes).
     - level_shifter bench at the AZ load: 0.44 to 0.63 ns of overlap before, a gap of 0.08
       to 0.20 ns after at every corner, met.
