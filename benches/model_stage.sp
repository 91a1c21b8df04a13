firn-hold model: short stage run
* The sim bench's stage, column, ADC and sequencer, with four rows from the wake: two at
* full scale and two at mid scale, and no stretched row.
.include benches/stage_fixture.spice
.options method=gear reltol=2e-4 klu

* row timing, first row after the wake count
.param row0=1050n row=600n

* control pins: reset, then straight into wake and rows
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

* pixel column
xcolumn col target_reset target_signal pixel_reset tx vddb vddlb 0 pixel_column

* Start each level servo on its first row's level, the target plus the 0.93 V that the
* servo adds for the follower and select drop, and the columns at their targets.
.nodeset v(xcolumn.level_reset)=1.68 v(xcolumn.level_signal)=1.38 v(col)=0.75
.nodeset v(xcolumn.xservo_reset.column)=0.75 v(xcolumn.xservo_signal.column)=0.45

* column targets (reset, signal): (0.75, 0.45) (0.55, 0.40) (0.65, 0.35) (0.60, 0.45)
vtarget_reset target_reset 0 pwl(0 0.75
+ {row0+1*row-150n} 0.75 {row0+1*row-140n} 0.55
+ {row0+2*row-150n} 0.55 {row0+2*row-140n} 0.65
+ {row0+3*row-150n} 0.65 {row0+3*row-140n} 0.60)
vtarget_signal target_signal 0 pwl(0 0.45
+ {row0+1*row+100n} 0.45 {row0+1*row+110n} 0.40
+ {row0+2*row+100n} 0.40 {row0+2*row+110n} 0.35
+ {row0+3*row+100n} 0.35 {row0+3*row+110n} 0.45)

.control
set num_threads=1
* Hold the truncation-error tolerance at 3. With any XSPICE device in the deck (the
* sequencer's d_cosim, or the poly source of a bench level servo) ngspice lowers it from 7
* to 1 for the whole circuit, and the run takes 1.4 to 1.6 times as long. At 7 the power-on
* and power benches lost their time step.
set xtrtol=3
set wr_singlescale
set wr_vecnames
save az tx sample col outp outn hold_p hold_n
tran 2n 3.45u
wrdata model_stage.dat az tx sample col outp outn hold_p hold_n
quit 0
.endc
.end
