Stage model
===========

The model gives the stage's held differential output for a column input (reset minus
signal) from a handful of parameters, each taken from a block simulation at the corner in
question. It covers the closed-loop gain along the output swing, the hold step of the column
ADC, settling and the pedestal. Its equations are printed in the datasheet and are written
once, in the docstrings of ``feedback_factor``, ``closed_loop_gain``, ``settling_time`` and
``pedestal`` in model/stage.py.

How the gain is set
-------------------

Charge conservation on each summing node gives the incremental gain to the amplifier's
outputs, Cs/(Cf + Cio) divided by 1 + 1/(A(Vout)·beta). The model integrates it along the
output, because the open-loop gain A falls as one output approaches 0.3 V. Two terms that
a capacitor count alone misses set the last few tenths of a percent:

* The amplifier's input-to-output capacitance Cio (the input pair's gate-to-drain
  capacitance, carried to the output by the folding node) adds to Cf. It is only 0.29 fF
  at mid swing, but it also explains why the loop gain in amplify (513 at typical) is lower
  than A·beta from the capacitances alone would give (720).
* The column ADC's transmission gate leaves a hold step that grows with the output, because
  the channel charge of both its devices depends on the level it opens at. The held gain is
  the amplifier's gain times 1 + k, where k is 0.31% at typical and 0.45% at fast.

The amplifier alone gives about 0.2% less than Cs/Cf, and the hold step puts the held gain
0.1 to 0.2% above it, as the sim bench shows.

Parameters and their block simulations
--------------------------------------

The model bench (``model`` in signoff/firn_hold.toml) runs four block decks through the
same header and netlists as every other bench, the drawn leaves extracted, fits the model,
and then runs the whole stage for four rows.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Parameters
   * - benches/model_core.sp
     - extracted core in the amplify phase, AC at 1 MHz; AZ falling through the stage's own shifter
     - Cs, Cf, Ct, the rest of the summing node (Cp), residual charge on INP and INN
   * - benches/model_amplifier.sp
     - amplifier copies in unity gain with a DC shift in the feedback, at nine outputs from 0 to 0.65 V differential, AC at 1 kHz
     - A(Vout), Cio(Vout), input capacitance Cin
   * - benches/model_drive.sp
     - amplifier with held outputs, and in unity gain
     - transconductance, slew current of one output, output offset
   * - benches/model_loop.sp
     - amplify configuration with the extracted core and the column ADC
     - loop gain and unity-gain frequency (double injection), hold step at five outputs as SAMPLE falls
   * - benches/model_stage.sp
     - whole stage, the sim bench's column, ADC and sequencer, rows (0.75, 0.45), (0.55, 0.40), (0.65, 0.35), (0.60, 0.45) V
     - transistor gain by the sim bench's line fit

The bench prints ``gain_error_pct`` (model gain at the transistor rows' inputs against the
transistor gain, row model_agreement) and ``linearity_mv`` (largest deviation of the held
output from a fitted line over a 0.6 V swing, stretch row linearity at slow). It also prints
the model's settling time for a 0.6 V step, its pedestal and the main parameters. It exits
non-zero when a simulation fails or a value is missing.

Running the model
-----------------

You fit the model at the corner of your last ``make sim`` with::

   make sim CORNER=slow TEMP=-20
   make model

``make sim`` records its corner and temperature in build/sim_corner. ``make model`` runs the
model bench there and prints every parameter and figure. On a clean clone on 2026-12-23,
``make sim CORNER=slow TEMP=-20`` and then ``make model`` took 2 minutes each, and the model
printed a gain error of -0.013% against its own stage run (model 2.00018, transistors
2.00045) and a linearity of 0.020 mV. The records below are made by::

   make model-records       # the four CI corners, about 3 minutes a corner
   make model-temperature   # block fits only, typical, slow and fast process from -20 to 85 C

The model bench takes 150 s at typical, 155 s at slow, 174 s at slow_hot and 147 s at fast,
two runs side by side, of which the stage run is 100 to 111 s.

Recorded figures
----------------

Every figure here is from the model or from the model bench's stage run on transistors,
with sampling_core, amplifier and level_shifter extracted and the other leaves on the
schematic. The records were written on 2026-12-23 by ``make model-records JOBS=2`` and
``make model-temperature JOBS=2`` in the working checkout of this design, beside other runs.

.. list-table:: Model against transistors (doc/records/model_agreement.csv)
   :header-rows: 1

   * - Corner
     - Model gain
     - Transistor gain
     - Error
   * - typical
     - 2.00169
     - 2.00190
     - -0.010%
   * - slow
     - 2.00092
     - 2.00121
     - -0.015%
   * - slow_hot
     - 1.99990
     - 1.99992
     - -0.001%
   * - fast
     - 2.00315
     - 2.00318
     - -0.002%

The model's deviation from a line over a 0.6 V swing is 0.021 mV at slow
(doc/records/model_transfer_slow.csv), against the specification's 2 mV, and 0.10, 0.11
and 0.19 mV at typical, slow_hot and fast. Its settling time for a 0.6 V step is 109, 98,
129 and 110 ns at typical, slow, slow_hot and fast (doc/records/model_settling.csv). It
counts the amplifier loop alone, from the start of the output step, so the sim bench's
figure, taken from the TX edge with the column moving, is 13 to 30 ns longer.

Refitted from block simulations at each temperature from -20 to 85 C, the model gain (the
slope of the held output over a 0.6 V swing) stays within 2.00256 to 2.00270 at typical,
2.00081 to 2.00090 at slow process and 2.00493 to 2.00505 at fast process, each at its
corner's supply (doc/records/model_gain_temperature.csv). doc/records/model_parameters.csv
holds every parameter at the four CI corners. Each file names the make target and the runs
that wrote it.

Planted fault
-------------

tests/faults/vbnc_diode_width.patch draws the bias block's VBNC diode 0.6 um wide instead of
6 um. The folding nodes rise and the NMOS cascodes leave saturation at the low output, so
A(Vout) collapses there (from 68.2 to 45.4 dB with a 0.6 V output at typical) and Cio grows
from 0.44 to 23 fF. Its [[fault]] entry reruns the gain row of the sim bench. The runs
below were made while the bias was a schematic. The stage now simulates the drawn bias, and
signoff refuses the patched schematic against the unchanged extraction, so the fault gives
no value and is a listed miss in signoff/pending.

.. list-table:: Effect of the planted fault, sampling_core extracted
   :header-rows: 1

   * - Figure
     - Without the patch
     - With the patch
   * - sim bench gain, typical / slow / slow_hot / fast
     - 2.0018 / 2.0001 / 1.9996 / 2.0035
     - 1.9599 / 1.9807 / 1.9332 / 1.9301
   * - model gain at typical (model bench)
     - 2.00085
     - 1.92143
   * - transistor gain at typical (model bench's stage run)
     - 2.00090
     - 1.92210
   * - model against transistors at typical
     - -0.003%
     - -0.035%
   * - model linearity over 0.6 V at typical
     - 0.105 mV
     - 5.17 mV
   * - amplify loop gain at 1 kHz, typical
     - 513
     - 682

With the patch the gain row fails at typical, slow_hot and fast, and holds at slow
(1.9807, sim bench, not examined further). The model
follows the transistors, so model_agreement still holds at typical. At fast the model
bench stops, because the common-mode servo of its amplify copies can no longer hold
0.6 V (0.654 V), and the bench fails as it must.
