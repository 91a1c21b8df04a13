# Sequencer synthesis to sg13g2 cells

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "$root/build"}]
file mkdir $build

# Read the kit cells and the RTL
puts "synth: reading $liberty"
read_liberty -lib $liberty
read_verilog -sv $root/rtl/sequencer.sv

# Synthesise, keeping the clock gate
# FSM recoding is off so that the clock-gate enable comes straight from flops.
hierarchy -check -top sequencer
synth -top sequencer -flatten -nofsm
opt_clean -purge

# Map flops and logic
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Tie constants and split shared port nets
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Report and write
tee -o $build/sequencer_synth.log stat -liberty $liberty
check -assert
write_verilog -noattr $build/sequencer_gates.v
write_json $build/sequencer_gates.json
puts "synth: wrote $build/sequencer_gates.json"
