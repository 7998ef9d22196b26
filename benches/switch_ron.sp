* HOSIC switch on-resistance from 0.4 to 1.4 V

* Hold the switch on with 1 mV across it
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vin a 0 0.9
vdrop a b 1m
xswitch a b en enb vdd 0 hosic_switch

.control
echo "sweeping the level from 0.4 to 1.4 V"
dc vin 0.4 1.4 0.1
let ron_kohm = 1m/(-i(vdrop))/1k
let level = v(a)
let k = 0
while k < length(ron_kohm)
  let point = level[k]
  let value = ron_kohm[k]
  echo "level $&point V: $&value kOhm"
  let k = k + 1
end
let ron_max_kohm = maximum(ron_kohm)
print ron_max_kohm
.endc
.end
