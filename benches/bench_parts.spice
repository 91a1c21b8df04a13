* firn-hold bench parts

* Pixel source follower with row select. The floating diffusion is set through two
* sg13_hv PMOS switches, one reset switch closed while AZ is high and one transfer
* switch closed while TX is high, so the column moves on the sequencer's own edges.
* PMOS switches are used because the diffusion sits at 1.3 to 1.9 V, where an NMOS
* with a 3.0 V gate barely conducts at the slow corner.
.subckt pixel COL LEVEL_RESET LEVEL_SIGNAL RESET_B TX_B VDD VSS
xreset LEVEL_RESET RESET_B fd VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xtransfer LEVEL_SIGNAL TX_B fd VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xfd fd VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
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
