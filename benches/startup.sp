firn-hold startup bench
.include sg13g2_stdcell.spice
.include build/bias.spice
.include build/amplifier.spice
.include build/level_shifter.spice
.include benches/bench_parts.spice
.options method=gear reltol=1e-4

* VDD from 0 V to its corner value in 0.2 us, close to a step, so that the settling after
* the ramp is the block's own; a copy on a 20 us ramp must start too. The reference current
* rises with VDD. The shifters here have no VDDL-good detector: in the stage it holds PD high
* for 1 to 4 us after VDD is up with VDDL present, and the wake path then takes over.
vdd vdd 0 pwl(0 0 0.2u {vdd})
vdd_slow vdd_slow 0 pwl(0 0 20u {vdd})
vddl vddl 0 {vddl}
iref vdd iref pwl(0 0 0.2u 10u)
iref_slow vdd_slow iref_slow pwl(0 0 20u 10u)

* PD low and CLAMP high, each through a kit buffer and a level shifter as in the stage;
* CMR1 and CMR2 low, so their dummy gates sit on VDD
vpd_phase pd_phase 0 0
xbuf_pd pd_l pd_phase vddl 0 sg13g2_buf_1
xbuf_clamp clamp_l vddl vddl 0 sg13g2_buf_1
vcm_source vcm_source 0 0.6
xr_vcm vcm_source vcm 0 source_r

* bias block with the amplifier as its load, clamped to VCM as in the wake, and the wire
* loads of the stage
.subckt biased_amplifier IREF VBP VBPC VBNC VBN VCMB PD_L CLAMP_L VCM VDD VDDL VSS
xls_pd PD_L pd pd_b pd_b pd VSS VSS VDD VDD VDDL VSS level_shifter
xls_clamp CLAMP_L clamp clamp_b clamp_b clamp VSS VSS VDD VDD VDDL VSS level_shifter
xbias IREF VBP VBPC VBNC VBN VCMB pd pd_b VDD VSS bias
xamp VCM VCM outp outn VCM VCMB VBP VBPC VBNC VBN VSS VDD VSS VDD clamp clamp_b cmfb cmfb VDD VSS amplifier
cw_vbp VBP VSS 20f
cw_vbpc VBPC VSS 20f
cw_vbnc VBNC VSS 20f
cw_vbn VBN VSS 20f
cw_vcmb VCMB VSS 20f
cw_pd pd VSS 20f
cw_pd_b pd_b VSS 20f
cw_outp outp VSS 30f
cw_outn outn VSS 30f
.ends

xfast iref vbp vbpc vbnc vbn vcmb pd_l clamp_l vcm vdd vddl 0 biased_amplifier
xslow iref_slow vbp_slow vbpc_slow vbnc_slow vbn_slow vcmb_slow pd_l clamp_l vcm vdd_slow vddl 0
+ biased_amplifier

.control
set num_threads=1
save vdd vdd_slow vbp vbpc vbnc vbn vcmb vbp_slow vbpc_slow vbnc_slow vbn_slow vcmb_slow

* Every node starts at 0 V, as at power-on, so the run starts from there with no operating
* point.
tran 2n 25u 0 5n uic
let ramp_end = 0.2e-6
let rail = v(vdd)[length(time)-1]

* Time after the fast ramp at which each line last sat outside 1% of its final value
let settle_us = 0
let started = 1
foreach line vbp vbpc vbnc vbn vcmb
  let final = v($line)[length(time)-1]
  let outside = (abs(v($line) - final) gt 0.01*abs(final)) * (time ge ramp_end)
  let last = vecmax(time * outside)
  let line_us = max(0, last - ramp_end)*1e6
  echo $line: final $&final V, settled $&line_us us after the ramp
  let settle_us = max(settle_us, line_us)
  if final lt 0.2 | final gt rail - 0.2
    let started = 0
  end
  let final_slow = v({$line}_slow)[length(time)-1]
  let step = abs(final_slow - final)
  echo {$line}_slow: final $&final_slow V
  if step gt 0.01*abs(final)
    let started = 0
  end
end
echo settle_us = $&settle_us
echo started = $&started

* a line still at its rail, or a slow-ramp copy that ends elsewhere, means a failed start
if started < 1
  echo startup: FAIL
  quit 1
end
echo startup: pass
quit 0
.endc
.end
