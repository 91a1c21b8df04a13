level_shifter bench
.include sg13g2_stdcell.spice
.include build/level_shifter.spice
.option method=gear reltol=1e-4

* lowest release level of the VDDL-good detector over the corners and crossings
.param vddl_release=0.87

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdrive vdrive 0 {vddl}
vlow vlow 0 {vddl_release}
vss vss 0 0

* input phase through a kit buffer at VDDL, and a copy at the release level
vphase phase 0 pwl(0 0 50n 0 50.2n {vddl} 250n {vddl} 250.2n 0)
xdrive in phase vdrive vss sg13g2_buf_1
vphase_low phase_low 0 pwl(0 0 50n 0 50.2n {vddl_release} 250n {vddl_release} 250.2n 0)
xdrive_low in_low phase_low vlow vss sg13g2_buf_1

* TBUS load on both outputs: both bus switches, the COL switch and 20 fF of wire
xdut in q q_b q_b q vss vss vdd vdd vddl vss level_shifter
xqbusp vss q vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xqbusn vss q vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xqcol vss q vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
cqwire q vss 20f
xqbbusp vss q_b vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xqbbusn vss q_b vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xqbcol vss q_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
cqbwire q_b vss 20f

* the same shifter and load with VDDL at the release level
xdut_low in_low ql ql_b ql_b ql vss vss vdd vdd vlow vss level_shifter
xlbusp vss ql vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xlbusn vss ql vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xlcol vss ql vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
clwire ql vss 20f
xlbbusp vss ql_b vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xlbbusn vss ql_b vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xlbcol vss ql_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
clbwire ql_b vss 20f

