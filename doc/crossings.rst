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
below is ``make crossings JOBS=8`` of 2026-12-23 on this design: the stage on the schematic
with sampling_core extracted from its layout. It took about 3 minutes with nothing else on
the machine. Every one of the 24 runs gave its figures. The sim bench's figures below come
from a rerun of its six crossings (``signoff sim benches/crossings.toml sim`` with the six
crossings, -j 4) after its reltol went from 1e-4 to 2e-4 (design notes, "Bench run time in
CI"); the other three benches were not changed.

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
     - 2.0023
     - 136.5 ns
     - 1.83 mV
     - 1.69 mV
   * - fast_cold_high
     - 2.0040
     - 105.5 ns
     - 3.28 mV
     - 2.96 mV
   * - typical_cold
     - 2.0018
     - 113.2 ns
     - 2.25 mV
     - 2.07 mV
   * - typical_hot
     - 2.0014
     - 148.0 ns
     - 2.23 mV
     - 1.98 mV
   * - slow_bcs
     - 2.0007
     - 109.3 ns
     - 1.11 mV
     - 1.08 mV
   * - fast_wcs
     - 2.0023
     - 150.6 ns
     - 3.23 mV
     - 2.94 mV

All met: settling is within the 170 ns budget (design review R13) at every crossing.

Amplifier, stability bench (rows loop_stability, cm_stability, open_loop_gain):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin
     - CM phase margin
     - Open-loop gain, one output at 0.28 V
   * - fast_hot_low
     - 66.9 deg
     - 80.3 deg
     - 62.4 dB, not met
   * - fast_cold_high
     - 66.7 deg
     - 80.2 deg
     - 68.9 dB
   * - typical_cold
     - 67.6 deg
     - 80.4 deg
     - 68.8 dB
   * - typical_hot
     - 68.7 deg
     - 80.6 deg
     - 62.1 dB, not met
   * - slow_bcs
     - 65.3 deg
     - 80.2 deg
     - 68.7 dB
   * - fast_wcs
     - 70.9 deg
     - 80.8 deg
     - 62.4 dB, not met

The open-loop gain misses 66 dB at the three crossings at 85 C, as at the slow_hot and fast
corners: the NMOS cascode and sink share 9 UT of drain voltage at the low output when hot
(design notes, "Open-loop gain at the lowest output"). It stays open in signoff/pending
under firn_hold:spec:open_loop_gain. The closed-loop gain row is met at every crossing.

Switch drivers, level_shifter bench (rows dummy_timing, shifter_at_release):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay rise / fall
     - AZ_B after AZ
     - Flips at VDDL 0.87 V
     - Static current
   * - fast_hot_low
     - 3.18 / 3.27 ns
     - 0.145 ns
     - yes, 3.62 ns
     - 5.2 nA
   * - fast_cold_high
     - 1.91 / 1.99 ns
     - 0.070 ns
     - yes, 2.71 ns
     - 0.29 nA
   * - typical_cold
     - 2.38 / 2.47 ns
     - 0.109 ns
     - yes, 3.91 ns
     - 0.21 nA
   * - typical_hot
     - 3.11 / 3.20 ns
     - 0.124 ns
     - yes, 4.30 ns
     - 1.18 nA
   * - slow_bcs
     - 3.19 / 3.31 ns
     - 0.174 ns
     - yes, 7.52 ns
     - 0.03 nA
   * - fast_wcs
     - 2.51 / 2.57 ns
     - 0.077 ns
     - yes, 3.30 ns
     - 6.2 nA

All met: AZ_B rises after AZ falls at every crossing.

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
     - 0.974 V
     - 0.923 V
     - 0
     - 0.056 uA
   * - typical_cold
     - 0.954 V
     - 0.903 V
     - 0
     - 0.041 uA
   * - typical_hot
     - 0.902 V
     - 0.835 V
     - 0
     - 0.074 uA
   * - slow_bcs
     - 0.977 V
     - 0.926 V
     - 0
     - 0.055 uA
   * - fast_wcs
     - 0.878 V
     - 0.812 V
     - 0
     - 0.060 uA

All met: the release lies between 0.85 and 1.0 V and the assert above 0.7 V at every
crossing.

Failures
--------

The only row missed at the crossings is the open-loop gain at the three hot crossings, listed
in signoff/pending with the corners where it is missed. No crossing needed a mend, so none
became a row of its own.
