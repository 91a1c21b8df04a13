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
Xamp_r inp_r inn_r ampp_r ampn_r vcm_r vcmb_r vbp_r vbpc_r vbnc_r vbn_r high low low high low high vdd 0 amplifier
XCadcp_r outp_r 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn_r outn_r 0 cap_cmim w=18.2e-6 l=18.2e-6
Vdmp_r outp_r ampp_r dc 0 ac 0
Vdmn_r outn_r ampn_r dc 0 ac 0
Idmp_r 0 ampp_r dc 0 ac 0
Idmn_r 0 ampn_r dc 0 ac 0
Ecm_r cmdc_r 0 value={v(vcmb_r)+(v(ampp_r)+v(ampn_r))/2-v(vcm_r)}
Rcmdc_r cmdc_r xamp_r.cmc 1e11
Fcm_r xamp_r.cmc xamp_r.cmg Vcopy_r 1
Icm_r 0 xamp_r.cmg dc 0 ac 0
Xcopy_r copyp_r copym_r 0 rppd w=1e-6 l=3.8e-6
Vdrive_r copyp_r 0 dc 0 ac 0
Vcopy_r copym_r 0 0

* amplify configuration: AZ open, Cf feedback, summing-node DC through 100 Gohm
Iref_a vdd iref_a 10u
Xbias_a iref_a vbp_a vbpc_a vbnc_a vbn_a vcmb_a low high vdd 0 bias
Rcm_a vcm_source vcm_a 1k
Rcol_a col_source col_a 5k
Ccol_a col_a 0 1p
Rref_a vref_source vref_a 5k
Rctb_a ctb_a 0 1k
Xcore_a col_a vref_a inn_a inp_a outp_a outn_a ctb_a low high 0 sampling_core
Xamp_a inp_a inn_a ampp_a ampn_a vcm_a vcmb_a vbp_a vbpc_a vbnc_a vbn_a high low low high low high vdd 0 amplifier
XCadcp_a outp_a 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn_a outn_a 0 cap_cmim w=18.2e-6 l=18.2e-6
Rdcp_a outp_a inn_a 1e11 noisy=0
Rdcn_a outn_a inp_a 1e11 noisy=0
Vdmp_a outp_a ampp_a dc 0 ac 0
Vdmn_a outn_a ampn_a dc 0 ac 0
Idmp_a 0 ampp_a dc 0 ac 0
Idmn_a 0 ampn_a dc 0 ac 0
Ecm_a cmdc_a 0 value={v(vcmb_a)+(v(ampp_a)+v(ampn_a))/2-v(vcm_a)}
Rcmdc_a cmdc_a xamp_a.cmc 1e11
Fcm_a xamp_a.cmc xamp_a.cmg Vcopy_a 1
Icm_a 0 xamp_a.cmg dc 0 ac 0
Xcopy_a copyp_a copym_a 0 rppd w=1e-6 l=3.8e-6
Vdrive_a copyp_a 0 dc 0 ac 0
Vcopy_a copym_a 0 0

* open loop with a slow servo holding the outputs at 0.3 V and 0.9 V
Iref_lo vdd iref_lo 10u
Xbias_lo iref_lo vbp_lo vbpc_lo vbnc_lo vbn_lo vcmb_lo low high vdd 0 bias
Rcm_lo vcm_source vcm_lo 1k
Eservo_lo servo_lo 0 value={-10*(v(outp_lo)-v(outn_lo)-(-0.6))}
Rservo_lo servo_lo vid_lo 1e9 noisy=0
Cservo_lo vid_lo 0 1
Vac_lo ac_lo 0 dc 0 ac 0
Einp_lo inp_lo 0 value={0.6+(v(vid_lo)+v(ac_lo))/2}
Einn_lo inn_lo 0 value={0.6-(v(vid_lo)+v(ac_lo))/2}
Xamp_lo inp_lo inn_lo outp_lo outn_lo vcm_lo vcmb_lo vbp_lo vbpc_lo vbnc_lo vbn_lo high low low high low high vdd 0 amplifier
XCadcp_lo outp_lo 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn_lo outn_lo 0 cap_cmim w=18.2e-6 l=18.2e-6
Ecm_lo cmdc_lo 0 value={v(vcmb_lo)+(v(outp_lo)+v(outn_lo))/2-v(vcm_lo)}
Rcmdc_lo cmdc_lo xamp_lo.cmc 1e11

Iref_hi vdd iref_hi 10u
Xbias_hi iref_hi vbp_hi vbpc_hi vbnc_hi vbn_hi vcmb_hi low high vdd 0 bias
Rcm_hi vcm_source vcm_hi 1k
Eservo_hi servo_hi 0 value={-10*(v(outp_hi)-v(outn_hi)-(0.6))}
Rservo_hi servo_hi vid_hi 1e9 noisy=0
Cservo_hi vid_hi 0 1
Vac_hi ac_hi 0 dc 0 ac 0
Einp_hi inp_hi 0 value={0.6+(v(vid_hi)+v(ac_hi))/2}
Einn_hi inn_hi 0 value={0.6-(v(vid_hi)+v(ac_hi))/2}
Xamp_hi inp_hi inn_hi outp_hi outn_hi vcm_hi vcmb_hi vbp_hi vbpc_hi vbnc_hi vbn_hi high low low high low high vdd 0 amplifier
XCadcp_hi outp_hi 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn_hi outn_hi 0 cap_cmim w=18.2e-6 l=18.2e-6
Ecm_hi cmdc_hi 0 value={v(vcmb_hi)+(v(outp_hi)+v(outn_hi))/2-v(vcm_hi)}
Rcmdc_hi cmdc_hi xamp_hi.cmc 1e11

