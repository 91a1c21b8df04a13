* Sequencer co-simulation wrapper

.subckt sequencer_cosim CLK RST_N SLEEP START TEST AZ CMR1 CMR2 PD CLAMP TBUS TPRE TGND TV1 TV2
+ PIXEL_RESET TX SAMPLE READY VDDL VSS

* Inputs at half of 1.2 V
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(SLEEP VSS) %vd(START VSS) %vd(TEST VSS)]
+ [clk_d rst_n_d sleep_d start_d test_d] seq_input
.model seq_input adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* Sequencer in Icarus, model seq_vvp from the bench deck
acore [clk_d rst_n_d sleep_d start_d test_d]
+ [az_d cmr1_d cmr2_d pd_d clamp_d tbus_d tpre_d tgnd_d tv1_d tv2_d pixel_reset_d tx_d
+ sample_d ready_d] seq_vvp

* Ideal 1.2 V outputs
* These levels do not follow VDDL, so buffer them with kit cells before the level shifters.
aout [az_d cmr1_d cmr2_d pd_d clamp_d tbus_d tpre_d tgnd_d tv1_d tv2_d pixel_reset_d tx_d sample_d ready_d]
+ [AZ CMR1 CMR2 PD CLAMP TBUS TPRE TGND TV1 TV2 PIXEL_RESET TX SAMPLE READY] seq_output
.model seq_output dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+ t_rise=100p t_fall=100p

.ends sequencer_cosim
