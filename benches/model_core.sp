firn-hold model: sampling core blocks

* bench parts: source impedance, column ADC
.include benches/bench_parts.spice

* Capacitances of the extracted core in the amplify phase (AZ open, dummies closed). The
* summing nodes sit at 0.6 V on bench sources whose AC current gives each capacitance.
vcap_inn cap_inn 0 dc 0.6 ac 0
vcap_inp cap_inp 0 dc 0.6 ac 0
vcap_col cap_col 0 dc 0.55 ac 0
vcap_vref cap_vref 0 dc 0.55 ac 0
vcap_outp cap_outp 0 dc 0.6 ac 0
vcap_outn cap_outn 0 dc 0.6 ac 0
vcap_ctb cap_ctb 0 dc 0 ac 0
vcap_az cap_az 0 0
vcap_az_b cap_az_b 0 {vdd}
xcap cap_col cap_vref cap_inn cap_inp cap_outp cap_outn cap_ctb cap_az cap_az_b 0 sampling_core

* Residual charge of the AZ switches and their dummies. AZ falls through the stage's own
* shifter and buffer, the outputs are held through 500 ohm as the amplifier holds them in
* reset, and the summing nodes float once AZ has opened.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vaz az_source 0 pwl(0 {vddl} 20n {vddl} 20.1n 0)
xr_az az_source az_in 0 source_r
xbuf_az az_l az_in vddl 0 sg13g2_buf_1
xls_az az_l az_h az_hb az_hb az_h 0 0 vdd vdd vddl 0 level_shifter
vres_col res_col_source 0 0.55
xr_col res_col_source res_col 0 source_r
vres_vref res_vref_source 0 0.55
xr_vref res_vref_source res_vref 0 source_r
vres_outp res_outp_source 0 0.6
xr_outp res_outp_source res_outp 0 source_r
vres_outn res_outn_source 0 0.6
xr_outn res_outn_source res_outn 0 source_r
vres_ctb res_ctb_source 0 0
xr_ctb res_ctb_source res_ctb 0 source_r
xres res_col res_vref res_inn res_inp res_outp res_outn res_ctb az_h az_hb 0 sampling_core
cw_az az_h 0 8f
cw_az_b az_hb 0 8f

.options method=gear reltol=1e-5

.control
set num_threads=1
echo "model core: capacitances"
let omega = 2*pi*1e6
alter vcap_col acmag=1
ac lin 1 1meg 1meg
let cs_n = imag(i(vcap_inn))/omega
set cs_n = "$&cs_n"
alter vcap_col acmag=0
alter vcap_outp acmag=1
ac lin 1 1meg 1meg
let cf_n = imag(i(vcap_inn))/omega
set cf_n = "$&cf_n"
alter vcap_outp acmag=0
alter vcap_ctb acmag=1
ac lin 1 1meg 1meg
let ct_n = imag(i(vcap_inn))/omega
set ct_n = "$&ct_n"
alter vcap_ctb acmag=0
alter vcap_vref acmag=1
ac lin 1 1meg 1meg
let cs_p = imag(i(vcap_inp))/omega
set cs_p = "$&cs_p"
alter vcap_vref acmag=0
alter vcap_outn acmag=1
ac lin 1 1meg 1meg
let cf_p = imag(i(vcap_inp))/omega
set cf_p = "$&cf_p"
alter vcap_outn acmag=0
alter vcap_inn acmag=0.5
alter vcap_inp acmag=0.5
alter vcap_inp acphase=180
ac lin 1 1meg 1meg
let total_n = -imag(i(vcap_inn))/omega/0.5
let total_p = imag(i(vcap_inp))/omega/0.5
echo "capacitance cs_n $cs_n cf_n $cf_n ct_n $ct_n cs_p $cs_p cf_p $cf_p total_n $&total_n total_p $&total_p"

echo "model core: AZ residual charge"
tran 0.01n 60n
meas tran inn_before find v(res_inn) at=19n
meas tran inn_after find v(res_inn) at=58n
meas tran inp_before find v(res_inp) at=19n
meas tran inp_after find v(res_inp) at=58n
meas tran az_low find v(az_h) at=58n
meas tran az_b_high find v(az_hb) at=58n
let step_inn = inn_after - inn_before
let step_inp = inp_after - inp_before
echo "residual step_inn $&step_inn step_inp $&step_inp az $&az_low az_b $&az_b_high"
quit 0
.endc
.end
