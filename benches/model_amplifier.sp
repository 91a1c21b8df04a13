firn-hold model: amplifier blocks

* bench parts: source impedance, column ADC
.include benches/bench_parts.spice

* Open-loop copy at one differential output. It sits in unity gain through 1 Gohm with a
* DC shift in the feedback that puts OUTP - OUTN at LEVEL, as the stability bench's
* open-loop copies do, and takes its AC input through 1 F. Its common-mode servo has a
* gain of 100 through 1 Gohm, as in the loop deck. The column ADC loads each
* output with its transmission gate closed.
.subckt open_loop VBP VBPC VBNC VBN VCMB VCM SAMPLE HIGH LOW VDD VDDL VSS level=0
xamp inp inn outp outn VCM VCMB VBP VBPC VBNC VBN HIGH LOW LOW HIGH LOW HIGH cmc cmc VDD VSS amplifier
xadc outp outn hold_p hold_n SAMPLE VDDL VSS column_adc
vshift_n shift_n outp dc {-level/2}
rfeedback_n shift_n inn 1e9 noisy=0
vshift_p shift_p outn dc {level/2}
rfeedback_p shift_p inp 1e9 noisy=0
vac_p ac_p VSS dc 0 ac 0.5
vac_n ac_n VSS dc 0 ac 0.5 180
cac_p ac_p inp 1
cac_n ac_n inn 1
ecm cmdc VSS value={v(VCMB)+100*((v(outp)+v(outn))/2-v(VCM))}
rcmdc cmdc cmc 1e9
.ends

* Two-port copy at one differential output: as the open-loop copy, with each output
* also reached through 1 F, so that AC sources drive the inputs (INPUT_AC) or the outputs
* (OUTPUT_AC) differentially while the other pair stays at AC ground
.subckt two_port VBP VBPC VBNC VBN VCMB VCM SAMPLE HIGH LOW VDD VDDL VSS level=0 input_ac=0 output_ac=0
xamp inp inn outp outn VCM VCMB VBP VBPC VBNC VBN HIGH LOW LOW HIGH LOW HIGH cmc cmc VDD VSS amplifier
xadc outp outn hold_p hold_n SAMPLE VDDL VSS column_adc
vshift_n shift_n outp dc {-level/2}
rfeedback_n shift_n inn 1e9 noisy=0
vshift_p shift_p outn dc {level/2}
rfeedback_p shift_p inp 1e9 noisy=0
vin_p in_p VSS dc 0 ac {input_ac/2}
vin_n in_n VSS dc 0 ac {input_ac/2} 180
cin_p in_p inp 1
cin_n in_n inn 1
vout_p out_p VSS dc 0 ac {output_ac/2}
vout_n out_n VSS dc 0 ac {output_ac/2} 180
cout_p out_p outp 1
cout_n out_n outn 1
ecm cmdc VSS value={v(VCMB)+100*((v(outp)+v(outn))/2-v(VCM))}
rcmdc cmdc cmc 1e9
.ends


* supply, held phases and shared bias
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vhigh high 0 {vdd}
vlow low 0 0
vsample sample 0 {vddl}
vcm_source vcm_source 0 0.6
xr_vcm vcm_source vcm 0 source_r
iref vdd iref 10u
xbias iref vbp vbpc vbnc vbn vcmb low high vdd 0 bias

* open-loop gain and feedback capacitance along the output, 0 to 0.65 V differential
xol0 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 open_loop level=0
xol1 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 open_loop level=0.1
xol2 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 open_loop level=0.2
xol3 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 open_loop level=0.3
xol4 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 open_loop level=0.4
xol5 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 open_loop level=0.5
xol6 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 open_loop level=0.55
xol7 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 open_loop level=0.6
xol8 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 open_loop level=0.65
xout0 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 two_port level=0 output_ac=1
xout1 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 two_port level=0.1 output_ac=1
xout2 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 two_port level=0.2 output_ac=1
xout3 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 two_port level=0.3 output_ac=1
xout4 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 two_port level=0.4 output_ac=1
xout5 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 two_port level=0.5 output_ac=1
xout6 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 two_port level=0.55 output_ac=1
xout7 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 two_port level=0.6 output_ac=1
xout8 vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 two_port level=0.65 output_ac=1

* input capacitance at mid output
xin vbp vbpc vbnc vbn vcmb vcm sample high low vdd vddl 0 two_port level=0 input_ac=1


* starting point for the operating point
.nodeset v(vbp)={vdd-1.5} v(vbpc)={vdd-2.2} v(vbnc)=0.75 v(vbn)=0.59 v(vcmb)=0.59 v(iref)=0.59
* Start each copy's outputs at their level, because at slow and 0 C the operating point
* otherwise failed on a singular matrix at the outputs.
.nodeset v(xol0.outp)=0.600 v(xol0.outn)=0.600 v(xout0.outp)=0.600 v(xout0.outn)=0.600
.nodeset v(xol1.outp)=0.650 v(xol1.outn)=0.550 v(xout1.outp)=0.650 v(xout1.outn)=0.550
.nodeset v(xol2.outp)=0.700 v(xol2.outn)=0.500 v(xout2.outp)=0.700 v(xout2.outn)=0.500
.nodeset v(xol3.outp)=0.750 v(xol3.outn)=0.450 v(xout3.outp)=0.750 v(xout3.outn)=0.450
.nodeset v(xol4.outp)=0.800 v(xol4.outn)=0.400 v(xout4.outp)=0.800 v(xout4.outn)=0.400
.nodeset v(xol5.outp)=0.850 v(xol5.outn)=0.350 v(xout5.outp)=0.850 v(xout5.outn)=0.350
.nodeset v(xol6.outp)=0.875 v(xol6.outn)=0.325 v(xout6.outp)=0.875 v(xout6.outn)=0.325
.nodeset v(xol7.outp)=0.900 v(xol7.outn)=0.300 v(xout7.outp)=0.900 v(xout7.outn)=0.300
.nodeset v(xol8.outp)=0.925 v(xol8.outn)=0.275 v(xout8.outp)=0.925 v(xout8.outn)=0.275
.nodeset v(xin.outp)=0.6 v(xin.outn)=0.6

* No KLU here, because with it the operating point failed at slow and -20 C
.options method=gear reltol=1e-4

.control
set num_threads=1
echo "model amplifier: AC at 1 kHz"
ac lin 1 1k 1k
let omega = 2*pi*1e3
foreach copy 0 1 2 3 4 5 6 7 8
  let gain = mag(v(xol{$copy}.outp) - v(xol{$copy}.outn))/mag(v(xol{$copy}.inp) - v(xol{$copy}.inn))
  let feedback_p = imag(-i(v.xout{$copy}.vin_p))/omega/0.5
  let feedback_n = imag(-i(v.xout{$copy}.vin_n))/omega/(-0.5)
  let feedback = (feedback_p + feedback_n)/2
  echo "gain gain$copy $&gain feedback$copy $&feedback"
end
let input_p = imag(-i(v.xin.vin_p))/omega/0.5
let input_n = imag(-i(v.xin.vin_n))/omega/(-0.5)
let input = (input_p + input_n)/2
echo "input capacitance $&input"
quit 0
.endc
.end
