test_network load bench
.include build/test_network.spice

* Normal operation: TGND high, every other gate low, both bus wires on their 2 pF and
* both outputs held at 0.6 V. Every level comes through about 500 ohm of rppd.
vdd vdd 0 {vdd}
vss vss 0 0
vlow low 0 0
vcm_source vcm_source 0 0.6
vref_source vref_source 0 0.55
vcol_source vcol_source 0 1.0
vt1_source vt1_source 0 0.15
vt2_source vt2_source 0 0.30
xr_tgnd vdd tgnd vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xr_tv1 low tv1 vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xr_tv2 low tv2 vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xr_tbus low tbus vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xr_tpre low tpre vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xr_vcm vcm_source vcm vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xr_vref vref_source vref vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xr_col vcol_source col vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xr_vt1 vt1_source vt1 vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xr_vt2 vt2_source vt2 vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xbus_p tbusp vss cap_cmim w=36.4e-6 l=36.4e-6 m=1
xbus_n tbusn vss cap_cmim w=36.4e-6 l=36.4e-6 m=1
ccol_wire col vss 1p

* Outputs driven in antiphase, as the amplifier moves them, each through its own source
* resistor. The probes read the current into the network alone, without the resistor's own
* capacitance.
voutp_source outp_source 0 dc 0.6 ac 1
voutn_source outn_source 0 dc 0.6 ac 1 180
xr_outp outp_source outp_r vss rppd w=1e-6 l=1.5e-6 b=0 m=1
xr_outn outn_source outn_r vss rppd w=1e-6 l=1.5e-6 b=0 m=1
vprobe_p outp_r outp 0
vprobe_n outn_r outn 0

xdut ctb col vref outp outn tbusp tbusn vcm vt1 vt2 tgnd tv1 tv2 tbus tpre vss test_network

* The bus wires float between their off switches, so a 1 Tohm shunt on every node gives
* the operating point a path, as on the stage benches.
.options rshunt=1e12

.control
set num_threads=1
echo test_network: load of each output at 10 MHz
ac lin 1 10meg 10meg

* C = Im(I/V) / (2 pi f) at each output
let omega = 2*pi*real(frequency)
let load_p = imag(i(vprobe_p)/v(outp))/omega
let load_n = imag(i(vprobe_n)/v(outn))/omega
let load_outp_ff = load_p*1e15
let load_outn_ff = load_n*1e15
let load_difference_ff = abs(load_outp_ff - load_outn_ff)
echo load_outp_ff = $&load_outp_ff
echo load_outn_ff = $&load_outn_ff
echo load_difference_ff = $&load_difference_ff

* fail the deck on a load that no switch and wire can give
if load_outp_ff < 1 | load_outn_ff < 1 | load_outp_ff > 1000 | load_outn_ff > 1000
  echo test_network: FAIL
  quit 1
end
echo test_network: pass
quit 0
.endc
.end
