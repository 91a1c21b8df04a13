* firn-hold wake bench
.include benches/stage_fixture.spice
.options method=gear reltol=1e-4 klu

* Stored charge of a long sleep: the floating CMFB refresh capacitors have leaked to
* VSS on both plates, while the clamps hold the sense capacitors.
.include benches/wake_charge.spice

* clock and control pins: reset into sleep, SLEEP falls at 310 ns (clear of the 300 ns
* clock edge), full-scale rows follow
venable enable 0 {vddl}
vreset reset_source 0 pwl(0 0 110n 0 111n {vddl})
xr_reset reset_source rst_n 0 source_r
vsleep sleep_source 0 pwl(0 {vddl} 310n {vddl} 311n 0)
xr_sleep sleep_source sleep 0 source_r
vstart start_source 0 {vddl}
xr_start start_source start 0 source_r
vtest test 0 0

* sequencer in d_cosim
xseq clk rst_n sleep start test az cmr1 cmr2 pd clamp tbus tpre tgnd tv1 tv2 pixel_reset tx
+ sample ready vddlb 0 sequencer_cosim

* pixel column, full scale in every row
vtarget_reset target_reset 0 0.75
vtarget_signal target_signal 0 0.45
xcolumn col target_reset target_signal pixel_reset tx vddb vddlb 0 pixel_column

* Start each level servo on its first row's level, the target plus the 0.93 V that the
* servo adds for the follower and select drop, and the columns at their targets, so
* that Newton starts near the answer.
.nodeset v(xcolumn.level_reset)=1.68 v(xcolumn.level_signal)=1.38 v(col)=0.75
.nodeset v(xcolumn.xservo_reset.column)=0.75 v(xcolumn.xservo_signal.column)=0.45

.control
set num_threads=1
* Hold the truncation-error tolerance at 3. With any XSPICE device in the deck (the
* sequencer's d_cosim, or the poly source of a bench level servo) ngspice lowers it from 7
* to 1 for the whole circuit, and the run takes 1.4 to 1.6 times as long. At 7 the power-on
* and power benches lost their time step.
set xtrtol=3
set wr_singlescale
set wr_vecnames
save sleep az tx sample col hold_p hold_n
tran 2n 4.9u
wrdata wake.dat sleep az tx sample col hold_p hold_n
.endc
.end
