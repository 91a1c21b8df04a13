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

* integrate the charge into each held node across each step, and read the step
meas tran q_col integ i(vinn) from=15n to=80n
meas tran q_outp integ i(vinn) from=115n to=180n
meas tran q_vref integ i(vinp) from=215n to=280n
meas tran q_outn integ i(vinp) from=315n to=380n
meas tran col_before find v(col) at=15n
meas tran col_after find v(col) at=80n
meas tran outp_before find v(outp) at=115n
meas tran outp_after find v(outp) at=180n
meas tran vref_before find v(vref) at=215n
meas tran vref_after find v(vref) at=280n
meas tran outn_before find v(outn) at=315n
meas tran outn_after find v(outn) at=380n

* divide charge by step for each group, then Cs by Cf on each side
let cs_n = q_col / (col_after - col_before)
let cf_n = q_outp / (outp_after - outp_before)
let cs_p = q_vref / (vref_after - vref_before)
let cf_p = q_outn / (outn_after - outn_before)
let cs_cf_inn = cs_n / cf_n
let cs_cf_inp = cs_p / cf_p
print cs_n cf_n cs_p cf_p

* print both sides under one figure name, so the ratio row judges each
let cs_cf = cs_cf_inn
print cs_cf
let cs_cf = cs_cf_inp
print cs_cf
.endc
.end
