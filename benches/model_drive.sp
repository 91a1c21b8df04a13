firn-hold model: amplifier drive blocks

* bench parts: source impedance
.include benches/bench_parts.spice

* Copy with its outputs held at 0.6 V by bench sources whose current is read, and its
* inputs at 0.6 V plus or minus half of DIFFERENCE. A DC servo on CMC sets the sum of
* the output currents to zero, as the common-mode loop does while the outputs slew.
.subckt held_outputs VBP VBPC VBNC VBN VCMB VCM HIGH LOW VDD VSS difference=0
xamp inp inn outp outn VCM VCMB VBP VBPC VBNC VBN HIGH LOW LOW HIGH LOW HIGH cmc cmc VDD VSS amplifier
vin_p inp VSS dc {0.6+difference/2} ac 0.5
vin_n inn VSS dc {0.6-difference/2} ac 0.5 180
vout_p outp VSS 0.6
vout_n outn VSS 0.6
bcm cmdc VSS v=v(VCMB)+1e6*(i(vout_p)+i(vout_n))
rcmdc cmdc cmc 1e9
.ends

* Open-loop copy in unity gain through 1 Gohm, for the output offset
.subckt unity VBP VBPC VBNC VBN VCMB VCM HIGH LOW VDD VSS
xamp inp inn outp outn VCM VCMB VBP VBPC VBNC VBN HIGH LOW LOW HIGH LOW HIGH cmc cmc VDD VSS amplifier
xcadc_p outp VSS cap_cmim w=18.2e-6 l=18.2e-6
xcadc_n outn VSS cap_cmim w=18.2e-6 l=18.2e-6
rfeedback_n outp inn 1e9 noisy=0
rfeedback_p outn inp 1e9 noisy=0
ecm cmdc VSS value={v(VCMB)+100*((v(outp)+v(outn))/2-v(VCM))}
rcmdc cmdc cmc 1e9
.ends

* supply, held phases and shared bias
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vcm_source vcm_source 0 0.6
xr_vcm vcm_source vcm 0 source_r
iref vdd iref 10u
xbias iref vbp vbpc vbnc vbn vcmb low high vdd 0 bias

* transconductance, slew current and offset
xheld0 vbp vbpc vbnc vbn vcmb vcm high low vdd 0 held_outputs difference=0
xheld1 vbp vbpc vbnc vbn vcmb vcm high low vdd 0 held_outputs difference=0.6
xunity vbp vbpc vbnc vbn vcmb vcm high low vdd 0 unity

* starting point for the operating point
.nodeset v(vbp)={vdd-1.5} v(vbpc)={vdd-2.2} v(vbnc)=0.75 v(vbn)=0.59 v(vcmb)=0.59 v(iref)=0.59

.options method=gear reltol=1e-5

.control
set num_threads=1
echo "model drive: operating point"
op
let offset = v(xunity.outp) - v(xunity.outn)
let current_p = i(v.xheld1.vout_p) - i(v.xheld0.vout_p)
let current_n = i(v.xheld1.vout_n) - i(v.xheld0.vout_n)
let slew = (abs(current_p) + abs(current_n))/2
echo "drive offset $&offset slew $&slew"
echo "model drive: AC at 1 kHz"
ac lin 1 1k 1k
let transconductance = (mag(i(v.xheld0.vout_p)) + mag(i(v.xheld0.vout_n)))/2
echo "drive transconductance $&transconductance"
quit 0
.endc
.end
