Crossings
=========

``make crossings`` runs each block's shortest bench once at the crossings of the
specification's ranges, outside CI (benches/crossings.toml, which takes every bench and row of
signoff/firn_hold.toml and adds these corners):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - VDDL
     - Passives
   * - fast_hot_low
     - ff
     - 3.0 V
     - 85 C
     - 1.08 V
     - bcs
   * - fast_cold_high
     - ff
     - 3.6 V
     - -20 C
     - 1.32 V
     - bcs
   * - typical_cold
     - tt
     - 3.3 V
     - -20 C
     - 1.2 V
     - typical
   * - typical_hot
     - tt
     - 3.3 V
     - 85 C
     - 1.2 V
     - typical
   * - slow_bcs
     - ss
     - 3.0 V
     - -20 C
     - 1.08 V
     - bcs
   * - fast_wcs
     - ff
     - 3.6 V
     - 85 C
     - 1.32 V
     - wcs

The benches are stability (amplifier and bias), level_shifter, vddl_detector and sim (the
whole stage, the shortest bench that holds the sampling core and the sequencer). The run
below is ``make crossings JOBS=5`` of 2026-12-23 on this design: sampling_core, amplifier
(its parallel fingers merged) and level_shifter extracted from their layouts, bias,
test_network and vddl_detector on their schematics. It took 4 minutes 37 seconds beside
other runs. 20 of the 24 runs gave their figures, and the vddl_detector bench stopped at
four crossings (Failures, below).

Results
-------

Whole stage, sim bench (rows gain, settling, function, output_common_mode):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain
     - Settling
     - Level error
     - Common mode error
   * - fast_hot_low
     - 2.0036
     - 132.6 ns
     - 2.22 mV
     - 1.68 mV
   * - fast_cold_high
     - 2.0050
     - 102.5 ns
     - 2.24 mV
     - 1.49 mV
   * - typical_cold
     - 2.0027
     - 111.2 ns
     - 1.26 mV
     - 0.85 mV
   * - typical_hot
     - 2.0025
     - 141.2 ns
     - 1.46 mV
     - 1.09 mV
   * - slow_bcs
     - 2.0017
     - 107.7 ns
     - 1.22 mV
     - 0.97 mV
   * - fast_wcs
     - 2.0034
     - 145.2 ns
     - 1.49 mV
     - 0.96 mV

All met.

Amplifier, stability bench (rows loop_stability, cm_stability, open_loop_gain):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin
     - CM phase margin
     - Open-loop gain, one output at 0.28 V
   * - fast_hot_low
     - 64.3 deg
     - 80.3 deg
     - 62.7 dB, not met
   * - fast_cold_high
     - 64.1 deg
     - 80.2 deg
     - 68.9 dB
   * - typical_cold
     - 65.2 deg
     - 80.3 deg
     - 68.8 dB
   * - typical_hot
     - 66.2 deg
     - 80.4 deg
     - 62.4 dB, not met
   * - slow_bcs
     - 62.7 deg
     - 80.1 deg
     - 68.7 dB
   * - fast_wcs
     - 68.6 deg
     - 80.7 deg
     - 62.7 dB, not met

The smallest loop phase margin is 62.7 degrees at slow_bcs, against 60. The open-loop gain
misses 66 dB at the three crossings at 85 C, as at the slow_hot and fast corners: the NMOS
cascode and sink share 9 UT of drain voltage at the low output when hot (design notes,
"Open-loop gain at the lowest output"). It stays open in signoff/pending under
firn_hold:spec:open_loop_gain, with its three attempts under out_of_reach. The closed-loop
gain row is met at every crossing.

Switch drivers, level_shifter bench on the extracted shifter (rows dummy_timing,
shifter_at_release):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay rise / fall
     - AZ_B after AZ
     - Flips at VDDL 0.87 V
     - Static current
   * - fast_hot_low
     - 3.27 / 3.37 ns
     - 0.139 ns
     - yes, 3.77 ns
     - 4.9 nA
   * - fast_cold_high
     - 1.96 / 2.04 ns
     - 0.067 ns
     - yes, 2.83 ns
     - 0.09 nA
   * - typical_cold
     - 2.46 / 2.56 ns
     - 0.105 ns
     - yes, 4.11 ns
     - 0.01 nA
   * - typical_hot
     - 3.22 / 3.31 ns
     - 0.119 ns
     - yes, 4.52 ns
     - 0.84 nA
   * - slow_bcs
     - 3.32 / 3.45 ns
     - 0.167 ns
     - yes, 8.01 ns
     - 0.002 nA
   * - fast_wcs
     - 2.57 / 2.64 ns
     - 0.074 ns
     - yes, 3.44 ns
     - 5.9 nA

All met: AZ_B rises after AZ falls at every crossing, by 0.067 ns at the least
(fast_cold_high).

VDDL-good detector, vddl_detector bench (rows vddl_release, vddl_assert, vddl_safe_state,
vddl_detector_current):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Release
     - Assert
     - Shifters out of the safe state
     - Current
   * - fast_hot_low
     - 0.930 V
     - 0.863 V
     - 0
     - 0.099 uA
   * - fast_cold_high
     - no value
     - no value
     - no value
     - no value
   * - typical_cold
     - no value
     - no value
     - no value
     - no value
   * - typical_hot
     - no value
     - no value
     - no value
     - no value
   * - slow_bcs
     - 0.977 V
     - 0.926 V
     - 0
     - 0.055 uA
   * - fast_wcs
     - no value
     - no value
     - no value
     - no value

The two crossings that ran are met.

Failures
--------

The open-loop gain misses its row at the three hot crossings, listed in signoff/pending.

The vddl_detector bench stopped with "timestep too small" on the detector's bias node
(xdut.nbias) at fast_cold_high, typical_cold, typical_hot and fast_wcs, 2.9 to 10.3 ms into
its slow VDDL ramp. The same bench ran at all six crossings with the schematic shifters in
the last run before the shifter was drawn, and it runs at the four CI corners with the
drawn shifter. The failure is not mended, and it is listed in signoff/pending under
vddl_detector_crossings.