* starting point for the operating point
.nodeset v(vbp_r)={vdd-1.5} v(vbpc_r)={vdd-2.2} v(vbnc_r)=0.75 v(vbn_r)=0.59 v(vcmb_r)=0.59 v(iref_r)=0.59
.nodeset v(xamp_r.cmc)=0.59 v(xamp_r.cmg)=0.59 v(xamp_r.tail)=1.1 v(xamp_r.foldp)=0.14 v(xamp_r.foldn)=0.14
.nodeset v(vbp_a)={vdd-1.5} v(vbpc_a)={vdd-2.2} v(vbnc_a)=0.75 v(vbn_a)=0.59 v(vcmb_a)=0.59 v(iref_a)=0.59
.nodeset v(xamp_a.cmc)=0.59 v(xamp_a.cmg)=0.59 v(xamp_a.tail)=1.1 v(xamp_a.foldp)=0.14 v(xamp_a.foldn)=0.14
.nodeset v(vbp_lo)={vdd-1.5} v(vbpc_lo)={vdd-2.2} v(vbnc_lo)=0.75 v(vbn_lo)=0.59 v(vcmb_lo)=0.59 v(iref_lo)=0.59
.nodeset v(xamp_lo.cmc)=0.59 v(xamp_lo.cmg)=0.59 v(xamp_lo.tail)=1.1 v(xamp_lo.foldp)=0.14 v(xamp_lo.foldn)=0.14
.nodeset v(vbp_hi)={vdd-1.5} v(vbpc_hi)={vdd-2.2} v(vbnc_hi)=0.75 v(vbn_hi)=0.59 v(vcmb_hi)=0.59 v(iref_hi)=0.59
.nodeset v(xamp_hi.cmc)=0.59 v(xamp_hi.cmg)=0.59 v(xamp_hi.tail)=1.1 v(xamp_hi.foldp)=0.14 v(xamp_hi.foldn)=0.14
.nodeset v(ampp_r)=0.6 v(ampn_r)=0.6 v(inp_r)=0.6 v(inn_r)=0.6
.nodeset v(ampp_a)=0.6 v(ampn_a)=0.6 v(inp_a)=0.6 v(inn_a)=0.6
.nodeset v(outp_lo)=0.3 v(outn_lo)=0.9 v(outp_hi)=0.9 v(outn_hi)=0.3

.options method=gear reltol=1e-4

.control
set num_threads=1
set failed=0

echo "stability: operating point"
op
let swing_lo = v(outp_lo)
let swing_hi = v(outp_hi)
let cm_reset = (v(ampp_r) + v(ampn_r))/2
let cm_amplify = (v(ampp_a) + v(ampn_a))/2
echo "operating point: open-loop OUTP at $&swing_lo V and $&swing_hi V, output CM $&cm_reset V in reset, $&cm_amplify V in amplify"
if ( abs(swing_lo - 0.3) > 0.01 ) | ( abs(swing_hi - 0.9) > 0.01 )
  echo "stability: open-loop servo missed its output levels"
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
alter @Vac_lo[acmag]=1
alter @Vac_hi[acmag]=1
ac dec 20 1k 1g
set dmv = $curplot

echo "stability: differential current injection"
alter @Vdmp_r[acmag]=0
alter @Vdmn_r[acmag]=0
alter @Vdmp_a[acmag]=0
alter @Vdmn_a[acmag]=0
alter @Vac_lo[acmag]=0
alter @Vac_hi[acmag]=0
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
alter @Vdrive_r[acmag]=1
alter @Vdrive_a[acmag]=1
ac dec 20 1k 1g
set cmv = $curplot

echo "stability: common-mode current injection"
alter @Vdrive_r[acmag]=0
alter @Vdrive_a[acmag]=0
alter @Icm_r[acmag]=1
alter @Icm_a[acmag]=1
ac dec 20 1k 1g
set cmi = $curplot

* open-loop gain at 1 kHz
let gain_lo = mag({$dmv}.v(outp_lo) - {$dmv}.v(outn_lo))
let gain_hi = mag({$dmv}.v(outp_hi) - {$dmv}.v(outn_hi))
let gain_worst = min(gain_lo[0], gain_hi[0])
let open_loop_gain_db = 20*log10(gain_worst)

* Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -({$dmv}.v(ampp_r) - {$dmv}.v(ampn_r))/({$dmv}.v(outp_r) - {$dmv}.v(outn_r))
let iy = -({$dmi}.i(Vdmp_r) - {$dmi}.i(Vdmn_r))
let ti = (2 - iy)/iy
let dm_r = (tv*ti - 1)/(tv + ti + 2)
let tv = -({$cmv}.v(xamp_r.cmg) - 1)/{$cmv}.v(xamp_r.cmg)
let ix = ({$cmi}.v(xamp_r.cmg) - {$cmi}.v(xamp_r.cmc))*{$cmv}.i(Vcopy_r)
let ti = ix/(1 - ix)
let cm_r = (tv*ti - 1)/(tv + ti + 2)
let tv = -({$dmv}.v(ampp_a) - {$dmv}.v(ampn_a))/({$dmv}.v(outp_a) - {$dmv}.v(outn_a))
let iy = -({$dmi}.i(Vdmp_a) - {$dmi}.i(Vdmn_a))
let ti = (2 - iy)/iy
let dm_a = (tv*ti - 1)/(tv + ti + 2)
let tv = -({$cmv}.v(xamp_a.cmg) - 1)/{$cmv}.v(xamp_a.cmg)
let ix = ({$cmi}.v(xamp_a.cmg) - {$cmi}.v(xamp_a.cmc))*{$cmv}.i(Vcopy_a)
let ti = ix/(1 - ix)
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
