firn-hold input-referred noise estimate
.include build/amplifier.spice
.include build/bias.spice
.include build/sampling_core.spice

* supply and held phases
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* common inputs
Vcm vcm_source 0 0.6
Vref vref_source 0 0.55
Vcol_r col_source_r 0 0.55 ac 1
Vcol_a col_source_a 0 0.55 ac 1

* reset configuration: AZ closed
Iref_r vdd iref_r 10u
Xbias_r iref_r vbp_r vbpc_r vbnc_r vbn_r vcmb_r low high vdd 0 bias
Rcm_r vcm_source vcm_r 1k
Rcol_r col_source_r col_r 5k
Ccol_r col_r 0 1p
Rref_r vref_source vref_r 5k
Rctb_r ctb_r 0 1k
Xcore_r col_r vref_r inn_r inp_r outp_r outn_r ctb_r high low 0 sampling_core
Xamp_r inp_r inn_r outp_r outn_r vcm_r vcmb_r vbp_r vbpc_r vbnc_r vbn_r high low low high low high cmc_r cmc_r vdd 0 amplifier
XCadcp_r outp_r 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn_r outn_r 0 cap_cmim w=18.2e-6 l=18.2e-6
Ecm_r cmdc_r 0 value={v(vcmb_r)+(v(outp_r)+v(outn_r))/2-v(vcm_r)}
Rcmdc_r cmdc_r cmc_r 1e11 noisy=0

* amplify configuration: AZ open, summing-node DC through 100 Gohm
Iref_a vdd iref_a 10u
Xbias_a iref_a vbp_a vbpc_a vbnc_a vbn_a vcmb_a low high vdd 0 bias
Rcm_a vcm_source vcm_a 1k
Rcol_a col_source_a col_a 5k
Ccol_a col_a 0 1p
Rref_a vref_source vref_a 5k
Rctb_a ctb_a 0 1k
Xcore_a col_a vref_a inn_a inp_a outp_a outn_a ctb_a low high 0 sampling_core
Xamp_a inp_a inn_a outp_a outn_a vcm_a vcmb_a vbp_a vbpc_a vbnc_a vbn_a high low low high low high cmc_a cmc_a vdd 0 amplifier
XCadcp_a outp_a 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn_a outn_a 0 cap_cmim w=18.2e-6 l=18.2e-6
Rdcp_a outp_a inn_a 1e11 noisy=0
Rdcn_a outn_a inp_a 1e11 noisy=0
Ecm_a cmdc_a 0 value={v(vcmb_a)+(v(outp_a)+v(outn_a))/2-v(vcm_a)}
Rcmdc_a cmdc_a cmc_a 1e11 noisy=0

* temperature probe for kT
Rtemp temp_probe 0 1k

* starting point for the operating point
.nodeset v(vbp_r)={vdd-1.5} v(vbpc_r)={vdd-2.2} v(vbnc_r)=0.75 v(vbn_r)=0.59 v(vcmb_r)=0.59 v(iref_r)=0.59
.nodeset v(vbp_a)={vdd-1.5} v(vbpc_a)={vdd-2.2} v(vbnc_a)=0.75 v(vbn_a)=0.59 v(vcmb_a)=0.59 v(iref_a)=0.59
.nodeset v(cmc_r)=0.59 v(cmc_a)=0.59
.nodeset v(outp_r)=0.6 v(outn_r)=0.6 v(outp_a)=0.6 v(outn_a)=0.6 v(inp_a)=0.6 v(inn_a)=0.6

.options method=gear reltol=1e-4

.control
set num_threads=1
set failed=0

echo "noise: operating point"
op
let cm_reset = (v(outp_r) + v(outn_r))/2
let cm_amplify = (v(outp_a) + v(outn_a))/2
echo "operating point: output CM $&cm_reset V in reset, $&cm_amplify V in amplify"
if ( abs(cm_reset - 0.6) > 0.02 ) | ( abs(cm_amplify - 0.6) > 0.02 )
  echo "noise: output common mode off 0.6 V"
  set failed=1
end

* CDS removes what lies well below the 250 ns sample spacing, so start the band at 100 kHz
echo "noise: reset configuration, summing nodes"
noise v(inp_r,inn_r) Vcol_r dec 20 100k 1g 1
echo "noise: amplify configuration, outputs"
noise v(outp_a,outn_a) Vcol_a dec 20 100k 1g 1

* integrated noise of each run
setplot noise4
let reset_summing_uv = 1e6*noise2.onoise_total
let amplify_output_uv = 1e6*noise4.onoise_total
let reset_floor = vecmin(noise1.onoise_spectrum)
let amplify_floor = vecmin(noise3.onoise_spectrum)
echo "lowest spectral density: $&reset_floor V/rtHz in reset, $&amplify_floor V/rtHz in amplify"
echo "reset summing-node noise $&reset_summing_uv uV rms, amplify output noise $&amplify_output_uv uV rms"

* kT/C of the reset sample on Cs and of the ADC sample, both differential
let kelvin = @Rtemp[temp] + 273.15
let kt = 1.380649e-23*kelvin
let reset_sample_uv = 1e6*sqrt(2*kt/1e-12)
let adc_sample_uv = 1e6*sqrt(2*kt/0.5e-12)/2
echo "kT/C at $&kelvin K: reset sample $&reset_sample_uv uV, ADC sample $&adc_sample_uv uV input-referred"

* refer to the input: summing-node noise times (Cs+Ct+Cf)/Cs, output noise over the gain of 2
let input_noise_uv = sqrt((2*reset_summing_uv)^2 + (amplify_output_uv/2)^2 + reset_sample_uv^2 + adc_sample_uv^2)
let noise_ok = (reset_floor gt 0) & (amplify_floor gt 0) & (reset_summing_uv gt 0) & (amplify_output_uv gt 0) & (input_noise_uv lt 1e5)
if ( $failed = 0 ) & ( noise_ok > 0 )
  echo "input_noise_uv = $&input_noise_uv"
else
  echo "noise: FAILED"
  quit 1
end
quit 0
.endc
.end
