* firn-hold over-range bench
.include benches/stage_fixture.spice
* reltol 5e-4 keeps the ten rows under 3 minutes. Against 2e-4 the figures moved by 0.4 mV
* at most (fast corner).
.options method=gear reltol=5e-4 klu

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

* Start the reset servo and the column on the band's reset level. The signal servo's
* target of 0 V turns its replica follower off, so its level settles where the replica
* column barely conducts. The pixel's PMOS transfer switch then leaves the diffusion near
* its threshold, so the column stops at 0.11 to 0.15 V and reset minus signal reaches
* 0.60 to 0.64 V.
.nodeset v(xcolumn.level_reset)=1.68 v(xcolumn.level_signal)=0.6 v(col)=0.75
.nodeset v(xcolumn.xservo_reset.column)=0.75 v(xcolumn.xservo_signal.column)=0

* Column targets (reset, signal): eight rows of a fully discharged pixel at (0.75, 0),
* then a zero row (0.55, 0.55) and a full-scale row (0.75, 0.45). Each level moves while
* its own pixel switch is open.
vtarget_reset target_reset 0 pwl(0 0.75
+ {row0+8*row-150n} 0.75 {row0+8*row-140n} 0.55
+ {row0+9*row-150n} 0.55 {row0+9*row-140n} 0.75)
vtarget_signal target_signal 0 pwl(0 0
+ {row0+8*row+100n} 0 {row0+8*row+110n} 0.55
+ {row0+9*row+100n} 0.55 {row0+9*row+110n} 0.45)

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
tran 2n 7.05u
wrdata overrange.dat az tx sample col outp outn hold_p hold_n
.endc
.end
