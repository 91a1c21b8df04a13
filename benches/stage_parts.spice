* firn-hold stage parts

* kit cells, leaves, the stage and the bench parts
.include sg13g2_stdcell.spice
.include build/sampling_core.spice
.include build/amplifier.spice
.include build/bias.spice
.include build/level_shifter.spice
.include build/test_network.spice
.include build/vddl_detector.spice
.include spice/firn_hold.spice
.include spice/sequencer_cosim.spice
.include benches/bench_parts.spice
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* Switched-capacitor nodes float in DC while their switches are open. A 1 Tohm shunt on
* every node lets the operating point solve, and leaks under 1 uV from 1 pF in a row.
.options rshunt=1e12
