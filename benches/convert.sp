* HOSIC conversion of +0.7 V

.include adc_fixture.sp
.param vin=0.7

.control
save v(cmphi) v(cmplo) v(vdd) v(xadc.voutp) v(xadc.voutn)
tran 1n 55.3u 0 5n

* Record the conversion
let base = 1.2u
let conversion = 1
.include record.inc
.endc
.end
