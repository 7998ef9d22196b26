* HOSIC ten-cycle pilot of the whole converter

.include adc_fixture.sp
.param vin=0.7

.control
save v(cmphi) v(cmplo) v(vdd) v(xadc.voutp) v(xadc.voutn)
tran 1n 5.2u 0 5n
rusage everything
.endc
.end
