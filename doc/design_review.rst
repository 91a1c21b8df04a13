Design review
=============

The project's own table of the findings in the review of the plan ("firn-hold design
review") and of the cases from its later reviews. Results name the run that gave them. All
are runs on the IHP SG13G2 models with the stage on the schematic and sampling_core extracted
from its layout, made on 2026-12-23 in the signoff run of signoff/firn_hold.toml at the
four corners (typical, slow, slow_hot, fast, in that order), unless a line says otherwise.
R22 to R32 come from the review of the stage as built and of the drawing plan, and R40 from
the review of the drawn amplifier and shifter. Their results are runs with sampling_core,
amplifier and level_shifter extracted, and those of R23, R28, R31 and R40 runs with every
analog leaf extracted.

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
       1.49 uA against 2 uA with the VDDL-good detector, met. power bench, typical, same
       netlist: 0.483 mW against 0.6 mW, met.
   * - R2 CMFB charge at wake
     - The sense capacitors woke with wrong charge and the first rows carried common-mode
       error.
     - high
     - CLAMP holds the outputs on VCM and the CMFB control node on VCMB from power-down to
       the end of the wake count.
     - sim bench starts from power-down: function 2.27 / 1.28 / 1.33 / 3.22 mV, met. wake
       bench starts with the refresh capacitors at 0 V: row 1 common mode 0.5986 / 0.5997 /
       0.5999 / 0.5972 V.
   * - R3 SAMPLE before AZ
     - ADC capacitors shared charge with the summing nodes as AZ opened.
     - high
     - SAMPLE rises two cycles before AZ falls; every bench loads the outputs with the
       0.5 pF ADC behind an sg13_lv transmission gate that keeps the last value.
     - sim bench, zero-difference row straight after a full-scale row: gain 2.0018 /
       2.0001 / 1.9996 / 2.0035, level error met at every corner.
   * - R4 gain at 0.3 V output
     - Sinks out of saturation at a 0.3 V output at 85 C.
     - high
     - Sinks and cascodes sized for the low output; the stability bench holds each
       open-loop copy at 0.3 V.
     - stability bench, one output at 0.28 V (R16): open-loop gain 66.6 / 68.7 / 61.9 /
       62.4 dB, phase margin 68.3 / 68.3 / 69.1 / 68.0 deg. The gain at the hot corners is
       still open, listed in signoff/pending (see R16).
   * - R5 sink offset
     - NMOS sinks dominate the offset; pedestal about 5.8 mV.
     - medium
     - Corrected by R10: the input pair, not the sinks, dominated. Sinks are now 11 units of
       32/2 um a side, sized from kit pair runs (design notes).
     - pedestal bench, 30 samples at typical: 30 of 30 ran, abs(mean) + 3 sigma 1.69 mV
       against 5 mV, met.
   * - R6 test bus
     - The 2 pF bus slowed the test step; a bus left at another voltage dumps charge on the
       outputs.
     - medium
     - 16-cycle amplify phase in test rows, one-cycle precharge on TPRE, TBUS closes in a
       reset phase.
     - testmode bench, bus wires from 0 V and from 1.32 V in one run: steps within 0.3 %
       at every corner (worst -0.23 %, fast); highest output 0.75 V after PD falls.
   * - R7 VDDL absent
     - Shifters hold random states while VDDL is down.
     - high
     - A VDDL-good detector in the 3.3 V domain forces every shifter into the safe state
       (SET or CLEAR, chosen per phase) and cuts its inputs until VDDL is good.
     - poweron bench, VDD first and VDDL first, every corner: highest output 0.611 /
       0.678 / 0.600 / 0.600 V against 1.32 V, test-voltage current 0.089 / 0.204 / 0.060 /
       0.046 uA against 1 uA, first-row error 1.73 / 0.32 / 0.25 / 3.44 mV against 30 mV;
       vddl_detector bench: no shifter outside the safe state at VDDL 0.7 V.
   * - R8 wake timing
     - A wake timed from SLEEP with 16 cycles left row 1 alone right.
     - medium
     - Wake is timed from SLEEP falling with a count of 12 cycles after PD.
     - wake bench measures from SLEEP falling: 1.29 us at every corner, met.
   * - R9 budgets
     - beta about 0.20, CI target 30 minutes.
     - low
     - Budgets carry beta 0.10 as measured (R16).
     - CI time is recorded in the README (R20).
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
   * - R10 amplifier offset
     - The input pair at 600/0.4 um, the kit's worst mismatch length, gave the amplifier an
       offset sigma of 1.94 mV, the whole pedestal spread.
     - high
     - Input pair of 4 units of 75/0.8 um a side and sinks of 11 units of 32/2 um a side,
       sized from kit pair runs (make pairs); 72 uA tail.
     - pedestal bench, 30 samples at typical: abs(mean) + 3 sigma 1.69 mV (mean +0.14 mV,
       sigma 0.52 mV) against 5 mV, met. make mc, 200 samples (2026-12-23): 2.07 mV (mean +0.10 mV, sigma
       0.66 mV), all 200 with a value, met.
   * - R11 operating points under mismatch
     - Samples 18 and 26 of the pedestal lost their operating point; the pedestal and sleep
       benches converged only through the transient fallback.
     - high
     - Start values for the detector's outputs, the shifters, the ADC hold nodes and the
       level servos; servo gain of 100, not 1000 (design notes).
     - pedestal bench: 30 of 30 samples gave a value; no fallback note on any bench in the
       signoff run.
   * - R12 pixel reset
     - The bench pixel was reset on AZ, and the first row's column sat at 0.08 V.
     - high
     - The sequencer drives PIXEL_RESET (high through power-down and wake, falling two
       cycles before AZ opens), and every bench resets its pixel with it; the pixel's
       switches have their well on the reset level.
     - sequencer testbench (make sequencer-test) checks PIXEL_RESET on the RTL and the
       gates; sim bench, first row on its 0.35 V column level (design notes: 0.355 V).
   * - R13 settling
     - Settling was 176 / 168 / 191 ns against 200 ns before extraction and the crossings.
     - high
     - 72 uA tail and the resized pair, with sampling_core extracted.
     - sim bench with the core extracted: 128.1 / 123.1 / 159.5 / 135.4 ns, within the
       170 ns budget at every corner; crossings in doc/crossings.rst.
   * - R14 output common mode
     - The held outputs sat 16 mV below 0.6 V.
     - medium
     - PMOS sources in 2 um fingers, refresh switches with dummies on all four plates, and
       0.4/0.45 um dummies on CMC, sized from runs (design notes).
     - sim bench, project row output_common_mode: 2.05 / 1.28 / 1.27 / 3.22 mV against
       5 mV, met; wake bench row 1 common mode as for R2.
   * - R15 bench hygiene
     - testmode held a hand copy of the stage; every deck repeated its includes.
     - low
     - One subcircuit of the stage with its loads (loaded_stage) and one include file
       (benches/stage_parts.spice) for every stage bench.
     - every stage bench of the signoff run.
   * - R16 open-loop gain at the lowest output
     - beta is 0.10, so the gain budget needs 66 dB at the lowest output, about 0.28 V.
     - high
     - Three recorded attempts at the sinks, cascodes and folding node (design notes); none
       reaches 66 dB at the hot corners. Gain-boosting the NMOS cascodes is not done.
     - stability bench: 66.6 / 68.7 / 61.9 / 62.4 dB, not met at slow_hot and fast, listed
       in signoff/pending. The closed-loop gain row is met at every corner (R3).
   * - R17 pedestal measure
     - The pedestal could count the pixel's transfer kick, which CDS cannot remove.
     - medium
     - The pedestal is the held difference minus 2 x the column's own step, printed as
       pedestal.column_step_mv; both samples come from one diffusion level.
     - pedestal bench: column step -0.09 to +0.11 mV over the 30 samples (design notes).
   * - R18 detector release level
     - A release at 1.08 V, the legal minimum, would hold the stage in power-down at the
       slow corner.
     - high
     - The detector compares VDDL with a pnpMPA emitter-base voltage plus two PTAT steps,
       with 45 to 65 mV of hysteresis. The shifters flip at 0.87 V.
     - vddl_detector bench at every corner and crossing: release 0.878 to 0.977 V, assert
       0.812 to 0.926 V, 0.10 uA at fast, met; level_shifter bench: flips at VDDL 0.87 V
       in 7.5 ns at slow.
   * - R19 ten shifted phases
     - The plan's diagram listed eight shifted phases.
     - low
     - The stage has ten shifters (AZ, CMR1, CMR2, PD, CLAMP, TBUS, TPRE, TGND, TV1, TV2).
     - sim, wake and testmode benches, met.
   * - R20 CI time
     - About 100 CPU-minutes of CI against a 30-minute aim.
     - medium
     - Benches kept short; the pedestal's samples and the corners run side by side.
     - .ci/run on a clean clone, 2026-12-23, 8 cores, with the model, sequencer and flow
       benches and four planted faults: 974 s in all, the power bench 287 s, every other
       bench run 161 s or less at one corner, met. On two of the cores (taskset) the same
       commit took 2983 s (49.7 minutes), met against 75 minutes on 2 cores.
   * - R21 dummy timing
     - AZ_B rose before AZ fell at the switches, so the dummies drew their charge through the
       closed AZ switches.
     - medium
     - The shifter's outputs are NOR gates whose wait inputs the stage ties to the other
       output, so each rises only after the other has fallen. CMR2 keeps plain outputs: with
       the wait, its held common mode fell 12 to 16 mV (design notes).
     - level_shifter bench at the AZ load: 0.44 to 0.63 ns of overlap before, a gap of
       0.116 / 0.174 / 0.197 / 0.077 ns after (project row dummy_timing), met. Pedestal mean
       at typical without mismatch +0.041 mV before, +0.002 mV after (design notes).
   * - R22 common mode after an over-range row
     - After an over-range row the in-range rows held their common mode 3 to 4 mV lower, 6.9
       mV from 0.6 V at fast.
     - medium
     - CMR1 refreshes the CMFB in reset (cycles 2 to 5), while AZ holds both outputs at the
       common mode, and CMR2 recharges the refresh capacitors in the amplify phase and
       through the wake count. Three of the eleven sink units a side are steered by CMG
       (design notes).
     - over-range bench, eight over-range rows, amplifier and shifter extracted: zero row
       after the band within 1.68 / 0.98 / 2.25 / 1.27 mV of 0.6 V against 5 mV, and every
       row after it within 2.33 mV of its level, met. Fixed.
   * - R23 mismatch samples at the hot corners
     - At fast and slow_hot one pedestal sample of 20 lost its operating point (NaN on the
       phase buffers' nodes).
     - medium
     - The stage benches allow the operating point 5000 Newton iterations (itl1) in place of
       100, which converged the samples at fast that had failed (1 and 19) and a slow_hot
       sample that fell back to a transient operating point at 1000, with no start value
       that depends on the draw. The operating point starts with gmin stepping (noopiter),
       which skips the plain Newton pass that failed in every stage bench and gave the
       recorded samples to the printed digit (design notes). make mc takes a CORNER setting.
     - make mc with every analog leaf extracted, every sample with a value and its own
       operating point: typical, 200 samples, mean +0.023 mV, sigma 0.802 mV, abs(mean) + 3
       sigma 2.43 mV; fast, 30 samples, +0.113 mV, 1.031 mV, 3.21 mV; slow_hot, 30 samples,
       +0.119 mV, 0.965 mV, 3.01 mV, against 5 mV. Fixed.
   * - R24 open-loop gain at the lowest output
     - 66 dB at a 0.28 V output is missed at the hot corners.
     - low
     - The amplifier's sizes stay as drawn. The row carries out_of_reach with the records of
       its three attempts (doc/records/open_loop_gain_attempt1.csv to attempt3.csv).
     - stability bench, amplifier extracted: 66.6 / 68.7 / 62.2 / 62.7 dB, and 62.4 to 62.7
       dB at the three crossings at 85 C. Still open and listed in signoff/pending. The sim
       rows at slow_hot give a closed-loop gain of 2.0006.
   * - R25 margins with the amplifier drawn
     - Settling had 40 ns of margin at slow_hot and the loop 8 degrees, with estimated output
       loads.
     - high
     - The amplifier is drawn with mirrored folding nodes and outputs (142 fF of wiring on
       each folding node, 31 fF on each output), and every stage bench runs it extracted.
     - signoff run with sampling_core, amplifier and level_shifter extracted: settling 123.3
       / 119.2 / 153.5 / 130.1 ns, loop margin 65.9 / 66.0 / 66.8 / 65.4 deg, gain 2.0027 /
       2.0009 / 2.0006 / 2.0048, pedestal 3.00 mV, met. Fixed.
   * - R26 dummy timing on the drawn shifter
     - AZ_B rose only 0.077 ns after AZ fell at fast, on the schematic shifter.
     - medium
     - The shifter is drawn with its halves mirrored (Q 1.904 fF and Q_B 1.918 fF of their
       own metal), and its dummy-timing row is judged on the extraction in
       signoff/level_shifter.toml and in the stage.
     - level_shifter bench on the extracted shifter: 0.111 / 0.167 / 0.190 / 0.074 ns, and
       0.067 ns at the least at the crossings (fast_cold_high), met. Fixed.
   * - R27 a gain of 4
     - A gain of 4 on today's amplifier settles in about 231 ns at slow_hot.
     - note
     - None until the second gain is specified. The amplifier's unit plans and row counts are
       variables at the top of layout/amplifier.tcl.
     - none.
   * - R28 device count of the extractions
     - signoff extracts every finger as its own device, and the stage benches would do about
       1.6 times the device work.
     - high
     - The amplifier (318 fingers, 268 of them active) and the bias (168 fingers for 27
       devices) sign off on merged extractions given as extracted = path, each group of
       parallel fingers one device with m and every capacitor kept (layout/merge_fingers.py).
       The bias merges to exactly its 27 schematic devices. The detector signs off on Magic's
       extraction without the rhigh body nodes, and the level shifter and test network on
       signoff's own extraction.
     - signoff checked each merged netlist against the schematic and Magic's capacitance (lvs
       and pex). On the bias's per-finger netlist the start-up bench took 68 s against 34 s
       and the sim bench lost its operating point at typical. CI time and the longest bench
       runs are in the README. Fixed for every leaf; the amplifier's groups still join units
       that share nets (R35).
   * - R29 floating CMFB nodes
     - 0.054 fF from CTLP or CTLN to a phase line uses up the common-mode margin at fast.
     - high
     - CMC, CTLP, CTLN, REFP and REFN couple only to their own switch gates, 0.016 to 0.05 fF
       each. The first extraction held the common mode 5.62 mV from 0.6 V at fast because a
       CTL bus ran beside the CMC bus; static buses now separate them.
     - sim bench at fast on the first amplifier extraction, then signoff run: held common
       mode 0.89 / 0.61 / 0.84 / 1.83 mV against 5 mV, met. Fixed.
   * - R30 a band of over-range rows
     - A band of fully discharged pixels carries about three times the error of one row, and
       one output can reach the ADC's 1.32 V.
     - high
     - The over-range bench runs eight such rows, then a zero row and a full-scale row, at
       every corner, as four project rows. The CMFB refresh in reset and three CMG units a
       side are its mends.
     - over-range bench: highest output 1.312 / 1.283 / 1.303 / 1.336 V, not met at fast,
       listed in signoff/pending with its three attempts (design notes). The zero row's
       difference within 0.17 mV of 2 x its input and the other rows met.
   * - R31 sinks within the core's width
     - 22 sink units in one row would be about 293 um wide.
     - medium
     - Four rows of six units with one-finger dummies at the row ends, the CMG units in the
       middle rows, the tail folded into two rows; row plans are script variables. The bias,
       test network and detector scripts keep their unit and row counts as variables too,
       and every leaf fits within the core's width.
     - signoff run on each leaf: DRC clean, LVS match, amplifier 103.4 x 145.0 um, bias 93.1
       x 72.2 um, test network 16.1 x 18.8 um, detector 96.7 x 95.2 um, against the core's
       104.1 um. Fixed.
   * - R32 leaf rows on the leaf alone
     - The amplifier alone has no bias lines and a phase margin at 0.5 pF alone would
       mislead.
     - medium
     - The amplifier's row runs the reset configuration with the bias block, the core's Cs
       and Ct and the ADC load (benches/amplifier_loop.sp), on the merged extraction. The
       stability and level_shifter benches were run at the crossings with the leaves
       extracted.
     - signoff run signoff/amplifier.toml: 66.0 / 66.3 / 67.0 / 65.5 deg, met. make
       crossings: loop margin 62.7 deg at the least (slow_bcs), dummy timing 0.067 ns at the
       least (doc/crossings.rst). Fixed.
   * - R40 detector bench at the crossings
     - The vddl_detector bench stopped with "timestep too small" at four of the six
       crossings, so the release level was not shown there.
     - medium
     - The stage simulates the drawn detector, whose wiring (10 to 23 fF) damps the kick that
       HOLD_B's edge puts on SENSE and the nanoampere nodes behind it, and the bench takes
       steps of 0.5 us at most (design notes, "Detector bench at the crossings").
     - make crossings with every analog leaf extracted: the detector bench ran at all six
       crossings, release 0.882 to 0.980 V, assert 0.812 to 0.925 V, no safe-state error. Fixed.
   * - Sequencer, case 1: SLEEP at the clock gate
     - SLEEP reaches the enable of the root clock gate straight from the pin, so a SLEEP fall
       close to a CLK rise can leave the gate's latch metastable and cut a short pulse of the
       gated clock.
     - low
     - None needed. Such a pulse can only come while the sequencer is in power-down with its
       synchroniser full, where every register but the synchroniser's first stage has its
       input equal to its output and cannot change. That first stage takes SLEEP
       asynchronously already. Read from the RTL, not shown by simulation.
     - sequencer bench: the wake cases (START high and low, a short SLEEP pulse, a one-cycle
       SLEEP low pulse in power-down, sleep during the wake count) pass on the RTL and on the
       gates; the flow times SLEEP as an input with 10 ns of external delay.
   * - Sequencer, case 2: routed netlist
     - The flow synthesises the RTL itself, so the routed netlist is not the one that the
       testbenches and the analog benches simulate.
     - medium
     - The flow bench runs the self-checking testbench and the reset test on the routed
       netlist with the kit's cell models, and fails if either reports a failure or an
       unknown output.
     - flow bench, signoff sim: both testbenches pass on the routed netlist, route violations
       0, worst setup slack 37.93 ns and hold slack 0.186 ns at the slow and fast corners
       with a 5% derate.
   * - Model, case 1: held gain above the capacitor ratio
     - The sim bench's held gain is 0.1 to 0.2% above the extracted Cs/Cf, which a finite
       loop gain alone cannot give, so a model of Cs/Cf and A·beta alone missed it.
     - medium
     - The model carries the column ADC's hold step, which grows with the output, and the
       amplifier's input-to-output capacitance, each from its own block simulation
       (model bench). The circuit is unchanged, because the gain row is met with 1.4% to
       spare.
     - model bench, model gain against the stage's four-row run on transistors: -0.003 / -0.013 / +0.010 / +0.015 %
       against 0.5%, met. The planted fault vbnc_diode_width moved the model's linearity
       at typical from 0.105 to 5.17 mV and was caught by the gain row while the bias was a
       schematic. With the bias drawn, signoff refuses its patched schematic, and it is a
       listed miss in signoff/pending.
   * - Wake, case 1: ADC capacitors after power-on
     - Discharged ADC capacitors store the first row's reset level high.
     - medium
     - Datasheet names the capacitor state.
     - Run outside the benches, every leaf extracted, four corners: first row outside 0.1%,
       second within.
