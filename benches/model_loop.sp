firn-hold model: amplify loop blocks

* bench parts: source impedance, column ADC
.include benches/bench_parts.spice

* Amplify configuration at one differential output: AC open, Cf in feedback, the column
* ADC on the outputs. The summing nodes take their DC through 100 Gohm from the outputs,
* with a DC shift that puts OUTP - OUTN at LEVEL. A common-mode servo of gain 30 sets CMC
* through 1 Gohm. With the stability bench's gain of 1 through 100 Gohm the operating point
* failed at the fast corner and left the outputs near 0.91 V, and with a gain of 100 it
* failed there once three sink units a side were steered by CMG.
.subckt amplify_copy OUTP OUTN AMPP AMPN HOLDP HOLDN SAMPLE VBP VBPC VBNC VBN VCMB VCM COL VREF HIGH LOW VDD VDDL VSS level=0
xcore COL VREF inn inp OUTP OUTN ctb LOW HIGH VSS sampling_core
xamp inp inn AMPP AMPN VCM VCMB VBP VBPC VBNC VBN HIGH LOW LOW HIGH LOW HIGH cmc cmc VDD VSS amplifier
xadc OUTP OUTN HOLDP HOLDN SAMPLE VDDL VSS column_adc
vctb ctb_source VSS 0
xr_ctb ctb_source ctb VSS source_r
vshift_n shift_n OUTP dc {-level/2}
rdc_n shift_n inn 1e11 noisy=0
vshift_p shift_p OUTN dc {level/2}
rdc_p shift_p inp 1e11 noisy=0
ecm cmdc VSS value={v(VCMB)+10*((v(OUTP)+v(OUTN))/2-v(VCM))}
rcmdc cmdc cmc 1e9
.ends

* supply, held phases, shared bias and references
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vhigh high 0 {vdd}
vlow low 0 0
vcm_source vcm_source 0 0.6
xr_vcm vcm_source vcm 0 source_r
vcol_source col_source 0 0.55
xr_col col_source col 0 source_r
vref_source vref_source 0 0.55
xr_vref vref_source vref 0 source_r
iref vdd iref 10u
xbias iref vbp vbpc vbnc vbn vcmb low high vdd 0 bias

* SAMPLE falls at 20 ns with a 100 ps edge, as the sequencer's bridge drives it
vsample_source sample_source 0 pwl(0 {vddl} 20n {vddl} 20.1n 0)
xr_sample sample_source sample 0 source_r

* Hold step against the output: five copies across a 0.6 V differential output
xhold0 outp0 outn0 outp0 outn0 holdp0 holdn0 sample vbp vbpc vbnc vbn vcmb vcm col vref high low vdd vddl 0 amplify_copy level=0
xhold1 outp1 outn1 outp1 outn1 holdp1 holdn1 sample vbp vbpc vbnc vbn vcmb vcm col vref high low vdd vddl 0 amplify_copy level=0.15
xhold2 outp2 outn2 outp2 outn2 holdp2 holdn2 sample vbp vbpc vbnc vbn vcmb vcm col vref high low vdd vddl 0 amplify_copy level=0.3
xhold3 outp3 outn3 outp3 outn3 holdp3 holdn3 sample vbp vbpc vbnc vbn vcmb vcm col vref high low vdd vddl 0 amplify_copy level=0.45
xhold4 outp4 outn4 outp4 outn4 holdp4 holdn4 sample vbp vbpc vbnc vbn vcmb vcm col vref high low vdd vddl 0 amplify_copy level=0.6

* Loop gain of the amplify configuration by double injection at the outputs, with SAMPLE
* high, as in the stability bench
vsample_high sample_high 0 {vddl}
xloop outp_l outn_l ampp_l ampn_l holdp_l holdn_l sample_high vbp vbpc vbnc vbn vcmb vcm col vref high low vdd vddl 0 amplify_copy level=0
vdmp outp_l ampp_l dc 0 ac 0
vdmn outn_l ampn_l dc 0 ac 0
idmp 0 ampp_l dc 0 ac 0
idmn 0 ampn_l dc 0 ac 0

