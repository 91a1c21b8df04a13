* firn-hold stage fixture

* kit cells, leaves, the stage and the bench parts
.include benches/stage_parts.spice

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

* Before the sequencer's reset reaches the stage, its CMFB loop is open and the outputs
* have no defined level, so Newton can fail on them. These start values hold only for the
* operating point; from t = 0 the sequencer's power-down and clamp take over.
.ic v(outp)=0.6 v(outn)=0.6 v(xbench.xstage.xamp.cmc)=0.59 v(xbench.xstage.xamp.cmg)=0.59
+ v(xbench.xstage.inp)=0.6 v(xbench.xstage.inn)=0.6

* Start values for the VDDL-good detector with VDDL present: bias running, safe state released
.ic v(xbench.xstage.hold)=0 v(xbench.xstage.hold_b)={vdd} v(xbench.xstage.xvddl_good.good)={vdd} v(xbench.xstage.xvddl_good.start)={vdd}
+ v(xbench.xstage.xvddl_good.nbias)=0.45 v(xbench.xstage.xvddl_good.pbias)={vdd-0.65}
