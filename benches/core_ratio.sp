sampling_core charge ratio
.include build/sampling_core.spice

* Each summing node is held at the 0.6 V it sits at in reset by a bench source whose
* current is integrated. COL, OUTP, VREF and OUTN then step by 0.4 V in turn through
* 500 ohm of rppd with 2 ns edges, so each charge is one capacitor group times the step.

* held levels, amplify phase (AZ open, dummies closed)
vinn inn 0 0.6
vinp inp 0 0.6
vaz az 0 0
vaz_b az_b 0 {vdd}
vctb ctb 0 0

* stepped pins through their source resistors
vcol col_source 0 pwl(0 0.35 20n 0.35 22n 0.75)
voutp outp_source 0 pwl(0 0.4 120n 0.4 122n 0.8)
vvref vref_source 0 pwl(0 0.35 220n 0.35 222n 0.75)
voutn outn_source 0 pwl(0 0.4 320n 0.4 322n 0.8)
xrcol col_source col 0 rppd w=1e-6 l=1.5e-6 b=0 m=1
xroutp outp_source outp 0 rppd w=1e-6 l=1.5e-6 b=0 m=1
xrvref vref_source vref 0 rppd w=1e-6 l=1.5e-6 b=0 m=1
xroutn outn_source outn 0 rppd w=1e-6 l=1.5e-6 b=0 m=1

xcore col vref inn inp outp outn ctb az az_b 0 sampling_core

.control
set num_threads=1
save col outp vref outn i(vinn) i(vinp)
tran 0.02n 400n

* charge into each held node across each step, and the step itself
meas tran q_col integ i(vinn) from=15n to=80n
meas tran q_outp integ i(vinn) from=115n to=180n
meas tran q_vref integ i(vinp) from=215n to=280n
meas tran q_outn integ i(vinp) from=315n to=380n
meas tran dv_col0 find v(col) at=15n
meas tran dv_col1 find v(col) at=80n
meas tran dv_outp0 find v(outp) at=115n
meas tran dv_outp1 find v(outp) at=180n
meas tran dv_vref0 find v(vref) at=215n
meas tran dv_vref1 find v(vref) at=280n
meas tran dv_outn0 find v(outn) at=315n
meas tran dv_outn1 find v(outn) at=380n

* Cs/Cf of each side from charge over step
let cs_n = q_col / (dv_col1 - dv_col0)
let cf_n = q_outp / (dv_outp1 - dv_outp0)
let cs_p = q_vref / (dv_vref1 - dv_vref0)
let cf_p = q_outn / (dv_outn1 - dv_outn0)
let cs_cf_inn = cs_n / cf_n
let cs_cf_inp = cs_p / cf_p
print cs_n cf_n cs_p cf_p

* one figure name for both sides, so the ratio row judges each
let cs_cf = cs_cf_inn
print cs_cf
let cs_cf = cs_cf_inp
print cs_cf
.endc
.end
