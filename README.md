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
   -> TX (pixel row driver), SAMPLE (ADC), READY
```

Leaves (xschem/): sampling_core, amplifier, bias, level_shifter, test_network. The stage
(spice/firn_hold.spice) joins them with the estimated wire loads of the nets between them.
The sequencer is rtl/sequencer.sv; benches run it in Icarus through d_cosim, and the sleep
bench runs it as its Yosys netlist on the kit's transistor-level sg13g2 cells.

## Results

All figures are from the schematic (xschem netlists of the leaves, kit models, estimated wire
loads), from the `signoff run signoff/firn_hold.toml` of `.ci/run` on a clean clone, made on
2026-12-22. Nothing here is from an extracted layout or from the model, which are not built.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical (level error) | 30 mV max | 17.8 mV | sim, typical |
| function (level error) | 30 mV max | 17.8 / 15.1 / 21.3 mV | sim, typical / slow / fast |
| gain | 1.97 to 2.03 | 2.005 / 2.005 / 2.002 | sim, typical / slow / fast |
| settling to 0.1% | 200 ns max | 176 / 168 / 191 ns | sim, typical / slow / fast |
| wake | 2 us max | 1.29 us at each corner | wake, typical / slow / fast |
| test step VT1 error | 3% | -0.26 / -0.49 / +0.16 %, worst of both bus starts | testmode, typical / slow / fast |
| test step VT2 error | 3% | -0.25 / -0.37 / -0.15 % | testmode, typical / slow / fast |
| sleep current | 2 uA max at fast | 1.34 uA | sleep, fast |
| loop phase margin | 60 deg min | 76.2 / 76.1 / 76.0 deg | stability, typical / slow / fast |
| CM phase margin | 45 deg min | 79.4 / 78.7 / 80.1 deg | stability, typical / slow / fast |
| input noise (stretch) | 350 uV max | 263 / 234 / 298 uV, an estimate from .noise | noise, typical / slow / fast |
| pedestal | 5 mV max | 5.58 mV (abs(mean) + 3 sigma over the 28 of 30 samples that ran), not met | pedestal, typical, 30 samples |

Rows not met or not yet run at every corner, and the parts not built yet (the Python model,
the sequencer's flow, the layout of sampling_core, the planted faults, the VDDL-good
detector, the power bench), are listed with their figures in signoff/pending, which
`make check` prints. The last `signoff run` result is the one to trust: the table above is a
record of single runs.

## Use

```
make sim CORNER=slow TEMP=-20   # the whole stage from power-down through wake and six rows;
                                # prints gain, pedestal and settling
make check                      # builds from source, runs the tests and signoff run on every
                                # configuration, then prints signoff/pending
```

`make netlist` writes the leaf netlists with xschem, `make rtl` builds the sequencer for
d_cosim and as kit gates, `make sequencer-test` runs its testbench on the RTL and on the gates,
`make testmode` runs the test-mode bench, and `make mc` runs the pedestal's 200-sample
fixed-seed mismatch run.

## Tools

The project needs the machine's `signoff` command, the project's sign-off: `signoff run
signoff/firn_hold.toml` judges every locked row of the specification on the benches in
signoff/firn_hold.toml. Only a last line of SIGNOFF PASS is signed off; anything else,
whatever the rows above it say, is not. It also needs xschem, ngspice 45 with the IHP
SG13G2 kit under $PDK_ROOT, Icarus Verilog, Yosys, Python 3 with NumPy and pytest, and make.
`.ci/run` installs the packages and calls `make check`.

CI time: `.ci/run` prints "make check took N s" last. On 2026-12-22, on a clean clone with an
empty HOME on this machine (2 cores), make check took 634 s and `.ci/run` 10 min 38 s in all;
it ended SIGNOFF OPEN, with the rows of signoff/pending open.
