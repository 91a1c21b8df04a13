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

* Allow the operating point 5000 Newton iterations (itl1) in place of 100. With 100, gmin
* stepping, source stepping and the transient fallback all failed in 2 of 20 pedestal
* mismatch samples at fast, with NaN on the phase buffers' and the detector's nodes, and
* with 1000 one of 30 samples at slow_hot fell back to a transient operating point. With
* 5000, gmin stepping converged in all three.
* Skip the first plain Newton pass (noopiter) and start with gmin stepping: the plain pass
* failed in 55 of the 72 bench runs of one sign-off run and cost its 5000 iterations each,
* 130 s of the power bench's 790 s at typical. The operating point is the same: the power
* bench's figure, two pedestal samples at typical, the first 20 at fast and the first 6 at
* slow_hot came out the same to the printed digit (design notes, "Operating point without the plain Newton pass").
.options itl1=5000 noopiter

* Before the sequencer's reset reaches the stage, its CMFB loop is open and the outputs
* have no defined level, so Newton can fail on them. These start values hold only for the
* operating point; from t = 0 the sequencer's power-down and clamp take over.
.ic v(outp)=0.6 v(outn)=0.6 v(xbench.xstage.cmfb)=0.59
+ v(xbench.xstage.inp)=0.6 v(xbench.xstage.inn)=0.6

* Start values for the VDDL-good detector's outputs, released with VDDL present, and for
* the ten shifters with every phase low. Without them the release of HOLD inside gmin
* stepping flips every shifter at once and Newton loses the stage in a third of the
* mismatch samples. The detector's own nodes get none: its nanoampere nodes move with
* temperature, and a wrong start value there fails the operating point outright.
.ic v(xbench.xstage.hold)=0 v(xbench.xstage.hold_b)={vdd}
.ic v(xbench.xstage.az_h)=0 v(xbench.xstage.az_hb)={vdd} v(xbench.xstage.xls_az.hv)=0 v(xbench.xstage.xls_az.hv_b)={vdd}
+ v(xbench.xstage.cmr1_h)=0 v(xbench.xstage.cmr1_hb)={vdd} v(xbench.xstage.xls_cmr1.hv)=0 v(xbench.xstage.xls_cmr1.hv_b)={vdd}
+ v(xbench.xstage.cmr2_h)=0 v(xbench.xstage.cmr2_hb)={vdd} v(xbench.xstage.xls_cmr2.hv)=0 v(xbench.xstage.xls_cmr2.hv_b)={vdd}
+ v(xbench.xstage.pd_h)=0 v(xbench.xstage.pd_hb)={vdd} v(xbench.xstage.xls_pd.hv)=0 v(xbench.xstage.xls_pd.hv_b)={vdd}
+ v(xbench.xstage.clamp_h)=0 v(xbench.xstage.clamp_hb)={vdd} v(xbench.xstage.xls_clamp.hv)=0 v(xbench.xstage.xls_clamp.hv_b)={vdd}
+ v(xbench.xstage.tbus_h)=0 v(xbench.xstage.tbus_hb)={vdd} v(xbench.xstage.xls_tbus.hv)=0 v(xbench.xstage.xls_tbus.hv_b)={vdd}
+ v(xbench.xstage.tpre_h)=0 v(xbench.xstage.tpre_hb)={vdd} v(xbench.xstage.xls_tpre.hv)=0 v(xbench.xstage.xls_tpre.hv_b)={vdd}
+ v(xbench.xstage.tgnd_h)=0 v(xbench.xstage.tgnd_hb)={vdd} v(xbench.xstage.xls_tgnd.hv)=0 v(xbench.xstage.xls_tgnd.hv_b)={vdd}
+ v(xbench.xstage.tv1_h)=0 v(xbench.xstage.tv1_hb)={vdd} v(xbench.xstage.xls_tv1.hv)=0 v(xbench.xstage.xls_tv1.hv_b)={vdd}
+ v(xbench.xstage.tv2_h)=0 v(xbench.xstage.tv2_hb)={vdd} v(xbench.xstage.xls_tv2.hv)=0 v(xbench.xstage.xls_tv2.hv_b)={vdd}
* The ADC hold capacitors float behind their open transmission gates, and without a start
* value the operating point of a mismatch sample could fall back to a transient one.
.ic v(hold_p)=0.6 v(hold_n)=0.6 v(xbench.xstage.ctb)=0
