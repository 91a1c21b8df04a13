* firn-hold poweron bench
.include benches/stage_parts.spice
.options method=gear reltol=1e-4 klu

* Two stages on one sequencer. Stage a gets VDD first and VDDL 10 us later, stage b gets
* VDDL first and VDD 10 us later; VDDL rises only to its corner value. The bench's own rails
* (pixel column, ADC, clock, reference current) rise in the first 0.1 us, and the stages'
* rails start to rise at 0.2 us, once the bench has settled.
vdd_a vdd_a 0 pwl(0 0 0.2u 0 2.2u {vdd})
vddl_a vddl_a 0 pwl(0 0 12.2u 0 14.2u {vddl})
vdd_b vdd_b 0 pwl(0 0 12.2u 0 14.2u {vdd})
vddl_b vddl_b 0 pwl(0 0 0.2u 0 2.2u {vddl})
vbench vddb 0 pwl(0 0 0.1u {vdd})
vbenchl vddlb 0 pwl(0 0 0.1u {vddl})

* The sequencer is a d_cosim model that does not see its supply. Its reset is asserted at
* 10 ns, as a chip's power-on reset would, and released at 23 us, after both detectors have
* let go. Its ideal outputs reach each stage only through that stage's kit buffers on the
* stage's own VDDL, so with VDDL absent every shifter input sits at VSS, as from an
* unpowered sequencer.
vreset reset_source 0 pwl(0 {vddl} 10n {vddl} 11n 0 23u 0 23.001u {vddl})
xr_reset reset_source rst_n 0 source_r
vsleep sleep 0 0
vstart start_source 0 {vddl}
xr_start start_source start 0 source_r
vtest test 0 0

* 20 MHz clock from 100 ns before the reset is released
vclock clock_source 0 pulse(0 {vddl} 22.9u 1n 1n 24n 50n)
xr_clock clock_source clock_raw 0 source_r
xclock clk clock_raw vddlb vddlb 0 sg13g2_and2_1

xseq clk rst_n sleep start test az cmr1 cmr2 pd clamp tbus tpre tgnd tv1 tv2 pixel_reset tx
+ sample ready vddlb 0 sequencer_cosim

* stages with their references, bus wires, column ADCs and pixel columns, one full-scale row
xbench_a col_a outp_a outn_a hold_p_a hold_n_a tbusp_a tbusn_a vt1_a vt2_a az cmr1 cmr2 pd clamp
+ tbus tpre tgnd tv1 tv2 sample vdd_a vddl_a vddb vddlb 0 loaded_stage
xbench_b col_b outp_b outn_b hold_p_b hold_n_b tbusp_b tbusn_b vt1_b vt2_b az cmr1 cmr2 pd clamp
+ tbus tpre tgnd tv1 tv2 sample vdd_b vddl_b vddb vddlb 0 loaded_stage

* bench references already up
.ic v(xbench_a.vref)=0.55 v(xbench_a.vcm)=0.6 v(vt1_a)=0.15 v(vt2_a)=0.3
+ v(xbench_b.vref)=0.55 v(xbench_b.vcm)=0.6 v(vt1_b)=0.15 v(vt2_b)=0.3

* The level servos of the bench columns start on their levels: started from 0 V at t = 0,
* their gain of 100 drives each diffusion level to tens of volts.
.ic v(xcolumn_a.xservo_reset.column)=0.75 v(xcolumn_a.level_reset)=1.68 v(xcolumn_a.bias)=1
+ v(xcolumn_a.xservo_signal.column)=0.45 v(xcolumn_a.level_signal)=1.38
+ v(xcolumn_b.xservo_reset.column)=0.75 v(xcolumn_b.level_reset)=1.68 v(xcolumn_b.bias)=1
+ v(xcolumn_b.xservo_signal.column)=0.45 v(xcolumn_b.level_signal)=1.38

vtarget_reset target_reset 0 0.75
vtarget_signal target_signal 0 0.45
xcolumn_a col_a target_reset target_signal pixel_reset tx vddb vddlb 0 pixel_column
xcolumn_b col_b target_reset target_signal pixel_reset tx vddb vddlb 0 pixel_column

.control
set num_threads=1
* Hold the truncation-error tolerance at 3. With any XSPICE device in the deck (the
* sequencer's d_cosim, or the poly source of a bench level servo) ngspice lowers it from 7
* to 1 for the whole circuit, and the run takes 1.4 to 1.6 times as long. At 7 the power-on
* and power benches lost their time step.
set xtrtol=3
set wr_singlescale
set wr_vecnames
save rst_n az tx sample vdd_a vddl_a vdd_b vddl_b col_a outp_a outn_a hold_p_a hold_n_a
+ col_b outp_b outn_b hold_p_b hold_n_b xbench_a.xstage.hold xbench_b.xstage.hold
+ v.xbench_a.xreferences.vt1_source#branch v.xbench_a.xreferences.vt2_source#branch
+ v.xbench_b.xreferences.vt1_source#branch v.xbench_b.xreferences.vt2_source#branch
* Every node of the stages and of the bench starts at 0 V, as at power-on, and every rail
* rises from 0 V, so the run starts from there with no operating point. The bench
* references and the level servos start at their own values (above). With the bench's
* rails already up at 0 s, the first time point failed at fast (design notes).
* A 20 ns print step lets the quiet ramps take long steps; the figures moved under 0.03 mV.
tran 20n 24.7u uic
let i_vt1_a = -i(v.xbench_a.xreferences.vt1_source)
let i_vt2_a = -i(v.xbench_a.xreferences.vt2_source)
let i_vt1_b = -i(v.xbench_b.xreferences.vt1_source)
let i_vt2_b = -i(v.xbench_b.xreferences.vt2_source)
let hold_a = v(xbench_a.xstage.hold)
let hold_b = v(xbench_b.xstage.hold)
wrdata poweron.dat rst_n az tx sample vdd_a vddl_a vdd_b vddl_b col_a outp_a outn_a hold_p_a hold_n_a
+ col_b outp_b outn_b hold_p_b hold_n_b hold_a hold_b i_vt1_a i_vt2_a i_vt1_b i_vt2_b
.endc
.end
