firn-hold amplifier stability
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

* reset configuration: AZ closed, CMR1 held
Iref_r vdd iref_r 10u
Xbias_r iref_r vbp_r vbpc_r vbnc_r vbn_r vcmb_r low high vdd 0 bias
Rcm_r vcm_source vcm_r 1k
Rcol_r col_source col_r 5k
Ccol_r col_r 0 1p
Rref_r vref_source vref_r 5k
Rctb_r ctb_r 0 1k
Xcore_r col_r vref_r inn_r inp_r outp_r outn_r ctb_r high low 0 sampling_core
Xamp_r inp_r inn_r ampp_r ampn_r vcm_r vcmb_r vbp_r vbpc_r vbnc_r vbn_r high low low high low high cmc_r cmg_r vdd 0 amplifier
XCadcp_r outp_r 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn_r outn_r 0 cap_cmim w=18.2e-6 l=18.2e-6
Vdmp_r outp_r ampp_r dc 0 ac 0
Vdmn_r outn_r ampn_r dc 0 ac 0
Idmp_r 0 ampp_r dc 0 ac 0
Idmn_r 0 ampn_r dc 0 ac 0
Ecm_r cmdc_r 0 value={v(vcmb_r)+(v(ampp_r)+v(ampn_r))/2-v(vcm_r)}
Rcmdc_r cmdc_r cmc_r 1e11
Vcmi_r cmg_r cmc_r dc 0 ac 0
Icmi_r 0 cmc_r dc 0 ac 0

* amplify configuration: AZ open, Cf feedback, summing-node DC through 100 Gohm
Iref_a vdd iref_a 10u
Xbias_a iref_a vbp_a vbpc_a vbnc_a vbn_a vcmb_a low high vdd 0 bias
Rcm_a vcm_source vcm_a 1k
Rcol_a col_source col_a 5k
Ccol_a col_a 0 1p
Rref_a vref_source vref_a 5k
Rctb_a ctb_a 0 1k
Xcore_a col_a vref_a inn_a inp_a outp_a outn_a ctb_a low high 0 sampling_core
Xamp_a inp_a inn_a ampp_a ampn_a vcm_a vcmb_a vbp_a vbpc_a vbnc_a vbn_a high low low high low high cmc_a cmg_a vdd 0 amplifier
XCadcp_a outp_a 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn_a outn_a 0 cap_cmim w=18.2e-6 l=18.2e-6
Rdcp_a outp_a inn_a 1e11 noisy=0
Rdcn_a outn_a inp_a 1e11 noisy=0
Vdmp_a outp_a ampp_a dc 0 ac 0
Vdmn_a outn_a ampn_a dc 0 ac 0
Idmp_a 0 ampp_a dc 0 ac 0
Idmn_a 0 ampn_a dc 0 ac 0
Ecm_a cmdc_a 0 value={v(vcmb_a)+(v(ampp_a)+v(ampn_a))/2-v(vcm_a)}
Rcmdc_a cmdc_a cmc_a 1e11
Vcmi_a cmg_a cmc_a dc 0 ac 0
Icmi_a 0 cmc_a dc 0 ac 0

* Open loop at the lowest output. Each copy sits in unity gain through 1 Gohm, with a DC
* shift in the feedback that puts one output at 0.28 V and the other at 0.92 V, and takes
* its AC input through 1 F. The amplifier's own gain holds the levels, so no servo is needed.
.param low_out=0.28
Iref_lo vdd iref_lo 10u
Xbias_lo iref_lo vbp_lo vbpc_lo vbnc_lo vbn_lo vcmb_lo low high vdd 0 bias
Rcm_lo vcm_source vcm_lo 1k
Xamp_lo inp_lo inn_lo outp_lo outn_lo vcm_lo vcmb_lo vbp_lo vbpc_lo vbnc_lo vbn_lo high low low high low high cmc_lo cmc_lo vdd 0 amplifier
XCadcp_lo outp_lo 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn_lo outn_lo 0 cap_cmim w=18.2e-6 l=18.2e-6
Vshiftn_lo shiftn_lo outp_lo dc {0.6-low_out}
Rfbn_lo shiftn_lo inn_lo 1e9 noisy=0
Vshiftp_lo shiftp_lo outn_lo dc {low_out-0.6}
Rfbp_lo shiftp_lo inp_lo 1e9 noisy=0
Vacp_lo acp_lo 0 dc 0 ac 0
Vacn_lo acn_lo 0 dc 0 ac 0
Cacp_lo acp_lo inp_lo 1
Cacn_lo acn_lo inn_lo 1
Ecm_lo cmdc_lo 0 value={v(vcmb_lo)+(v(outp_lo)+v(outn_lo))/2-v(vcm_lo)}
Rcmdc_lo cmdc_lo cmc_lo 1e11

