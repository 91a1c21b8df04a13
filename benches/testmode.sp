* firn-hold testmode bench
.include sg13g2_stdcell.spice
.include build/sampling_core.spice
.include build/amplifier.spice
.include build/bias.spice
.include build/level_shifter.spice
.include build/test_network.spice
.include spice/firn_hold.spice
.include spice/sequencer_cosim.spice
.include benches/bench_parts.spice
.include benches/stage_fixture.spice
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.options method=gear reltol=1e-4

* bus wires start at 0 V, then at 1.32 V in the second run
.param bus_start=0
.ic v(tbusp)={bus_start} v(tbusn)={bus_start} v(col)=0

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
xseq clk rst_n sleep start test az cmr1 cmr2 pd clamp tbus tpre tgnd tv1 tv2 tx sample ready vddlb 0
+ sequencer_cosim

* No sensor is attached: only the column wire stays on COL.
cwire col 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save az sample tv1 tv2 vt1 vt2 outp outn tbusp tbusn
tran 0.5n 4.6u
wrdata testmode_bus_low.dat az sample tv1 tv2 vt1 vt2 outp outn tbusp tbusn
alterparam bus_start=1.32
reset
tran 0.5n 4.6u
wrdata testmode_bus_high.dat az sample tv1 tv2 vt1 vt2 outp outn tbusp tbusn
.endc
.end
