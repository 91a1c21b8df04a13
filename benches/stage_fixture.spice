* firn-hold stage fixture

* kit cells, leaves, the stage and the bench parts
.include sg13g2_stdcell.spice
.include build/sampling_core.spice
.include build/amplifier.spice
.include build/bias.spice
.include build/level_shifter.spice
.include build/test_network.spice
.include spice/firn_hold.spice
.include spice/sequencer_cosim.spice
.include benches/bench_parts.spice
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* rails: stage and bench apart, so the stage's own current can be read
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vddb 0 {vdd}
vbenchl vddlb 0 {vddl}

* 20 MHz clock through its source impedance, gated by the deck's enable node
vclock clock_source 0 pulse(0 {vddl} 0 1n 1n 24n 50n)
xr_clock clock_source clock_raw 0 source_r
xclock clk clock_raw enable vddlb 0 sg13g2_and2_1

* stage with its references, bus wires and column ADC
xbench col outp outn hold_p hold_n tbusp tbusn vt1 vt2 az cmr1 cmr2 pd clamp tbus tpre tgnd tv1 tv2
+ sample vdd vddl vddb vddlb 0 loaded_stage

* Switched-capacitor nodes float in DC while their switches are open. A 1 Tohm shunt on
* every node lets the operating point solve, and leaks under 1 uV from 1 pF in a row.
.options rshunt=1e12

* Before the sequencer's reset reaches the stage, its CMFB loop is open and the outputs
* have no defined level, so Newton can fail on them. These start values hold only for the
* operating point; from t = 0 the sequencer's power-down and clamp take over.
.ic v(outp)=0.6 v(outn)=0.6 v(xbench.xstage.cmfb)=0.59
+ v(xbench.xstage.inp)=0.6 v(xbench.xstage.inn)=0.6

* The ADC hold capacitors float behind their open transmission gates, and without a start
* value the operating point of a mismatch sample could fall back to a transient one.
.ic v(hold_p)=0.6 v(hold_n)=0.6 v(xbench.xstage.ctb)=0