Iref_hi vdd iref_hi 10u
Xbias_hi iref_hi vbp_hi vbpc_hi vbnc_hi vbn_hi vcmb_hi low high vdd 0 bias
Rcm_hi vcm_source vcm_hi 1k
Xamp_hi inp_hi inn_hi outp_hi outn_hi vcm_hi vcmb_hi vbp_hi vbpc_hi vbnc_hi vbn_hi high low low high low high cmc_hi cmc_hi vdd 0 amplifier
XCadcp_hi outp_hi 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn_hi outn_hi 0 cap_cmim w=18.2e-6 l=18.2e-6
Vshiftn_hi shiftn_hi outp_hi dc {low_out-0.6}
Rfbn_hi shiftn_hi inn_hi 1e9 noisy=0
Vshiftp_hi shiftp_hi outn_hi dc {0.6-low_out}
Rfbp_hi shiftp_hi inp_hi 1e9 noisy=0
Vacp_hi acp_hi 0 dc 0 ac 0
Vacn_hi acn_hi 0 dc 0 ac 0
Cacp_hi acp_hi inp_hi 1
Cacn_hi acn_hi inn_hi 1
Ecm_hi cmdc_hi 0 value={v(vcmb_hi)+(v(outp_hi)+v(outn_hi))/2-v(vcm_hi)}
Rcmdc_hi cmdc_hi cmc_hi 1e11

* starting point for the operating point
.nodeset v(vbp_r)={vdd-1.5} v(vbpc_r)={vdd-2.2} v(vbnc_r)=0.75 v(vbn_r)=0.59 v(vcmb_r)=0.59 v(iref_r)=0.59
.nodeset v(cmc_r)=0.59 v(xamp_r.tail)=1.1 v(xamp_r.foldp)=0.14 v(xamp_r.foldn)=0.14
.nodeset v(vbp_a)={vdd-1.5} v(vbpc_a)={vdd-2.2} v(vbnc_a)=0.75 v(vbn_a)=0.59 v(vcmb_a)=0.59 v(iref_a)=0.59
.nodeset v(cmc_a)=0.59 v(xamp_a.tail)=1.1 v(xamp_a.foldp)=0.14 v(xamp_a.foldn)=0.14
.nodeset v(vbp_lo)={vdd-1.5} v(vbpc_lo)={vdd-2.2} v(vbnc_lo)=0.75 v(vbn_lo)=0.59 v(vcmb_lo)=0.59 v(iref_lo)=0.59
.nodeset v(cmc_lo)=0.59 v(xamp_lo.tail)=1.1 v(xamp_lo.foldp)=0.14 v(xamp_lo.foldn)=0.14
.nodeset v(vbp_hi)={vdd-1.5} v(vbpc_hi)={vdd-2.2} v(vbnc_hi)=0.75 v(vbn_hi)=0.59 v(vcmb_hi)=0.59 v(iref_hi)=0.59
.nodeset v(cmc_hi)=0.59 v(xamp_hi.tail)=1.1 v(xamp_hi.foldp)=0.14 v(xamp_hi.foldn)=0.14
.nodeset v(ampp_r)=0.6 v(ampn_r)=0.6 v(inp_r)=0.6 v(inn_r)=0.6
.nodeset v(ampp_a)=0.6 v(ampn_a)=0.6 v(inp_a)=0.6 v(inn_a)=0.6
.nodeset v(outp_lo)={low_out} v(outn_lo)={1.2-low_out} v(outp_hi)={1.2-low_out} v(outn_hi)={low_out}
.nodeset v(inp_lo)=0.6 v(inn_lo)=0.6 v(inp_hi)=0.6 v(inn_hi)=0.6

