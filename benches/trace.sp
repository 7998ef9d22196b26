* HOSIC integrator outputs over one conversion

.include adc_fixture.sp
.param vin=0.7

.control
save v(xadc.voutp) v(xadc.voutn) v(cmphi) v(cmplo) v(vdd)
tran 1n 55.3u 0 5n

* Keep the outputs for the plot
set wr_singlescale
set wr_vecnames
wrdata trace.txt v(xadc.voutp) v(xadc.voutn)

* Record the conversion
let base = 1.2u
let conversion = 1
.include record.inc
.endc
.end