* starting point for the operating point
.nodeset v(vbp)={vdd-1.5} v(vbpc)={vdd-2.2} v(vbnc)=0.75 v(vbn)=0.59 v(vcmb)=0.59 v(iref)=0.59
.nodeset v(outp0)=0.600 v(outn0)=0.600 v(xhold0.inp)=0.6 v(xhold0.inn)=0.6 v(xhold0.cmc)=0.59
+ v(xhold0.xamp.tail)=1.1 v(xhold0.xamp.foldp)=0.14 v(xhold0.xamp.foldn)=0.14 v(holdp0)=0.600 v(holdn0)=0.600
.nodeset v(outp1)=0.675 v(outn1)=0.525 v(xhold1.inp)=0.6 v(xhold1.inn)=0.6 v(xhold1.cmc)=0.59
+ v(xhold1.xamp.tail)=1.1 v(xhold1.xamp.foldp)=0.14 v(xhold1.xamp.foldn)=0.14 v(holdp1)=0.675 v(holdn1)=0.525
.nodeset v(outp2)=0.750 v(outn2)=0.450 v(xhold2.inp)=0.6 v(xhold2.inn)=0.6 v(xhold2.cmc)=0.59
+ v(xhold2.xamp.tail)=1.1 v(xhold2.xamp.foldp)=0.14 v(xhold2.xamp.foldn)=0.14 v(holdp2)=0.750 v(holdn2)=0.450
.nodeset v(outp3)=0.825 v(outn3)=0.375 v(xhold3.inp)=0.6 v(xhold3.inn)=0.6 v(xhold3.cmc)=0.59
+ v(xhold3.xamp.tail)=1.1 v(xhold3.xamp.foldp)=0.14 v(xhold3.xamp.foldn)=0.14 v(holdp3)=0.825 v(holdn3)=0.375
.nodeset v(outp4)=0.900 v(outn4)=0.300 v(xhold4.inp)=0.6 v(xhold4.inn)=0.6 v(xhold4.cmc)=0.59
+ v(xhold4.xamp.tail)=1.1 v(xhold4.xamp.foldp)=0.14 v(xhold4.xamp.foldn)=0.14 v(holdp4)=0.900 v(holdn4)=0.300
.nodeset v(outp_l)=0.6 v(outn_l)=0.6 v(ampp_l)=0.6 v(ampn_l)=0.6 v(xloop.inp)=0.6 v(xloop.inn)=0.6 v(xloop.cmc)=0.59
+ v(xloop.xamp.tail)=1.1 v(xloop.xamp.foldp)=0.14 v(xloop.xamp.foldn)=0.14 v(holdp_l)=0.6 v(holdn_l)=0.6

.options method=gear reltol=1e-5

.control
set num_threads=1
echo "model loop: differential voltage injection"
alter vdmp acmag=0.5
alter vdmn acmag=0.5
alter vdmn acphase=180
ac dec 10 1k 1g
set dmv = $curplot
echo "model loop: differential current injection"
alter vdmp acmag=0
alter vdmn acmag=0
alter idmp acmag=1
alter idmn acmag=1
alter idmn acphase=180
ac dec 10 1k 1g
set dmi = $curplot

* Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -({$dmv}.v(ampp_l) - {$dmv}.v(ampn_l))/({$dmv}.v(outp_l) - {$dmv}.v(outn_l))
let iy = -({$dmi}.i(vdmp) - {$dmi}.i(vdmn))
let ti = (2 - iy)/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let loop_low = loop_mag[0]
meas ac unity when loop_mag=1 fall=1
meas ac unity_phase find loop_phase at=unity
let margin = 180 + unity_phase
echo "loop gain_1k $&loop_low unity_hz $&unity margin_deg $&margin"

echo "model loop: hold step"
tran 0.05n 50n 0 0.2n
foreach copy 0 1 2 3 4
  meas tran out_p find v(outp{$copy}) at=19n
  meas tran out_n find v(outn{$copy}) at=19n
  meas tran held_p find v(holdp{$copy}) at=45n
  meas tran held_n find v(holdn{$copy}) at=45n
  let output = out_p - out_n
  let step = (held_p - held_n) - output
  let common = (out_p + out_n)/2
  echo "hold output$copy $&output step$copy $&step common$copy $&common"
end
quit 0
.endc
.end
