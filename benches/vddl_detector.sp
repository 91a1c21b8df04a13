vddl_detector bench
.include sg13g2_stdcell.spice
.include build/level_shifter.spice
.include build/vddl_detector.spice
.option method=gear reltol=1e-4

* Rails: VDD ramps up with VDDL absent, then VDDL rises slowly through the release level,
* falls slowly through the assert level and returns to its corner value. At 0.1 mV/us the
* comparator lags the ramp by about 3 mV. The detector has rails of its own, so its current
* can be read apart from the shifters'.
.param up_end=5.2m down_end=10.3m
vdd vdd 0 pwl(0 0 5u {vdd})
vdd_detector vdd_detector 0 pwl(0 0 5u {vdd})
vddl vddl 0 pwl(0 0 100u 0 110u 0.6 {up_end} 1.11 {up_end+100u} 1.11 {down_end} 0.6
+ {down_end+10u} {vddl})
vddl_detector vddl_detector 0 pwl(0 0 100u 0 110u 0.6 {up_end} 1.11 {up_end+100u} 1.11 {down_end} 0.6
+ {down_end+10u} {vddl})
vss vss 0 0

xdut vddl_detector hold hold_b vdd_detector vss vddl_detector

* Two of the ten shifters, each with its input against its safe state: a SET one (safe
* high) with its phase low and a CLEAR one (safe low) with its phase high
xphase_low phase_low vss vddl vss sg13g2_buf_1
xphase_high phase_high vddl vddl vss sg13g2_buf_1
xset phase_low set_q set_qb set_qb set_q hold vss hold_b vdd vddl vss level_shifter
xclear phase_high clear_q clear_qb clear_qb clear_q vss hold hold_b vdd vddl vss level_shifter
cset_q set_q vss 30f
cset_qb set_qb vss 30f
cclear_q clear_q vss 30f
cclear_qb clear_qb vss 30f

* force and enable gates of the other eight shifters, and the HOLD and HOLD_B wires
xforce1 vss hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xforce2 vss hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xforce3 vss hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xforce4 vss hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xforce5 vss hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xforce6 vss hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xforce7 vss hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xforce8 vss hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xenable1 common1 hold_b vss vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xenable2 common2 hold_b vss vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xenable3 common3 hold_b vss vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xenable4 common4 hold_b vss vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xenable5 common5 hold_b vss vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xenable6 common6 hold_b vss vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xenable7 common7 hold_b vss vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xenable8 common8 hold_b vss vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
chold hold vss 20f
chold_b hold_b vss 20f

.control
set num_threads=1
save vdd vddl hold set_q clear_q vdd_detector#branch vddl_detector#branch
echo vddl_detector: VDD ramp, then VDDL up to 1.11 V and down to 0.6 V at 0.1 mV/us
* Take steps of 0.5 us at most. With 1 us, the step after a HOLD edge stopped the run on the
* pnp's nanoampere emitter at the typical_cold and fast_wcs crossings.
tran 0.1u 10.5m 0 0.5u

* stop here if the run ended early
let stop_time = time[length(time)-1]
if stop_time < 10.5m*(1 - 1e-6)
  echo vddl_detector: the run ended at $&stop_time s
  echo vddl_detector: FAIL
  quit 1
end

let rail = -1
meas tran rail find v(vdd) at=50u
let half = rail/2

* HOLD must follow VDD up while VDDL is absent
let start_ratio = -1
meas tran hold_start min v(hold) from=10u to=100u
let start_ratio = hold_start/rail

* release and assert levels
let release_v = -1
let assert_v = -1
let t_release = -1
let t_assert = -1
meas tran t_release when v(hold)=$&half fall=1 from=110u to=5.3m
meas tran t_assert when v(hold)=$&half rise=1 from=5.3m to=10.3m
if t_release > 0
  meas tran release_v find v(vddl) at=$&t_release
end
if t_assert > 0
  meas tran assert_v find v(vddl) at=$&t_assert
end

* safe state at VDDL = 0.7 V on the way up, inputs followed at 1.11 V (5.29 ms), safe again
* at 0.7 V
* on the way down
let safe_errors = 0
let t_up = -1
let t_down = -1
meas tran t_up when v(vddl)=0.7 rise=1
meas tran t_down when v(vddl)=0.7 fall=1
foreach when $&t_up $&t_down
  meas tran set_level find v(set_q) at=$when
  meas tran clear_level find v(clear_q) at=$when
  if set_level < 0.9*rail | clear_level > 0.1*rail
    let safe_errors = safe_errors + 1
  end
end
meas tran set_free find v(set_q) at=5.29m
meas tran clear_free find v(clear_q) at=5.29m
if set_free > 0.1*rail | clear_free < 0.9*rail
  let safe_errors = safe_errors + 1
end

* detector current over both rails, with VDDL absent and at its corner value
meas tran ihold_vdd avg i(vdd_detector) from=80u to=100u
meas tran ihold_vddl avg i(vddl_detector) from=80u to=100u
meas tran irun_vdd avg i(vdd_detector) from=10.45m to=10.5m
meas tran irun_vddl avg i(vddl_detector) from=10.45m to=10.5m
let hold_current_ua = (abs(ihold_vdd) + abs(ihold_vddl))*1e6
let current_ua = (abs(irun_vdd) + abs(irun_vddl))*1e6
meas tran hold_end find v(hold) at=10.5m

echo start_ratio = $&start_ratio
echo release_v = $&release_v
echo assert_v = $&assert_v
echo safe_errors = $&safe_errors
echo hold_current_ua = $&hold_current_ua
echo current_ua = $&current_ua

* fail the deck on a lost edge or a detector left holding
if release_v < 0 | assert_v < 0 | hold_end > 0.1*rail | start_ratio < 0
  echo vddl_detector: FAIL
  quit 1
end
echo vddl_detector: pass
quit 0
.endc
.end
