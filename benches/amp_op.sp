* HOSIC amplifier half with its gate tied to its output

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbnc vbpc hosic_bias
xamp vdd 0 out out vbn vbnc vbpc hosic_amp
xidle vdd 0 idle idle vbn vbnc vbpc hosic_amp

.control
op
let gate_tied_v = v(out)
let supply_ua = -1e6*i(vdd)
print gate_tied_v
print supply_ua
.endc
.end