.options method=gear reltol=1e-4

.control
set num_threads=1
set failed=0

echo "stability: operating point"
op
let swing_lo = v(outp_lo) - v(outn_lo)
let swing_hi = v(outp_hi) - v(outn_hi)
let low_lo = v(outp_lo)
let low_hi = v(outn_hi)
let cm_reset = (v(ampp_r) + v(ampn_r))/2
let cm_amplify = (v(ampp_a) + v(ampn_a))/2
let fold_lo = v(xamp_lo.foldp)
let shift = v(shiftn_lo) - v(outp_lo)
let lowest = min(low_lo, low_hi)
set lowest = "$&lowest"
echo "operating point: open-loop outputs differ by $&swing_lo V and $&swing_hi V, lowest at $&low_lo V and $&low_hi V, fold $&fold_lo V"
echo "operating point: output CM $&cm_reset V in reset, $&cm_amplify V in amplify"
if ( abs(swing_lo + 2*shift) > 0.005 ) | ( abs(swing_hi - 2*shift) > 0.005 )
  echo "stability: open-loop copies missed their output swing"
  set failed=1
end
if ( abs(cm_reset - 0.6) > 0.02 ) | ( abs(cm_amplify - 0.6) > 0.02 )
  echo "stability: output common mode off 0.6 V"
  set failed=1
end

echo "stability: differential voltage injection"
alter @Vdmp_r[acmag]=0.5
alter @Vdmn_r[acmag]=0.5
alter @Vdmn_r[acphase]=180
alter @Vdmp_a[acmag]=0.5
alter @Vdmn_a[acmag]=0.5
alter @Vdmn_a[acphase]=180
alter @Vacp_lo[acmag]=0.5
alter @Vacn_lo[acmag]=0.5
alter @Vacn_lo[acphase]=180
alter @Vacp_hi[acmag]=0.5
alter @Vacn_hi[acmag]=0.5
alter @Vacn_hi[acphase]=180
ac dec 20 1k 1g
set dmv = $curplot

echo "stability: differential current injection"
alter @Vdmp_r[acmag]=0
alter @Vdmn_r[acmag]=0
alter @Vdmp_a[acmag]=0
alter @Vdmn_a[acmag]=0
alter @Vacp_lo[acmag]=0
alter @Vacn_lo[acmag]=0
alter @Vacp_hi[acmag]=0
alter @Vacn_hi[acmag]=0
alter @Idmp_r[acmag]=1
alter @Idmn_r[acmag]=1
alter @Idmn_r[acphase]=180
alter @Idmp_a[acmag]=1
alter @Idmn_a[acmag]=1
alter @Idmn_a[acphase]=180
ac dec 20 1k 1g
set dmi = $curplot

echo "stability: common-mode voltage injection"
alter @Idmp_r[acmag]=0
alter @Idmn_r[acmag]=0
alter @Idmp_a[acmag]=0
alter @Idmn_a[acmag]=0
alter @Vcmi_r[acmag]=1
alter @Vcmi_a[acmag]=1
ac dec 20 1k 1g
set cmv = $curplot

echo "stability: common-mode current injection"
alter @Vcmi_r[acmag]=0
alter @Vcmi_a[acmag]=0
alter @Icmi_r[acmag]=1
alter @Icmi_a[acmag]=1
ac dec 20 1k 1g
set cmi = $curplot

* open-loop gain at 1 kHz, lowest output
let gain_lo = mag({$dmv}.v(outp_lo) - {$dmv}.v(outn_lo))
let gain_hi = mag({$dmv}.v(outp_hi) - {$dmv}.v(outn_hi))
let gain_worst = min(gain_lo[0], gain_hi[0])
let open_loop_gain_db = 20*log10(gain_worst)

* Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2): the differential loop at
* the outputs, the common-mode loop between the sense node and the steered sinks' gates
let tv = -({$dmv}.v(ampp_r) - {$dmv}.v(ampn_r))/({$dmv}.v(outp_r) - {$dmv}.v(outn_r))
let iy = -({$dmi}.i(Vdmp_r) - {$dmi}.i(Vdmn_r))
let ti = (2 - iy)/iy
let dm_r = (tv*ti - 1)/(tv + ti + 2)
let tv = -{$cmv}.v(cmc_r)/{$cmv}.v(cmg_r)
let iy = -{$cmi}.i(Vcmi_r)
let ti = (1 - iy)/iy
let cm_r = (tv*ti - 1)/(tv + ti + 2)
let tv = -({$dmv}.v(ampp_a) - {$dmv}.v(ampn_a))/({$dmv}.v(outp_a) - {$dmv}.v(outn_a))
let iy = -({$dmi}.i(Vdmp_a) - {$dmi}.i(Vdmn_a))
let ti = (2 - iy)/iy
let dm_a = (tv*ti - 1)/(tv + ti + 2)
let tv = -{$cmv}.v(cmc_a)/{$cmv}.v(cmg_a)
let iy = -{$cmi}.i(Vcmi_a)
let ti = (1 - iy)/iy
let cm_a = (tv*ti - 1)/(tv + ti + 2)

* unity-gain frequency and phase margin of each loop
let mag_dm_r = mag(dm_r)
let phase_dm_r = 180/pi*cph(dm_r)
let low_dm_r = mag_dm_r[0]
meas ac fu_dm_r when mag_dm_r=1 fall=1
if fu_dm_r > 0
  meas ac ph_dm_r find phase_dm_r at=fu_dm_r
  let pm_dm_r = 180 + ph_dm_r
  echo "loop dm_r: gain $&low_dm_r at 1 kHz, unity at $&fu_dm_r Hz, phase margin $&pm_dm_r deg"
else
  echo "stability: no unity crossing in loop dm_r"
  set failed=1
end
let mag_dm_a = mag(dm_a)
let phase_dm_a = 180/pi*cph(dm_a)
let low_dm_a = mag_dm_a[0]
meas ac fu_dm_a when mag_dm_a=1 fall=1
if fu_dm_a > 0
  meas ac ph_dm_a find phase_dm_a at=fu_dm_a
  let pm_dm_a = 180 + ph_dm_a
  echo "loop dm_a: gain $&low_dm_a at 1 kHz, unity at $&fu_dm_a Hz, phase margin $&pm_dm_a deg"
else
  echo "stability: no unity crossing in loop dm_a"
  set failed=1
end
let mag_cm_r = mag(cm_r)
let phase_cm_r = 180/pi*cph(cm_r)
let low_cm_r = mag_cm_r[0]
meas ac fu_cm_r when mag_cm_r=1 fall=1
if fu_cm_r > 0
  meas ac ph_cm_r find phase_cm_r at=fu_cm_r
  let pm_cm_r = 180 + ph_cm_r
  echo "loop cm_r: gain $&low_cm_r at 1 kHz, unity at $&fu_cm_r Hz, phase margin $&pm_cm_r deg"
else
  echo "stability: no unity crossing in loop cm_r"
  set failed=1
end
let mag_cm_a = mag(cm_a)
let phase_cm_a = 180/pi*cph(cm_a)
let low_cm_a = mag_cm_a[0]
meas ac fu_cm_a when mag_cm_a=1 fall=1
if fu_cm_a > 0
  meas ac ph_cm_a find phase_cm_a at=fu_cm_a
  let pm_cm_a = 180 + ph_cm_a
  echo "loop cm_a: gain $&low_cm_a at 1 kHz, unity at $&fu_cm_a Hz, phase margin $&pm_cm_a deg"
else
  echo "stability: no unity crossing in loop cm_a"
  set failed=1
end

if $failed = 0
  let phase_margin_deg = min(pm_dm_r, pm_dm_a)
  let cm_phase_margin_deg = min(pm_cm_r, pm_cm_a)
  let unity_gain_mhz = fu_dm_a/1e6
  echo "open_loop_gain_db = $&open_loop_gain_db"
  echo "open_loop_low_v = $lowest"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
  echo "unity_gain_mhz = $&unity_gain_mhz"
else
  echo "stability: FAILED"
  quit 1
end
quit 0
.endc
.end
