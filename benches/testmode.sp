* firn-hold testmode bench
.include benches/stage_fixture.spice
.options method=gear reltol=1e-3 klu

* Two stages on the same phases: the fixture's stage with its bus wires starting at 0 V,
* and a second one whose bus wires start at 1.32 V. They share only the sequencer, the
* clock and the rails. d_cosim cannot be restarted, so one run holds both starts.
xbench_high col_high outp_high outn_high hold_p_high hold_n_high tbusp_high tbusn_high vt1_high
+ vt2_high az cmr1 cmr2 pd clamp tbus tpre tgnd tv1 tv2 sample vdd vddl vddb vddlb 0 loaded_stage
.ic v(tbusp)=0 v(tbusn)=0 v(col)=0 v(tbusp_high)=1.32 v(tbusn_high)=1.32 v(col_high)=0
.ic v(outp_high)=0.6 v(outn_high)=0.6 v(xbench_high.xstage.cmfb)=0.59
+ v(xbench_high.xstage.inp)=0.6 v(xbench_high.xstage.inn)=0.6
.ic v(hold_p_high)=0.6 v(hold_n_high)=0.6 v(xbench_high.xstage.ctb)=0

* the second stage's detector outputs and shifters, as the fixture gives the first
.ic v(xbench_high.xstage.hold)=0 v(xbench_high.xstage.hold_b)={vdd}
+ v(xbench_high.xstage.az_h)=0 v(xbench_high.xstage.az_hb)={vdd} v(xbench_high.xstage.xls_az.hv)=0 v(xbench_high.xstage.xls_az.hv_b)={vdd}
+ v(xbench_high.xstage.cmr1_h)=0 v(xbench_high.xstage.cmr1_hb)={vdd} v(xbench_high.xstage.xls_cmr1.hv)=0 v(xbench_high.xstage.xls_cmr1.hv_b)={vdd}
+ v(xbench_high.xstage.cmr2_h)=0 v(xbench_high.xstage.cmr2_hb)={vdd} v(xbench_high.xstage.xls_cmr2.hv)=0 v(xbench_high.xstage.xls_cmr2.hv_b)={vdd}
+ v(xbench_high.xstage.pd_h)=0 v(xbench_high.xstage.pd_hb)={vdd} v(xbench_high.xstage.xls_pd.hv)=0 v(xbench_high.xstage.xls_pd.hv_b)={vdd}
+ v(xbench_high.xstage.clamp_h)=0 v(xbench_high.xstage.clamp_hb)={vdd} v(xbench_high.xstage.xls_clamp.hv)=0 v(xbench_high.xstage.xls_clamp.hv_b)={vdd}
+ v(xbench_high.xstage.tbus_h)=0 v(xbench_high.xstage.tbus_hb)={vdd} v(xbench_high.xstage.xls_tbus.hv)=0 v(xbench_high.xstage.xls_tbus.hv_b)={vdd}
+ v(xbench_high.xstage.tpre_h)=0 v(xbench_high.xstage.tpre_hb)={vdd} v(xbench_high.xstage.xls_tpre.hv)=0 v(xbench_high.xstage.xls_tpre.hv_b)={vdd}
+ v(xbench_high.xstage.tgnd_h)=0 v(xbench_high.xstage.tgnd_hb)={vdd} v(xbench_high.xstage.xls_tgnd.hv)=0 v(xbench_high.xstage.xls_tgnd.hv_b)={vdd}
+ v(xbench_high.xstage.tv1_h)=0 v(xbench_high.xstage.tv1_hb)={vdd} v(xbench_high.xstage.xls_tv1.hv)=0 v(xbench_high.xstage.xls_tv1.hv_b)={vdd}
+ v(xbench_high.xstage.tv2_h)=0 v(xbench_high.xstage.tv2_hb)={vdd} v(xbench_high.xstage.xls_tv2.hv)=0 v(xbench_high.xstage.xls_tv2.hv_b)={vdd}

* clock and control pins: reset, wake and test rows
venable enable 0 {vddl}
vreset reset_source 0 pwl(0 0 110n 0 111n {vddl})
xr_reset reset_source rst_n 0 source_r
vsleep sleep 0 0
vstart start_source 0 {vddl}
xr_start start_source start 0 source_r
vtest_source test_source 0 {vddl}
xr_test test_source test 0 source_r

* sequencer in d_cosim
xseq clk rst_n sleep start test az cmr1 cmr2 pd clamp tbus tpre tgnd tv1 tv2 pixel_reset tx
+ sample ready vddlb 0 sequencer_cosim

* No sensor is attached: only the column wire stays on COL.
cwire col 0 1p
cwire_high col_high 0 1p

.control
set num_threads=1
* Hold the truncation-error tolerance at 3. With any XSPICE device in the deck (the
* sequencer's d_cosim, or the poly source of a bench level servo) ngspice lowers it from 7
* to 1 for the whole circuit, and the run takes 1.4 to 1.6 times as long. At 7 the power-on
* and power benches lost their time step.
set xtrtol=3
set wr_singlescale
set wr_vecnames
save pd az sample tv1 tv2 vt1 vt2 outp outn tbusp tbusn vt1_high vt2_high outp_high outn_high tbusp_high tbusn_high
tran 2n 4.8u
wrdata testmode_bus_low.dat pd az sample tv1 tv2 vt1 vt2 outp outn tbusp tbusn
* the second stage's waves under the same names
let vt1 = vt1_high
let vt2 = vt2_high
let outp = outp_high
let outn = outn_high
let tbusp = tbusp_high
let tbusn = tbusn_high
wrdata testmode_bus_high.dat pd az sample tv1 tv2 vt1 vt2 outp outn tbusp tbusn
.endc
.end
