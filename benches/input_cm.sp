* HOSIC conversion of +0.7 V with the input common mode 10 mV high

.include adc_fixture.sp
.param vin=0.7 vin_cm=0.01

.control
save v(cmphi) v(cmplo) v(vdd) v(cm) v(inp) v(inn) v(xadc.voutp) v(xadc.voutn)
tran 1n 55.3u

* Confirm the input common mode at the pins
meas tran cm_inp find v(inp) at=55.198u
meas tran cm_inn find v(inn) at=55.198u
meas tran cm_level find v(cm) at=55.198u
let input_cm_mv = 1000*((cm_inp + cm_inn)/2 - cm_level)
print input_cm_mv

* Measure the output common mode at the end of cycle 134
meas tran cm_voutp find v(xadc.voutp) at=55.198u
meas tran cm_voutn find v(xadc.voutn) at=55.198u
let cm_error_mv = 1000*((cm_voutp + cm_voutn)/2 - cm_level)
print cm_error_mv

* Record the conversion
let base = 1.2u
let conversion = 1
.include record.inc
.endc
.end
