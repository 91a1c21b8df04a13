* firn-hold pedestal bench
.include benches/stage_fixture.spice
.options method=gear reltol=2e-4 klu

* clock and control pins: reset, then straight into wake and one zero-input row
venable enable 0 {vddl}
vreset reset_source 0 pwl(0 0 110n 0 111n {vddl})
xr_reset reset_source rst_n 0 source_r
vsleep sleep 0 0
vstart start_source 0 {vddl}
xr_start start_source start 0 source_r
vtest test 0 0

* sequencer in d_cosim
xseq clk rst_n sleep start test az cmr1 cmr2 pd clamp tbus tpre tgnd tv1 tv2 pixel_reset tx
+ sample ready vddlb 0 sequencer_cosim

* pixel column at 0.55 V, one diffusion level for both samples
vtarget target 0 0.55
xcolumn col target pixel_reset tx vddb vddlb 0 pixel_column_level

* Start the level servo on its level, the target plus the 0.93 V that the
* servo adds for the follower and select drop, and the columns at their targets, so
* that Newton starts near the answer.
.nodeset v(xcolumn.level)=1.48 v(xcolumn.xservo.column)=0.55 v(col)=0.55

.control
set num_threads=1
* Hold the truncation-error tolerance at 3. With any XSPICE device in the deck (the
* sequencer's d_cosim, or the poly source of a bench level servo) ngspice lowers it from 7
* to 1 for the whole circuit, and the run takes 1.4 to 1.6 times as long. At 7 the power-on
* and power benches lost their time step.
set xtrtol=3
set wr_singlescale
set wr_vecnames
save az tx sample col hold_p hold_n
* The held outputs are read 25 ns after SAMPLE falls at 1.60 us; the run stops before AZ
* closes for the next row.
tran 2n 1.64u
wrdata pedestal.dat az tx sample col hold_p hold_n
.endc
.end
