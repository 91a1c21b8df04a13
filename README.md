# firn-hold

firn-hold is the correlated-double-sampling sample-and-hold at the foot of each column of an
X-ray imaging chip on IHP SG13G2. It takes a pixel's reset level and then its signal level
from the column line, amplifies the difference (reset minus signal) by 2, and holds it
differentially around 0.6 V on the sampling capacitors of a 1.2 V column ADC. The analog stage
runs from 3.3 V on sg13_hv devices; a sequencer at 1.2 V times it from a 20 MHz clock.

## Block diagram

```
 pixel follower + column load
 COL ---||Cs--+-- inn --[AZ]-- OUTP  +-------------------------------+
        Ct ---+                      | amplifier: PMOS-input fully   |-- OUTP -- ADC 0.5 pF
 VREF --||Cs--+-- inp --[AZ]-- OUTN  | differential folded cascode,  |-- OUTN -- ADC 0.5 pF
              (Cf from each summing  | switched-capacitor CMFB,      |     |
               node to its output)   | clamp to VCM / VCMB           |   test_network -- TBUSP/TBUSN
                                     +-------------------------------+     (VT1, VT2 onto Ct,
 IREF -> bias (VBP VBPC VBNC VBN VCMB, power-down state)                     COL to VREF in test)
 CLK RST_N SLEEP START TEST -> sequencer (SystemVerilog, kit gates at 1.2 V)
   -> AZ CMR1 CMR2 PD CLAMP TBUS TPRE TGND TV1 TV2 -> kit buffers -> level_shifter x10 -> 3.3 V
   -> PIXEL_RESET, TX (pixel row drivers), SAMPLE (ADC), READY
 VDDL -> vddl_detector (3.3 V domain) -> HOLD / HOLD_B: every shifter in its safe state
         until VDDL is good
```

Leaves (xschem/): sampling_core, amplifier, bias, level_shifter, vddl_detector,
test_network. Every one is drawn by its own Magic script (layout/LEAF.tcl), signed off alone
(signoff/LEAF.toml), and simulated from its extracted netlist in every stage bench. The stage
(spice/firn_hold.spice) joins them with the estimated wire loads of the routes between them.
The sequencer is rtl/sequencer.sv; benches run it in Icarus through d_cosim, and the sleep
and power benches run it as its Yosys netlist on the kit's transistor-level sg13g2 cells.
The kit's stock OpenROAD flow places and routes it (flow/). The stage's Python model
(model/, doc/model.rst) takes its parameters from block simulations at each corner.
doc/datasheet.md is the datasheet.

## Results

Figures from `signoff run signoff/firn_hold.toml` in the CI run of 2026-12-25 on this design,
with every analog leaf extracted from its layout (sampling_core, amplifier, bias,
level_shifter, test_network and vddl_detector) and the estimated wire loads of the routes
between leaves. The model rows compare the model with the transistors, and the sequencer
and flow rows come from Icarus and OpenROAD. Corners, in this order in each row: typical
(tt, 3.3 V, 27 C, VDDL 1.2 V), slow (ss, 3.0 V, -20 C, VDDL 1.08 V, passives wcs), slow_hot
(ss, 3.0 V, 85 C, VDDL 1.08 V, passives wcs) and fast (ff, 3.6 V, 85 C, VDDL 1.32 V,
passives bcs).

