* HOSIC bench supplies and references

* Ramp times of an optional common-mode sweep, beyond every run unless a bench sets them
.param cm_t1=1 cm_t2=2 cm_t3=3 cm_low=0 cm_high=0

* Supply ramp through the bench's source resistance
vvdd vdd_source 0 dc {vdd} PWL(0 0 400n {vdd})
rvdd vdd_source vdd 0.5

* References and bias, ramped with the supply
vrefp refp_source 0 dc {vcm+vref/2} PWL(0 0 400n {vcm+vref/2})
rrefp refp_source refp 50
vrefn refn_source 0 dc {vcm-vref/2} PWL(0 0 400n {vcm-vref/2})
rrefn refn_source refn 50
vcm cm_source 0 dc {vcm} PWL(0 0 400n {vcm} {cm_t1} {vcm} {cm_t2} {vcm+cm_low} {cm_t3} {vcm+cm_high})
rcm cm_source cm 50
vsum sum_source 0 dc 0.5 PWL(0 0 400n 0.5)
rsum sum_source sum 50
ibias vdd ibias dc 10u PWL(0 0 400n 10u)
