* firn-hold sim bench
.include benches/stage_fixture.spice
* reltol 2e-4 and KLU keep a run under 3 minutes in CI; settling moved 0.1 ns from 1e-4
.options method=gear reltol=2e-4 klu

* row timing, first row after the wake count
.param row0=1050n row=600n

* clock held low for 2 us in the amplify phase of the last row
venable enable_source 0 pwl(0 {vddl} {row0+5*row+430n} {vddl} {row0+5*row+431n} 0
+ {row0+5*row+2430n} 0 {row0+5*row+2431n} {vddl})
xr_enable enable_source enable 0 source_r

* control pins: reset, then straight into wake and rows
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
* servo adds for the follower and select drop, and the columns at their targets, so
* that Newton starts near the answer.
.nodeset v(xcolumn.level_reset)=1.28 v(xcolumn.level_signal)=1.28 v(col)=0.35
.nodeset v(xcolumn.xservo_reset.column)=0.35 v(xcolumn.xservo_signal.column)=0.35

* column targets (reset, signal): (0.35, 0.35) (0.75, 0.45) (0.55, 0.55) (0.65, 0.35) (0.55, 0.40)
* and a stretched (0.75, 0.45). Each level moves while its own pixel switch is open.
vtarget_reset target_reset 0 pwl(0 0.35
+ {row0+1*row-150n} 0.35 {row0+1*row-140n} 0.75
+ {row0+2*row-150n} 0.75 {row0+2*row-140n} 0.55
+ {row0+3*row-150n} 0.55 {row0+3*row-140n} 0.65
+ {row0+4*row-150n} 0.65 {row0+4*row-140n} 0.55
+ {row0+5*row-150n} 0.55 {row0+5*row-140n} 0.75)
vtarget_signal target_signal 0 pwl(0 0.35
+ {row0+1*row+100n} 0.35 {row0+1*row+110n} 0.45
+ {row0+2*row+100n} 0.45 {row0+2*row+110n} 0.55
+ {row0+3*row+100n} 0.55 {row0+3*row+110n} 0.35
+ {row0+4*row+100n} 0.35 {row0+4*row+110n} 0.40
+ {row0+5*row+100n} 0.40 {row0+5*row+110n} 0.45)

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
tran 2n 6.7u
wrdata sim.dat az tx sample col outp outn hold_p hold_n
.endc
.end