| Row | Limit | Figure | Bench |
|---|---|---|---|
| gain | 1.97 to 2.03 | 2.0027 / 2.0009 / 2.0006 / 2.0048 | sim |
| settling to 0.1% | 200 ns max | 122.9 / 119.9 / 153.6 / 130.3 ns | sim |
| function (level error) | 30 mV max | 1.13 / 0.68 / 0.85 / 2.41 mV | sim |
| pedestal | -5 to 5 mV | abs(mean) + 3 sigma 3.00 mV, 30 of 30 samples | pedestal, typical |
| wake, ADC capacitors near 0.6 V | 2 us max | 1.49 / 1.49 / 1.49 / 1.49 us | wake |
| test step VT1 error | -3 to 3 % | -0.18 / -0.18 / -0.13 / -0.19 % | testmode |
| test step VT2 error | -3 to 3 % | -0.20 / -0.19 / -0.17 / -0.21 % | testmode |
| sleep current | 2 uA max at fast | 1.48 uA | sleep, fast |
| active power | 0.6 mW max at typical | 0.484 mW | power, typical |
| loop phase margin | 60 deg min | 65.8 / 66.0 / 66.8 / 65.4 deg | stability |
| CM phase margin | 45 deg min | 80.5 / 80.6 / 80.6 / 80.5 deg | stability |
| startup | 2 us max | 0.33 / 0.35 / 0.37 / 0.32 us | startup |
| input noise (stretch) | 350 uV max | 248 / 222 / 264 / 280 uV, from .noise | noise |
| model gain against the transistors | -0.5 to 0.5 % | -0.010 / -0.015 / -0.001 / -0.001 % | model |
| linearity over 0.6 V (stretch), on the model | 2 mV max at slow | 0.021 mV | model, slow |
| sequencer testbench failures | 0 max | 0 (RTL and gates) | sequencer |
| sequencer outputs unknown after reset | 0 max | 0 (16 input cases, RTL and gates) | sequencer |
| route violations in the stock OpenROAD flow | 0 max | 0 | flow |
| setup slack, slow and fast Liberty, 5% derate | 0 ns min | 37.06 ns | flow |
| hold slack, slow and fast Liberty, 5% derate | 0 ns min | 0.178 ns | flow |

The pedestal is judged on the one zero-input row right after the wake. Its 30 samples run
on the merged amplifier, which draws the kit's width and length mismatch (3 nm on each
device) once for each merged group rather than once for each unit, so they overstate that
part of the mismatch. Its sigma was 0.52 mV with the schematic amplifier in the last run
before the amplifier was drawn.

The model bench fits the model from block simulations at each corner and compares its gain
with a four-row run of the whole stage on transistors at the same corner. The model carries
two terms that set the held gain's last few tenths of a percent: the amplifier's
input-to-output capacitance, which adds to Cf, and the column ADC's hold step, which grows
with the output (doc/model.rst). The sequencer bench runs the self-checking testbench and
the reset test in Icarus on the RTL and on the synthesised gates. The flow bench routes the
sequencer, times it on the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and
runs both testbenches on the routed netlist.

The project's own rows, in signoff/firn_hold.toml:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| open-loop gain, one output at 0.28 V | 66 dB min | 66.6 / 68.7 / 62.2 / 62.7 dB, not met (out of reach, pending) | stability |
| held output common mode | 5 mV max | 0.71 / 0.54 / 0.76 / 1.69 mV | sim |
| highest output while VDDL is absent | 1.32 V max | 0.600 / 0.652 / 0.600 / 0.600 V | poweron |
| largest current from VT1 or VT2 through power-on, wake and one row | 1 uA max | 0.202 / 0.181 / 0.117 / 0.270 uA | poweron |
| first row after power-on, level error | 30 mV max | 3.91 / 3.67 / 4.80 / 4.86 mV | poweron |
| VDDL-good release | 0.85 to 1.0 V | 0.931 / 0.944 / 0.888 / 0.938 V | vddl_detector |
| VDDL-good assert | 0.7 V min | 0.869 / 0.889 / 0.816 / 0.865 V | vddl_detector |
| detector current | 0.2 uA max at fast | 0.12 uA | vddl_detector, fast |
| dummy timing (AZ_B rises after AZ falls) | 0 ns min | 0.111 / 0.167 / 0.190 / 0.074 ns | level_shifter |
| highest output through eight over-range rows | 1.32 V max | 1.312 / 1.282 / 1.303 / 1.336 V, not met at fast (pending) | overrange |
| zero row after the band, difference against 2 x input | 1 mV max | 0.069 / 0.042 / 0.174 / 0.076 mV | overrange |
| zero row after the band, common mode | 5 mV max | 1.88 / 1.37 / 2.54 / 1.36 mV | overrange |
| rows after the band, level error | 30 mV max | 1.91 / 1.39 / 2.63 / 1.40 mV | overrange |

