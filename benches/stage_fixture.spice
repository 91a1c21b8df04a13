* firn-hold stage fixture

* rails: stage and bench apart, so the stage's own current can be read
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench vddb 0 {vdd}
vbenchl vddlb 0 {vddl}

* 20 MHz clock through its source impedance, gated by the deck's enable node
vclock clock_source 0 pulse(0 {vddl} 0 1n 1n 24n 50n)
xr_clock clock_source clock_raw 0 source_r
xclock clk clock_raw enable vddlb 0 sg13g2_and2_1

* stage between its references, bus wires and the column ADC
xstage col vref vcm iref vt1 vt2 outp outn tbusp tbusn az cmr1 cmr2 pd clamp tbus tpre tgnd tv1 tv2
+ vdd vddl 0 firn_hold_stage
xreferences vref vcm vt1 vt2 tbusp tbusn 0 references
iref vddb iref 10u
xadc outp outn hold_p hold_n sample vddlb 0 column_adc

* Switched-capacitor nodes float in DC while their switches are open. A 1 Tohm shunt on
* every node lets the operating point solve, and leaks under 1 uV from 1 pF in a row.
.options rshunt=1e12

* Before the sequencer's reset reaches the stage, its CMFB loop is open and the outputs
* have no defined level, so Newton can fail on them. These start values hold only for the
* operating point; from t = 0 the sequencer's power-down and clamp take over.
.ic v(outp)=0.6 v(outn)=0.6 v(xstage.xamp.cmc)=0.59 v(xstage.xamp.cmg)=0.59 v(xstage.inp)=0.6 v(xstage.inn)=0.6
