* firn-hold power bench
.include benches/stage_fixture.spice
* Trapezoidal integration runs this bench in about 5 minutes, Gear in about 6.6 (design notes)
.options method=trap reltol=1e-3 klu
.include build/sequencer_gates.spice

* clock and control pins: reset, wake and two rows; power is taken over the whole second row
venable enable 0 {vddl}
vreset reset_source 0 pwl(0 0 30n 0 31n {vddl})
xr_reset reset_source rst_n 0 source_r
vsleep sleep 0 0
vstart start_source 0 {vddl}
xr_start start_source start 0 source_r
vtest test 0 0

* sequencer on kit gates, from the stage's own VDDL
* The chip's clock reaches the sequencer through a kit buf_4 on the bench's rail, as a clock
* tree would drive it: from the fixture's and2_1 alone the run stopped at a clock edge
* (design notes)
xclock_tree clk_tree clk vddlb 0 sg13g2_buf_4
xseq clk_tree rst_n sleep start test az cmr1 cmr2 pd clamp tbus tpre tgnd tv1 tv2 pixel_reset tx
+ sample ready vddl 0 sequencer

* pixel column, full scale in every row
vtarget_reset target_reset 0 0.75
vtarget_signal target_signal 0 0.45
xcolumn col target_reset target_signal pixel_reset tx vddb vddlb 0 pixel_column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddl) i(vdd) i(vddl) sample
tran 2n 2.15u
let i_vdd = i(vdd)
let i_vddl = i(vddl)
wrdata power.dat vdd vddl i_vdd i_vddl sample
.endc
.end