The over-range bench runs eight rows with the pixel fully discharged, then a zero row and a
full-scale row. The bench pixel's PMOS transfer switch stops its diffusion near threshold,
so the column falls to 0.11 to 0.15 V rather than to 0 V, and reset minus signal reaches
0.60 to 0.64 V. The CMFB refreshes in reset (CMR1 in cycles 2 to 5), so a clipped output
in the amplify phase leaves no common-mode error for the rows after it (design notes,
"Common-mode memory after over-range rows").

Each drawn leaf has its own configuration of kind analog, with DRC, LVS, extraction and one
row on the leaf alone at the four corners, and each ended SIGNOFF PASS in the same CI run:

| Leaf | Size | Netlist simulated | Row | Figure |
|---|---|---|---|---|
| sampling_core | 104.1 x 118.0 um | signoff's extraction | charge ratio Cs/Cf of each side, 2.000 within 0.3% | 1.9995 to 2.0000 |
| amplifier | 103.4 x 145.0 um | fingers merged, 33 devices for 318 fingers | loop phase margin in the reset configuration with the bias block, the core's Cs and Ct and the ADC load, 60 deg min | 66.0 / 66.3 / 67.0 / 65.5 deg |
| bias | 93.1 x 72.2 um | fingers merged, 27 devices for 168 fingers | start-up to every bias line within 1% with the amplifier as its load, 2 us max | 0.307 / 0.322 / 0.349 / 0.294 us |
| level_shifter | 21.0 x 17.4 um | signoff's extraction | dummy timing at the AZ load, 0 ns min | 0.111 / 0.167 / 0.190 / 0.074 ns |
| test_network | 16.1 x 18.8 um | signoff's extraction | difference between the loads it adds to OUTP and OUTN, 1 fF max | 2e-5 fF at every corner (5.7 fF on each output) |
| vddl_detector | 96.7 x 95.2 um | Magic's extraction without the rhigh body nodes | VDDL-good release, 0.85 to 1.0 V | 0.931 / 0.944 / 0.888 / 0.938 V |

Every leaf fits within the core's width, so the stage can stack into one column slice. The
amplifier and the bias run on their extractions with the parallel fingers of each group
merged into one device with m, every capacitor kept (layout/merge_fingers.py), because
signoff's per-finger netlists lost the operating point (amplifier loop bench at slow, stage
sim bench at typical with the per-finger bias) and ran twice as long. The bias merges to
exactly its 27 schematic devices, while the amplifier's groups still join units that share
nets. signoff's LVS compares every drawn layout with its schematic, and its pex check holds
each merged netlist to Magic's capacitance. The test network's limit is 1 fF because a load
difference of 1 fF turns a 0.32 V output step into at most 0.32 mV of common mode on the
0.5 pF ADC capacitor, a tenth of what the fast corner leaves of the 5 mV common-mode row.

Six planted faults stand as patches that signoff applies to a copy (tests/faults/). Four
were caught in the CI run, and wide_cascode and vbnc_diode_width are listed misses:

| Fault | Slip | Row that catches it | Result under the fault |
|---|---|---|---|
| wide_cascode | NMOS cascodes drawn 1280 um wide instead of 128 um in the amplifier's schematic | loop_stability | not run: the stage simulates the drawn amplifier, so signoff refuses the patched schematic; listed in signoff/pending (it gave 55.4 to 57.0 deg against 60 deg on the schematic amplifier) |
| vbnc_diode_width | bias block's VBNC diode drawn 0.6 um wide instead of 6 um, so the cascodes leave saturation at the low output and the model's A(Vout) collapses there | gain | not run: the stage simulates the drawn bias, so signoff refuses the patched schematic; listed in signoff/pending (it gave 1.9301 to 1.9807, three corners below 1.97, on the schematic bias) |
| pixel_reset_with_az | PIXEL_RESET released on the edge where AZ opens | sequencer_bench | 104 failures |
| ct_unit_in_cf | an OUTP unit drawn where a Ct unit belongs in the core, so one side has three Cf units (signoff/sampling_core.toml) | charge_ratio | Cs/Cf 1.3333 on that side against 2.000 within 0.3% |
| amplifier_sink_on_foldn | a FOLDP sink unit drawn on FOLDN in the amplifier's sink plan (signoff/amplifier.toml) | lvs | nine VBN sink units on FOLDN and seven on FOLDP against eight each |
| test_network_tv2_gate_on_tv1 | the TV2 switch's gate strapped to the TV1 line in the test network (signoff/test_network.toml) | lvs | port TV1 has one gate too many and TV2 one too few |

