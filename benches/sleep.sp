* firn-hold sleep bench
.include benches/stage_fixture.spice
.options method=gear reltol=1e-3 klu
.include build/sequencer_gates.spice

* clock running, reset into sleep, SLEEP held high
venable enable 0 {vddl}
vreset reset_source 0 pwl(0 0 110n 0 111n {vddl})
xr_reset reset_source rst_n 0 source_r
vsleep_source sleep_source 0 {vddl}
xr_sleep sleep_source sleep 0 source_r
vstart start_source 0 {vddl}
xr_start start_source start 0 source_r
vtest test 0 0

* sequencer on kit gates, from the stage's own VDDL
* The chip's clock reaches the sequencer through a kit buf_4 on the bench's rail, as in the
* power bench
xclock_tree clk_tree clk vddlb 0 sg13g2_buf_4
xseq clk_tree rst_n sleep start test az cmr1 cmr2 pd clamp tbus tpre tgnd tv1 tv2 pixel_reset tx
+ sample ready vddl 0 sequencer

* pixel column held at 0.55 V
vtarget target 0 0.55
xcolumn col target target pixel_reset tx vddb vddlb 0 pixel_column

* Start both level servos on their level, the target plus the 0.93 V that the
* servo adds for the follower and select drop, and the columns at their targets, so
* that Newton starts near the answer.
.nodeset v(xcolumn.level_reset)=1.48 v(xcolumn.level_signal)=1.48 v(col)=0.55
.nodeset v(xcolumn.xservo_reset.column)=0.55 v(xcolumn.xservo_signal.column)=0.55

.control
set num_threads=1
* Hold the truncation-error tolerance at 3. With any XSPICE device in the deck (the
* sequencer's d_cosim, or the poly source of a bench level servo) ngspice lowers it from 7
* to 1 for the whole circuit, and the run takes 1.4 to 1.6 times as long. At 7 the power-on
* and power benches lost their time step.
set xtrtol=3
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddl) i(vdd) i(vddl) sample
tran 2n 1u
let i_vdd = i(vdd)
let i_vddl = i(vddl)
wrdata sleep.dat vdd vddl i_vdd i_vddl sample
.endc
.end
