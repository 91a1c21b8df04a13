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

The benches are stability (amplifier and bias), level_shifter, vddl_detector, startup (the
bias block with the amplifier as its load) and sim (the whole stage, the shortest bench that
holds the sampling core and the sequencer). The run below is ``make crossings JOBS=4`` of
2026-12-24 on this design, with every analog leaf extracted from its layout (the amplifier
and bias with the fingers of each unit merged, the detector without its rhigh body nodes).
It took 10 minutes 49 seconds beside a mismatch run, and all 30 runs gave their figures.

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
     - 2.0035
     - 133.0 ns
     - 2.07 mV
     - 1.53 mV
   * - fast_cold_high
     - 2.0050
     - 102.8 ns
     - 1.97 mV
     - 1.22 mV
   * - typical_cold
     - 2.0027
     - 110.3 ns
     - 1.13 mV
     - 0.72 mV
   * - typical_hot
     - 2.0024
     - 142.7 ns
     - 1.30 mV
     - 0.92 mV
   * - slow_bcs
     - 2.0017
     - 107.6 ns
     - 1.22 mV
     - 0.97 mV
   * - fast_wcs
     - 2.0034
     - 146.1 ns
     - 1.40 mV
     - 0.88 mV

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
     - 80.4 deg
     - 62.7 dB, not met
   * - fast_cold_high
     - 64.1 deg
     - 80.3 deg
     - 68.9 dB
   * - typical_cold
     - 65.2 deg
     - 80.4 deg
     - 68.8 dB
   * - typical_hot
     - 66.2 deg
     - 80.5 deg
     - 62.4 dB, not met
   * - slow_bcs
     - 62.7 deg
     - 80.2 deg
     - 68.7 dB
   * - fast_wcs
     - 68.6 deg
     - 80.8 deg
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
     - 0.087 nA
   * - typical_cold
     - 2.46 / 2.56 ns
     - 0.105 ns
     - yes, 4.11 ns
     - 0.012 nA
   * - typical_hot
     - 3.22 / 3.31 ns
     - 0.119 ns
     - yes, 4.52 ns
     - 0.84 nA
   * - slow_bcs
     - 3.32 / 3.45 ns
     - 0.167 ns
     - yes, 8.01 ns
     - 0.0022 nA
   * - fast_wcs
     - 2.57 / 2.64 ns
     - 0.074 ns
     - yes, 3.44 ns
     - 5.9 nA

All met: AZ_B rises after AZ falls at every crossing, by 0.067 ns at the least
(fast_cold_high).

VDDL-good detector, vddl_detector bench on the extracted detector (rows vddl_release,
vddl_assert, vddl_safe_state, vddl_detector_current):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Release
     - Assert
     - Shifters out of the safe state
     - Current
   * - fast_hot_low
     - 0.935 V
     - 0.862 V
     - 0
     - 0.116 uA
   * - fast_cold_high
     - 0.977 V
     - 0.923 V
     - 0
     - 0.066 uA
   * - typical_cold
     - 0.957 V
     - 0.903 V
     - 0
     - 0.048 uA
   * - typical_hot
     - 0.907 V
     - 0.835 V
     - 0
     - 0.087 uA
   * - slow_bcs
     - 0.980 V
     - 0.925 V
     - 0
     - 0.064 uA
   * - fast_wcs
     - 0.882 V
     - 0.812 V
     - 0
     - 0.071 uA

All met. The release level spans 0.882 V (fast_wcs) to 0.980 V (slow_bcs), inside 0.85 to
1.0 V. Before the detector was drawn, this bench stopped with "timestep too small" at
fast_cold_high, typical_cold, typical_hot and fast_wcs (design notes, "Detector bench at
the crossings").

Bias, startup bench on the extracted bias (row startup):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up, every bias line within 1%
   * - fast_hot_low
     - 0.331 us
   * - fast_cold_high
     - 0.291 us
   * - typical_cold
     - 0.319 us
   * - typical_hot
     - 0.347 us
   * - slow_bcs
     - 0.349 us
   * - fast_wcs
     - 0.315 us

All met, against 2 us.

Failures
--------

The open-loop gain misses its row at the three hot crossings, listed in signoff/pending.
Every other row is met at every crossing.