* AZ line: both AZ switches on Q, both half-width dummies on Q_B, and on each 15 fF of wire
* (the core's extracted gate line, about 7 fF, and 8 fF of route to it).
* The switch channels sit on a 0.6 V summing node, as in reset.
vsum sum_source 0 0.6
rsum sum_source sum 1k
xaz in az az_b az_b az vss vss vdd vdd vddl vss level_shifter
xmain_p sum az sum vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmain_n sum az sum vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
caz az vss 15f
xdummy_p sum az_b sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xdummy_n sum az_b sum vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
caz_b az_b vss 15f

.control
set num_threads=1
save in q q_b in_low ql ql_b az az_b vdd vddl vlow vdd#branch vddl#branch
echo level_shifter: transient with IN rising at 50 ns and falling at 250 ns
tran 10p 450n

* read the rails
let rail = -1
let logic = -1
let release = -1
meas tran rail find v(vdd) at=1n
meas tran logic find v(vddl) at=1n
meas tran release find v(vlow) at=1n
let half = rail/2
let halflogic = logic/2
let halflow = release/2

* Preset every figure so that a failed meas leaves a failing value.
let q_rise = -1
let qb_fall = -1
let q_fall = -1
let qb_rise = -1
meas tran q_rise trig v(in) val=$&halflogic rise=1 targ v(q) val=$&half rise=1
meas tran qb_fall trig v(in) val=$&halflogic rise=1 targ v(q_b) val=$&half fall=1
meas tran q_fall trig v(in) val=$&halflogic fall=1 targ v(q) val=$&half fall=1
meas tran qb_rise trig v(in) val=$&halflogic fall=1 targ v(q_b) val=$&half rise=1

* check both states at the end of each half
let q_low0 = -1
let qb_low0 = -1
let q_high = -1
let qb_high = -1
let q_low = -1
let qb_low = -1
meas tran q_low0 find v(q) at=49n
meas tran qb_low0 find v(q_b) at=49n
meas tran q_high find v(q) at=249n
meas tran qb_high find v(q_b) at=249n
meas tran q_low find v(q) at=449n
meas tran qb_low find v(q_b) at=449n
let flipped = 1
if q_low0 > 0.1*rail | qb_low0 < 0.9*rail
  let flipped = 0
end
if q_high < 0.9*rail | qb_high > 0.1*rail
  let flipped = 0
end
if q_low > 0.1*rail | qb_low < 0.9*rail
  let flipped = 0
end

* the shifter at the release level must flip both ways too
let ql_rise = -1
let ql_fall = -1
let ql_high = -1
let ql_low = -1
meas tran ql_rise trig v(in_low) val=$&halflow rise=1 targ v(ql) val=$&half rise=1
meas tran ql_fall trig v(in_low) val=$&halflow fall=1 targ v(ql) val=$&half fall=1
meas tran ql_high find v(ql) at=249n
meas tran ql_low find v(ql) at=449n
let flipped_low = 1
if ql_high < 0.9*rail | ql_low > 0.1*rail | ql_rise < 0 | ql_fall < 0
  let flipped_low = 0
end
let low_delay_ns = max(ql_rise, ql_fall)*1e9

* static current of the shifter alone, both rails
let ihv_high = 1
let ilv_high = 1
let ihv_low = 1
let ilv_low = 1
meas tran ihv_high avg i(vdd) from=239n to=249n
meas tran ilv_high avg i(vddl) from=239n to=249n
meas tran ihv_low avg i(vdd) from=439n to=449n
meas tran ilv_low avg i(vddl) from=439n to=449n
let static_high = abs(ihv_high) + abs(ilv_high)
let static_low = abs(ihv_low) + abs(ilv_low)

* Take the later output of each edge, so a failed meas (-1) still shows.
let delay_rise = max(q_rise, qb_fall)
let delay_fall = max(q_fall, qb_rise)
if q_rise < 0 | qb_fall < 0
  let delay_rise = -1e-9
end
if q_fall < 0 | qb_rise < 0
  let delay_fall = -1e-9
end
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let static_na = max(static_high, static_low)*1e9

* AZ opening: the time by which AZ_B rises through each level after AZ has fallen through
* it. The switches turn off and on between about 0.9 V and 1.8 V on a 0.6 V summing node,
* so the smallest gap over that band counts; a negative gap is an overlap.
let az_gap = 1
foreach level 0.9 1.2 1.5 1.8 $&half
  let az_off = -1
  let azb_on = -1
  meas tran az_off when v(az)=$level fall=1 from=250n
  meas tran azb_on when v(az_b)=$level rise=1 from=250n
  if az_off < 0 | azb_on < 0
    let az_gap = -1
  else
    let az_gap = min(az_gap, azb_on - az_off)
  end
end

* AZ closing: the same for AZ rising after AZ_B has fallen
let az_close_gap = 1
foreach level 0.9 1.2 1.5 1.8 $&half
  let azb_off = -1
  let az_on = -1
  meas tran azb_off when v(az_b)=$level fall=1 from=50n to=250n
  meas tran az_on when v(az)=$level rise=1 from=50n to=250n
  if azb_off < 0 | az_on < 0
    let az_close_gap = -1
  else
    let az_close_gap = min(az_close_gap, az_on - azb_off)
  end
end
let az_gap_ns = az_gap*1e9
let az_close_gap_ns = az_close_gap*1e9
let az_overlap_ns = max(0, -az_gap_ns)

echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo static_na = $&static_na
echo flipped = $&flipped
echo flipped_low = $&flipped_low
echo low_delay_ns = $&low_delay_ns
echo az_gap_ns = $&az_gap_ns
echo az_close_gap_ns = $&az_close_gap_ns
echo az_overlap_ns = $&az_overlap_ns

* fail the deck on a missed flip, a lost edge or an out-of-range figure
let failed = 0
if flipped < 1 | flipped_low < 1 | delay_rise_ns < 0 | delay_fall_ns < 0
  let failed = 1
end
if delay_rise_ns > 5 | delay_fall_ns > 5 | static_na > 50
  let failed = 1
end
if failed > 0
  echo level_shifter: FAIL
  quit 1
end
echo level_shifter: pass
quit 0
.endc
.end
