firn-hold amplifier offset in unity gain
.include build/amplifier.spice
.include build/bias.spice

* supply and held phases
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* bias and references
Iref high iref 10u
Xbias iref vbp vbpc vbnc vbn vcmb low high vdd 0 bias
Vcm vcm 0 0.6

* Unity gain as in the reset phase: each output straight onto the opposite input, with the
* ADC load. The sense capacitors' DC is set as the switched refresh leaves it.
Xamp inp inn outp outn vcm vcmb vbp vbpc vbnc vbn high low low high low high cmc cmc vdd 0 amplifier
Rfbp outp inn 1k
Rfbn outn inp 1k
XCadcp outp 0 cap_cmim w=18.2e-6 l=18.2e-6
XCadcn outn 0 cap_cmim w=18.2e-6 l=18.2e-6
Ecm cmdc 0 value={v(vcmb)+(v(outp)+v(outn))/2-v(vcm)}
Rcmdc cmdc cmc 1e11

.nodeset v(vbp)={vdd-1.5} v(vbpc)={vdd-2.2} v(vbnc)=0.75 v(vbn)=0.59 v(vcmb)=0.59 v(iref)=0.59
.nodeset v(cmc)=0.59 v(xamp.tail)=1.1
.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.6 v(inn)=0.6

.options method=gear reltol=1e-4

.control
set num_threads=1
echo "offset: operating point"
op
let offset_mv = 1e3*(v(outp) - v(outn))
let cm_v = (v(outp) + v(outn))/2
let supply_ua = -1e6*i(Vdd)
echo "output common mode $&cm_v V, amplifier and bias draw $&supply_ua uA"
if abs(cm_v - 0.6) > 0.02
  echo "offset: output common mode off 0.6 V"
  quit 1
end
echo "offset_mv = $&offset_mv"
quit 0
.endc
.end
