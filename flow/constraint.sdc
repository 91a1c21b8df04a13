# Sequencer constraints

current_design sequencer

# Bench clock, 20 MHz
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Inputs and outputs at a fifth of the period
# START, TEST and RST_N are launched on the same clock. SLEEP is synchronised
# inside, but it is timed too because it also drives the clock gate's enable.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Kit buffers on every pin
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
