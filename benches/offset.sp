* HOSIC integrator offset after storage

.include core_fixture.sp
.options klu

* Zero input, reset and four integrating cycles
vinp inp_source 0 dc {vcm} PWL(0 0 400n {vcm})
rinp inp_source inp 500
vinn inn_source 0 dc {vcm} PWL(0 0 400n {vcm})
rinn inn_source inn 500
vphir phir_source 0 PWL(0 {vdd} {t0+800n} {vdd} {t0+801n} 0)
vphire phire_source 0 PWL(0 {vdd} {t0+775n} {vdd} {t0+776n} 0)
vmode mode_source 0 dc {vdd}
vphi1 phi1_source 0 PULSE(0 {vdd} {t0+800n} 1n 1n 174n {tcycle} 4)
vphi1e phi1e_source 0 PULSE(0 {vdd} {t0+800n} 1n 1n 149n {tcycle} 4)
vphi2 phi2_source 0 PULSE(0 {vdd} {t0+1000n} 1n 1n 174n {tcycle} 4)
vphi2e phi2e_source 0 PULSE(0 {vdd} {t0+1000n} 1n 1n 149n {tcycle} 4)
vphic phic_source 0 dc 0

.control
save v(voutp) v(voutn)
tran 1n 3.6u 0 5n

* Differential output before the first transfer and after the fourth
meas tran vp_start find v(voutp) at=2.19u
meas tran vn_start find v(voutn) at=2.19u
meas tran vp_end find v(voutp) at=3.59u
meas tran vn_end find v(voutn) at=3.59u
let offset_mv = -1000*((vp_end - vn_end) - (vp_start - vn_start))/(4*0.5)
print offset_mv
.endc
.end