`make mc CORNER=NAME SAMPLES=N` runs the pedestal's fixed-seed mismatch run at one corner
and writes its samples to doc/records/pedestal_mc.csv at typical and
doc/records/pedestal_mc_NAME.csv elsewhere. With every analog leaf extracted it gave:

| Corner | Samples | Mean | Sigma | abs(mean) + 3 sigma | Range |
|---|---|---|---|---|---|
| typical | 200 | +0.023 mV | 0.802 mV | 2.43 mV | -2.28 to +2.32 mV |
| fast | 30 | +0.113 mV | 1.031 mV | 3.21 mV | -2.29 to +2.01 mV |
| slow_hot | 30 | +0.119 mV | 0.965 mV | 3.01 mV | -2.04 to +1.95 mV |

Every sample gave a value, each on an operating point of its own with no transient
fallback. The runs were made on 2026-12-24 with `make mc JOBS=4` at typical (about 80
minutes) and `JOBS=3` at fast and slow_hot, beside other runs. The typical run was made
with the operating point allowed 1000 Newton iterations, before the limit went to 5000 for
a slow_hot sample that needed more (design notes, "Pedestal samples at the hot corners").
At 5000 the fast run's samples came out the same to the last digit. The CI row runs the
first 30 of the 200 samples at typical.

`make model-records` and `make model-temperature` write the model's records in doc/records/
(the four CI corners, and the gain from -20 to 85 C at the typical, slow and fast process
corners). doc/model.rst gives their figures and runs. They were rerun on 2026-12-24 with
every analog leaf extracted. The model's gain stays within 2.00256 to 2.00270 at typical,
2.00081 to 2.00090 at slow and 2.00493 to 2.00505 at fast process over temperature, and it
agrees with the transistors within 0.015% at the four corners.

`make crossings` runs each block's shortest bench once at the crossings of the ranges,
outside CI. doc/crossings.rst records each result with its run, with every analog leaf
extracted. Every row is met at every crossing except the open-loop gain at the three
crossings at 85 C (62.4 to 62.7 dB). The smallest loop margin is 62.7 degrees (slow_bcs),
the smallest dummy timing 0.067 ns (fast_cold_high), and the detector releases between
0.882 V (fast_wcs) and 0.980 V (slow_bcs).

`signoff sim` words each row as met "on the schematic" even where leaves are extracted; its
last line names the cells simulated from their schematics, and no analog leaf is among them.

Left out, and not run: the flow's GDS of the sequencer has not been through the kit's DRC,
and the flow's own `make lvs`, which fails as installed, is not run (the flow bench checks
routing, timing and the routed netlist in simulation only). In the stability and noise
benches and the model's amplifier decks, the open-loop copies of the amplifier have their
output common mode set at DC by a controlled source through 1 to 100 Gohm in place of the
stage's own common-mode loop. The sim, wake, power, poweron, sleep, pedestal, testmode and
model_stage benches run the whole stage with its own loop. The routes between leaves are
not drawn yet and stay estimated wire loads in spice/firn_hold.spice.

The rows not met are listed with their figures in signoff/pending, which `make check`
prints: the open-loop gain at the lowest output (out of reach, with its three attempts
under out_of_reach in signoff/firn_hold.toml) and the highest output of the over-range band
at fast. The two circuit faults that patch a drawn leaf's schematic are listed there as
misses too. The last `signoff run` result is the one to trust: the tables above are a record
of single runs.

## Use

```
make sim CORNER=slow TEMP=-20   # the whole stage from power-down through wake and six rows;
                                # prints gain, pedestal and settling
make model                      # fits the model at the corner of the last make sim and
                                # prints its parameters and figures
make check                      # builds from source, runs the tests and signoff run on every
                                # configuration, then prints signoff/pending
make datasheet                  # writes doc/datasheet.md and its plots from the last signoff
                                # run (SIGNOFF_RUN=folder) and the records in doc/records
```

