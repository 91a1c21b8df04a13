# datasheet test configuration
[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -20
cap = "wcs"
params = {vddl = 1.08}

[[bench]]
name = "sim"
deck = "benches/sim.sp"
post = "python3 -m measure.sim --stop 5.7e-6 --rows 6"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[spec]]
name = "gain"
figure = "sim.gain"
min = 1.97
max = 2.03
unit = "V/V"
about = "closed-loop differential gain"

[[spec]]
name = "pedestal"
figure = "pedestal.pedestal_mv"
min = -5
max = 5
samples = 30
statistic = "3sigma"
unit = "mV"
about = "pedestal, |mean| plus three sigma"

[[spec]]
name = "settling"
figure = "sim.settle_ns"
max = 200
unit = "ns"
about = "settling to 0.1% of a 0.6 V step"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 2
unit = "us"
about = "bias start-up, |VDD| ramp to 1%"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_pct"
min = -0.5
max = 0.5
unit = "%"
about = "model gain against the transistors"

[[spec]]
name = "linearity"
figure = "model.linearity_mv"
max = 2
stretch = true
unit = "mV"
about = "deviation from a fitted line"
