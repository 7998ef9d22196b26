* HOSIC full-scale conversion and the conversion after it

.include adc_fixture.sp
.param vin=0.8 vin2=-0.7 second=1

.control
save v(cmphi) v(cmplo) v(vdd) v(cm) v(xadc.voutp) v(xadc.voutn)
tran 1n 109.3u 0 5n

* Measure the output common mode at the end of cycle 134
meas tran cm_voutp find v(xadc.voutp) at=55.198u
meas tran cm_voutn find v(xadc.voutn) at=55.198u
meas tran cm_level find v(cm) at=55.198u
let cm_error_mv = 1000*((cm_voutp + cm_voutn)/2 - cm_level)
print cm_error_mv

* Record both conversions
let base = 1.2u
let conversion = 1
.include record.inc
let base = 55.2u
let conversion = 2
.include record.inc
.endc
.end
