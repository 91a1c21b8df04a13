* firn-hold stage

* Wire loads are estimates for the routed stage (about 0.2 fF/um of metal 2 to 4).
* They are parasitics of the nets between leaves, not components, so they are plain
* capacitors. A leaf loses its loads here once it is drawn and extracted.

* Every analog leaf is drawn, and the extractions carry each leaf's own metal: the core's
* summing nodes, CTB and output trunks (about 25 fF on each output), the amplifier's folding
* nodes, outputs (about 31 fF each), bias lines and CMFB phase lines (10 to 12 fF each), the
* bias block's own lines (55 to 210 fF, most of it to VSS and between the lines), the test
* network's gate lines (3 to 7 fF), the detector's HOLD and HOLD_B (about 7 fF each) and each
* shifter's Q and Q_B (about 2 fF). The loads below stay for the routes between leaves,
* which are not drawn yet: the outputs to the core, test network and ADC pins, COL, the bias
* lines across the stage, HOLD and HOLD_B to the ten shifters, and each shifted phase from
* its shifter to its switches. About 7 fF of the 15 fF once estimated for each AZ phase is
* the core's gate line, so 8 fF stays for the route from the shifter to the core. The
* amplifier's own CMFB phase lines take the place of the 10 fF once estimated for each, and
* the same 8 fF stands for the route from each shifter to the amplifier and to the test
* network.

.subckt firn_hold_stage COL VREF VCM IREF VT1 VT2 OUTP OUTN TBUSP TBUSN
+ AZ CMR1 CMR2 PD CLAMP TBUS TPRE TGND TV1 TV2 VDD VDDL VSS

* Phase pins are upper case (AZ), their buffered 1.2 V copies end in _l and the
* shifted 3.3 V phases in _h and _hb. SPICE names are case-blind, so the three must differ.

* phase buffers at VDDL
xbuf_az az_l AZ VDDL VSS sg13g2_buf_1
xbuf_cmr1 cmr1_l CMR1 VDDL VSS sg13g2_buf_1
xbuf_cmr2 cmr2_l CMR2 VDDL VSS sg13g2_buf_1
xbuf_pd pd_l PD VDDL VSS sg13g2_buf_1
xbuf_clamp clamp_l CLAMP VDDL VSS sg13g2_buf_1
xbuf_tbus tbus_l TBUS VDDL VSS sg13g2_buf_1
xbuf_tpre tpre_l TPRE VDDL VSS sg13g2_buf_1
xbuf_tgnd tgnd_l TGND VDDL VSS sg13g2_buf_1
xbuf_tv1 tv1_l TV1 VDDL VSS sg13g2_buf_1
xbuf_tv2 tv2_l TV2 VDDL VSS sg13g2_buf_1

* switch drivers
* Until VDDL is good, the detector's HOLD forces every shifter into the safe state: SET
* (Q high) for PD, CLAMP, AZ and TGND, and CLEAR (Q low) for all the others. HOLD_B
* disconnects the shifters' inputs meanwhile. Each shifter's outputs wait for each other,
* so every dummy closes after its main switch opens, except on CMR2. It keeps plain outputs:
* with the wait, the held common mode fell 12 to 16 mV (sim bench, typical and fast), and
* with plain outputs both plates of each refresh capacitor take about the same kick.
xvddl_good VDDL hold hold_b VDD VSS vddl_detector
xls_az az_l az_h az_hb az_hb az_h hold VSS hold_b VDD VDDL VSS level_shifter
xls_cmr1 cmr1_l cmr1_h cmr1_hb cmr1_hb cmr1_h VSS hold hold_b VDD VDDL VSS level_shifter
xls_cmr2 cmr2_l cmr2_h cmr2_hb VSS VSS VSS hold hold_b VDD VDDL VSS level_shifter
xls_pd pd_l pd_h pd_hb pd_hb pd_h hold VSS hold_b VDD VDDL VSS level_shifter
xls_clamp clamp_l clamp_h clamp_hb clamp_hb clamp_h hold VSS hold_b VDD VDDL VSS level_shifter
xls_tbus tbus_l tbus_h tbus_hb tbus_hb tbus_h VSS hold hold_b VDD VDDL VSS level_shifter
xls_tpre tpre_l tpre_h tpre_hb tpre_hb tpre_h VSS hold hold_b VDD VDDL VSS level_shifter
xls_tgnd tgnd_l tgnd_h tgnd_hb tgnd_hb tgnd_h hold VSS hold_b VDD VDDL VSS level_shifter
xls_tv1 tv1_l tv1_h tv1_hb tv1_hb tv1_h VSS hold hold_b VDD VDDL VSS level_shifter
xls_tv2 tv2_l tv2_h tv2_hb tv2_hb tv2_h VSS hold hold_b VDD VDDL VSS level_shifter

* analog leaves
xcore COL VREF inn inp OUTP OUTN ctb az_h az_hb VSS sampling_core
xamp inp inn OUTP OUTN VCM vcmb vbp vbpc vbnc vbn cmr1_h cmr1_hb cmr2_h cmr2_hb clamp_h clamp_hb cmfb cmfb VDD VSS amplifier
xbias IREF vbp vbpc vbnc vbn vcmb pd_h pd_hb VDD VSS bias
xtest ctb COL VREF OUTP OUTN TBUSP TBUSN VCM VT1 VT2 tgnd_h tv1_h tv2_h tbus_h tpre_h VSS test_network

* outputs to core, test network and ADC pins
cw_outp OUTP VSS 30f
cw_outn OUTN VSS 30f
cw_col COL VSS 10f

* bias lines across the stage
cw_vbp vbp VSS 20f
cw_vbpc vbpc VSS 20f
cw_vbnc vbnc VSS 20f
cw_vbn vbn VSS 20f
cw_vcmb vcmb VSS 20f

* detector to the ten shifters
cw_hold hold VSS 20f
cw_hold_b hold_b VSS 20f

* shifted phases to their switches
cw_az az_h VSS 8f
cw_az_b az_hb VSS 8f
cw_cmr1 cmr1_h VSS 8f
cw_cmr1_b cmr1_hb VSS 8f
cw_cmr2 cmr2_h VSS 8f
cw_cmr2_b cmr2_hb VSS 8f
cw_pd pd_h VSS 20f
cw_pd_b pd_hb VSS 20f
cw_clamp clamp_h VSS 8f
cw_clamp_b clamp_hb VSS 8f
cw_tbus tbus_h VSS 8f
cw_tpre tpre_h VSS 8f
cw_tgnd tgnd_h VSS 8f
cw_tv1 tv1_h VSS 8f
cw_tv2 tv2_h VSS 8f
.ends
