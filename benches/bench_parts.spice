* firn-hold bench parts

* Pixel source follower with row select. The floating diffusion is set through two
* sg13_hv PMOS switches, one reset switch closed while PIXEL_RESET is high and one transfer
* switch closed while TX is high, so the column moves on the sequencer's own edges.
* PMOS switches are used because the diffusion sits at 1.3 to 1.9 V, where an NMOS
* with a 3.0 V gate barely conducts at the slow corner. Their well is tied to the reset
* level, the highest level the diffusion sees, because a well on VDD raised their threshold
* so far that the diffusion crept up from 0 V through the whole wake and the first row's
* column sat near 0.06 V. The diffusion holds 0.2 pF, the storage node of a large X-ray
* pixel. The bench's 1 Tohm node shunt (stage_fixture) draws 1.4 pA from it, a drift of
* 7 uV/us, or 30 uV at the output over the stretched 2 us hold.
.subckt pixel COL LEVEL_RESET LEVEL_SIGNAL RESET_B TX_B VDD VSS
xreset LEVEL_RESET RESET_B fd LEVEL_RESET sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xtransfer LEVEL_SIGNAL TX_B fd LEVEL_RESET sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xfd fd VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
xfollower VDD fd source VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
xselect source VDD COL VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
.ends

* Column load, 20 uA mirrored from the bench reference, with 1 pF of column wire
.subckt column_load COL BIAS VSS
xsink COL BIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
cwire COL VSS 1p
.ends

* Column load bias, one diode for every column load on the bench
.subckt column_bias BIAS VDD VSS
ireference VDD BIAS 20u
xdiode BIAS BIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends

* ADC sampling capacitor behind a SAMPLE-driven transmission gate of sg13_lv devices.
* The capacitor keeps the previous row while SAMPLE is low, as the column ADC does.
.subckt adc_sampler IN HOLD SAMPLE VDDL VSS
xinvert sample_b SAMPLE VDDL VSS sg13g2_inv_1
xpass_n IN SAMPLE HOLD VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xpass_p IN sample_b HOLD VDDL sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xhold HOLD VSS cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends

* Source impedance of a bench source, about 500 ohm of rppd
.subckt source_r A B VSS
xr A B VSS rppd w=1e-6 l=1.5e-6 b=0 m=1
.ends

* Floating-diffusion level for a column target. A replica follower with its own select
* switch and column load is servoed so that its column sits on TARGET, and LEVEL is then
* the diffusion voltage that gives that column level at the present corner. The servo
* is bench equipment that stands in for the pixel's reset supply, never for the stage.
.subckt level_servo LEVEL TARGET BIAS VDD VSS
* LEVEL = TARGET + 0.93 V + 100 (TARGET - column): the 0.93 V is the follower and select
* drop at 20 uA, so the loop gain of 100 leaves about 1 mV of error and the operating point
* still converges (a plain gain of 1000 made Newton fail in 19 of 30 mismatch samples).
eservo LEVEL VSS poly(2) TARGET VSS TARGET column 0.93 1 100
xfollower VDD LEVEL source VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
xselect source VDD column VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xsink column BIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends

* Pixel, its row drivers from PIXEL_RESET and TX, and its column load
.subckt pixel_readout COL LEVEL_RESET LEVEL_SIGNAL BIAS PIXEL_RESET TX VDD VDDL VSS
xbuf_reset reset_l PIXEL_RESET VDDL VSS sg13g2_buf_1
xbuf_tx tx_l TX VDDL VSS sg13g2_buf_1
xls_reset reset_l reset_q reset_b VSS VSS VSS VSS VDD VDD VDDL VSS level_shifter
xls_tx tx_l tx_q tx_b VSS VSS VSS VSS VDD VDD VDDL VSS level_shifter
xpixel COL LEVEL_RESET LEVEL_SIGNAL reset_b tx_b VDD VSS pixel
xload COL BIAS VSS column_load
.ends

* Pixel column as the stage sees it, with the two diffusion levels servoed from the
* column targets
.subckt pixel_column COL TARGET_RESET TARGET_SIGNAL PIXEL_RESET TX VDD VDDL VSS
xbias bias VDD VSS column_bias
xservo_reset level_reset TARGET_RESET bias VDD VSS level_servo
xservo_signal level_signal TARGET_SIGNAL bias VDD VSS level_servo
xreadout COL level_reset level_signal bias PIXEL_RESET TX VDD VDDL VSS pixel_readout
.ends

* Pixel column whose reset and transfer switches share one diffusion level, so a row
* differs from zero only by the switches' own kicks
.subckt pixel_column_level COL TARGET PIXEL_RESET TX VDD VDDL VSS
xbias bias VDD VSS column_bias
xservo level TARGET bias VDD VSS level_servo
xreadout COL level level bias PIXEL_RESET TX VDD VDDL VSS pixel_readout
.ends

* Column ADC inputs, both sides
.subckt column_adc OUTP OUTN HOLD_P HOLD_N SAMPLE VDDL VSS
xbuffer sample_l SAMPLE VDDL VSS sg13g2_buf_1
xadc_p OUTP HOLD_P sample_l VDDL VSS adc_sampler
xadc_n OUTN HOLD_N sample_l VDDL VSS adc_sampler
.ends

* Bench references through their source impedance, and the 2 pF test bus wires
.subckt references VREF VCM VT1 VT2 TBUSP TBUSN VSS
vref_source vref_source VSS 0.55
xr_vref vref_source VREF VSS source_r
vcm_source vcm_source VSS 0.6
xr_vcm vcm_source VCM VSS source_r
vt1_source vt1_source VSS 0.15
xr_vt1 vt1_source VT1 VSS source_r
vt2_source vt2_source VSS 0.30
xr_vt2 vt2_source VT2 VSS source_r
xbus_p TBUSP VSS cap_cmim w=36.4e-6 l=36.4e-6 m=1
xbus_n TBUSN VSS cap_cmim w=36.4e-6 l=36.4e-6 m=1
.ends

* Stage as every bench loads it: references, reference current, bus wires and column ADC
.subckt loaded_stage COL OUTP OUTN HOLD_P HOLD_N TBUSP TBUSN VT1 VT2 AZ CMR1 CMR2 PD CLAMP TBUS TPRE
+ TGND TV1 TV2 SAMPLE VDD VDDL VDDB VDDLB VSS
xstage COL vref vcm iref VT1 VT2 OUTP OUTN TBUSP TBUSN AZ CMR1 CMR2 PD CLAMP TBUS TPRE TGND TV1 TV2
+ VDD VDDL VSS firn_hold_stage
xreferences vref vcm VT1 VT2 TBUSP TBUSN VSS references
iref VDDB iref 10u
xadc OUTP OUTN HOLD_P HOLD_N SAMPLE VDDLB VSS column_adc
.ends
