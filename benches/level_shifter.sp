level_shifter bench
.include sg13g2_stdcell.spice
.include build/level_shifter.spice
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdrive vdrive 0 {vddl}
vss vss 0 0

* input phase through a kit buffer at VDDL
vphase phase 0 pwl(0 0 50n 0 50.2n {vddl} 250n {vddl} 250.2n 0)
xdrive in phase vdrive vss sg13g2_buf_1

xdut in q q_b vdd vddl vss level_shifter

* Load each output like TBUS, the heaviest phase: both bus switches, the COL switch and 20 fF of wire.
xqbusp vss q vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xqbusn vss q vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xqcol vss q vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
cqwire q vss 20f
xqbbusp vss q_b vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xqbbusn vss q_b vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xqbcol vss q_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
cqbwire q_b vss 20f

.control
set num_threads=1
save in q q_b vdd vddl vdd#branch vddl#branch
echo level_shifter: transient with IN rising at 50 ns and falling at 250 ns
tran 10p 450n

* read the rails
let rail = -1
let logic = -1
meas tran rail find v(vdd) at=1n
meas tran logic find v(vddl) at=1n
let half = rail/2
let halflogic = logic/2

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
let skew_ns = max(abs(q_rise - qb_fall), abs(q_fall - qb_rise))*1e9
let static_na = max(static_high, static_low)*1e9

echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo skew_ns = $&skew_ns
echo static_na = $&static_na
echo flipped = $&flipped

* fail the deck on a missed flip, a lost edge or an out-of-range figure
let failed = 0
if flipped < 1 | delay_rise_ns < 0 | delay_fall_ns < 0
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