`make netlist` writes the leaf netlists with xschem, `make rtl` builds the sequencer for
d_cosim and as kit gates, `make sequencer-test` runs its testbench on the RTL and on the gates,
`make testmode` runs the test-mode bench, `make mc` runs the pedestal's fixed-seed mismatch
run (200 samples at typical by default, `CORNER=NAME SAMPLES=N` for another corner, `JOBS=N`
sets the cores), `make pairs` runs the kit pair-mismatch runs that sized the matched devices,
and `make crossings` runs the crossings. `make sequencer-bench` and `make flow` run the
sequencer bench and the flow as signoff does (the flow works in build/flow, about 90 s on 2
cores). `make datasheet` fails, naming the input, when the signoff run, a record or a
docstring of model/stage.py is missing or unreadable.

`make layout` draws every leaf with the kit's Magic device generators, merges the extracted
fingers of the amplifier, the bias and the detector, runs `signoff run signoff/LEAF.toml` for each (DRC,
LVS, extraction and its row), and runs the sim bench again on the stage with every leaf
extracted. The core is 104.1 x 118.0 um: its 16 cap_cmim units sit in a 4 x 4 common
centroid inside a ring of 20 dummies, and its switches share one guard ring below them. The
amplifier is 103.4 x 145.0 um: its input pair is a two-row common centroid with dummy units
at both row ends, its 22 sink units a 4 x 6 array with the CMG units in the middle rows, and
its CMFB switches and capacitors are mirrored about the centre line below the output stage,
with static buses between the floating CMFB nodes. The bias is 93.1 x 72.2 um, with each
mirror's unit beside its replica in one orientation, the PMOS units in one n-well. The level
shifter is 21.0 x 17.4 um with its two halves mirrored. The test network is 16.1 x 18.8 um,
with its bus switches mirrored about the centre line and its three Ct switches alike in one
row. The detector is 96.7 x 95.2 um, with its matched pairs side by side, its slow nodes in
shielded channels, and R1 as a serpentine of 40 equal rhigh segments with a dummy at each
end; layout/rhigh_layers.py adds the nSD and EXTBlock layers that Magic does not write for
rhigh. `make layout-png` writes doc/LEAF.png for each leaf from its built GDS
(doc/sampling_core_layout.rst).

## Tools

The project needs the machine's `signoff` command, the project's sign-off: `signoff run
signoff/firn_hold.toml` judges every locked row of the specification on the benches in
signoff/firn_hold.toml, and `signoff run signoff/LEAF.toml` each drawn leaf (sampling_core,
amplifier, bias, level_shifter, test_network, vddl_detector). Only a last line of SIGNOFF
PASS is signed off; anything else, whatever the rows above it say, is not. It also needs
xschem, Magic, KLayout, ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy, pytest and
matplotlib, and make. `.ci/run` installs the packages and calls `make check`.

CI time: `.ci/run` prints "make check took N s" last. On 2026-12-24, on a clean clone with
an empty HOME on this machine (8 cores), make check took 1371 s and `.ci/run` 22.9 minutes
in all, 10419 CPU-seconds (173.6 user and 1.4 system CPU-minutes), within the 30 minutes.
It ended SIGNOFF OPEN for firn_hold, with only items of signoff/pending open, and SIGNOFF
PASS for every leaf, exit status 0. The spec check of firn_hold took 1319 s; the six leaf
configurations ran beside it at the lowest priority. The run on 2 cores (taskset) was made
only before the last changes to the benches' operating point and to make check, on
2026-12-24 with other runs on the remaining cores: 88.9 minutes, 10500 CPU-seconds, over
the 75 minutes allowed on 2 cores; it was not repeated. Bench runs at one corner over 3
minutes under CI's load: the power bench 663 s, and the wake, over-range, sim, testmode,
poweron and model benches and sleep at fast, 206 to 303 s; the aim of 3 minutes a bench run
is missed there.
