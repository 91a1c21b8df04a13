firn-hold amplifier loop in the reset configuration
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
Vcol col_source 0 0.55

* reset configuration: AZ closed, CMR1 held, the core's Cs and Ct and the ADC load on the outputs
Iref vdd iref 10u
Xbias iref vbp vbpc vbnc vbn vcmb low high vdd 0 bias
Rcm vcm_source vcm 1k
Rcol col_source col 5k
Ccol col 0 1p
Rref vref_source vref 5k
Rctb ctb 0 1k
Xcore col vref inn inp outp outn ctb high low 0 sampling_core
Xamp inp inn ampp ampn vcm vcmb vbp vbpc vbnc vbn high low low high low high cmc cmg vdd 0 amplifier
XCadcp outp 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn outn 0 cap_cmim w=18.2e-6 l=18.2e-6

* Middlebrook injection points at the outputs and between the sense node and the sinks' gates
Vdmp outp ampp dc 0 ac 0
Vdmn outn ampn dc 0 ac 0
Idmp 0 ampp dc 0 ac 0
Idmn 0 ampn dc 0 ac 0
Vcmi cmg cmc dc 0 ac 0
Icmi 0 cmc dc 0 ac 0

* The switched-capacitor CMFB holds CMC only by charge, so its DC level is set through
* 100 Gohm from the output common mode, as in the stability bench.
Ecm cmdc 0 value={v(vcmb)+(v(ampp)+v(ampn))/2-v(vcm)}
Rcmdc cmdc cmc 1e11

* start values on the bias lines and the floating nodes
.nodeset v(vbp)={vdd-1.5} v(vbpc)={vdd-2.2} v(vbnc)=0.75 v(vbn)=0.59 v(vcmb)=0.59 v(iref)=0.59
.nodeset v(cmc)=0.59 v(ampp)=0.6 v(ampn)=0.6 v(inp)=0.6 v(inn)=0.6
.nodeset v(xamp.tail)=1.1 v(xamp.foldp)=0.14 v(xamp.foldn)=0.14

.options method=gear reltol=1e-4

.control
set num_threads=1

echo "amplifier_loop: operating point"
op
let cm_out = (v(ampp) + v(ampn))/2
echo "operating point: output CM $&cm_out V, VBN $&v(vbn) V, CMC $&v(cmc) V"
if abs(cm_out - 0.6) > 0.02
  echo "amplifier_loop: output common mode off 0.6 V"
  quit 1
end

echo "amplifier_loop: differential voltage injection"
alter @Vdmp[acmag]=0.5
alter @Vdmn[acmag]=0.5
alter @Vdmn[acphase]=180
ac dec 20 1k 1g
set dmv = $curplot

echo "amplifier_loop: differential current injection"
alter @Vdmp[acmag]=0
alter @Vdmn[acmag]=0
alter @Idmp[acmag]=1
alter @Idmn[acmag]=1
alter @Idmn[acphase]=180
ac dec 20 1k 1g
set dmi = $curplot

echo "amplifier_loop: common-mode voltage injection"
alter @Idmp[acmag]=0
alter @Idmn[acmag]=0
alter @Vcmi[acmag]=1
ac dec 20 1k 1g
set cmv = $curplot

echo "amplifier_loop: common-mode current injection"
alter @Vcmi[acmag]=0
alter @Icmi[acmag]=1
ac dec 20 1k 1g
set cmi = $curplot

* Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -({$dmv}.v(ampp) - {$dmv}.v(ampn))/({$dmv}.v(outp) - {$dmv}.v(outn))
let iy = -({$dmi}.i(Vdmp) - {$dmi}.i(Vdmn))
let ti = (2 - iy)/iy
let dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -{$cmv}.v(cmc)/{$cmv}.v(cmg)
let iy = -{$cmi}.i(Vcmi)
let ti = (1 - iy)/iy
let cm = (tv*ti - 1)/(tv + ti + 2)

* unity-gain frequency and phase margin of both loops
let mag_dm = mag(dm)
let phase_dm = 180/pi*cph(dm)
let low_dm = mag_dm[0]
meas ac fu_dm when mag_dm=1 fall=1
if fu_dm > 0
  meas ac ph_dm find phase_dm at=fu_dm
else
  echo "amplifier_loop: no unity crossing in the differential loop"
  quit 1
end
let pm_dm = 180 + ph_dm
echo "loop dm: gain $&low_dm at 1 kHz, unity at $&fu_dm Hz, phase margin $&pm_dm deg"

let mag_cm = mag(cm)
let phase_cm = 180/pi*cph(cm)
let low_cm = mag_cm[0]
meas ac fu_cm when mag_cm=1 fall=1
if fu_cm > 0
  meas ac ph_cm find phase_cm at=fu_cm
else
  echo "amplifier_loop: no unity crossing in the common-mode loop"
  quit 1
end
let pm_cm = 180 + ph_cm
echo "loop cm: gain $&low_cm at 1 kHz, unity at $&fu_cm Hz, phase margin $&pm_cm deg"

let unity_mhz = fu_dm/1e6
echo "loop_phase_margin = $&pm_dm"
echo "loop_cm_phase_margin = $&pm_cm"
echo "loop_unity_mhz = $&unity_mhz"
quit 0
.endc
.end
