* firn-hold stage

* Wire loads are estimates for the routed stage (about 0.2 fF/um of metal 2 to 4).
* They are parasitics of the nets between leaves, not components, so they are plain
* capacitors. A leaf loses its loads here once it is drawn and extracted.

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
xls_az az_l az_h az_hb VDD VDDL VSS level_shifter
xls_cmr1 cmr1_l cmr1_h cmr1_hb VDD VDDL VSS level_shifter
xls_cmr2 cmr2_l cmr2_h cmr2_hb VDD VDDL VSS level_shifter
xls_pd pd_l pd_h pd_hb VDD VDDL VSS level_shifter
xls_clamp clamp_l clamp_h clamp_hb VDD VDDL VSS level_shifter
xls_tbus tbus_l tbus_h tbus_hb VDD VDDL VSS level_shifter
xls_tpre tpre_l tpre_h tpre_hb VDD VDDL VSS level_shifter
xls_tgnd tgnd_l tgnd_h tgnd_hb VDD VDDL VSS level_shifter
xls_tv1 tv1_l tv1_h tv1_hb VDD VDDL VSS level_shifter
xls_tv2 tv2_l tv2_h tv2_hb VDD VDDL VSS level_shifter

* analog leaves
xcore COL VREF inn inp OUTP OUTN ctb az_h az_hb VSS sampling_core
xamp inp inn OUTP OUTN VCM vcmb vbp vbpc vbnc vbn cmr1_h cmr1_hb cmr2_h cmr2_hb clamp_h clamp_hb cmfb cmfb VDD VSS amplifier
xbias IREF vbp vbpc vbnc vbn vcmb pd_h pd_hb VDD VSS bias
xtest ctb COL VREF OUTP OUTN TBUSP TBUSN VCM VT1 VT2 tgnd_h tv1_h tv2_h tbus_h tpre_h VSS test_network

* summing nodes, kept short and matched
cw_inn inn VSS 4f
cw_inp inp VSS 4f
cw_ctb ctb VSS 4f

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

* shifted phases to their switches
cw_az az_h VSS 15f
cw_az_b az_hb VSS 15f
cw_cmr1 cmr1_h VSS 10f
cw_cmr1_b cmr1_hb VSS 10f
cw_cmr2 cmr2_h VSS 10f
cw_cmr2_b cmr2_hb VSS 10f
cw_pd pd_h VSS 20f
cw_pd_b pd_hb VSS 20f
cw_clamp clamp_h VSS 10f
cw_clamp_b clamp_hb VSS 10f
cw_tbus tbus_h VSS 10f
cw_tpre tpre_h VSS 10f
cw_tgnd tgnd_h VSS 10f
cw_tv1 tv1_h VSS 10f
cw_tv2 tv2_h VSS 10f
.ends
