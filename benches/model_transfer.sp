* HOSIC charge transfers for the model

.include core_fixture.sp
.options klu

* Test input and the digit the latches hold
.param vin_test=0

* Reset, two incremental transfers, then a cyclic one
vinp inp_source 0 dc {vcm} PWL(0 0 400n {vcm+vin_test/2})
rinp inp_source inp 500
vinn inn_source 0 dc {vcm} PWL(0 0 400n {vcm-vin_test/2})
rinn inn_source inn 500
vphir phir_source 0 PWL(0 {vdd} {t0+800n} {vdd} {t0+801n} 0)
vphire phire_source 0 PWL(0 {vdd} {t0+775n} {vdd} {t0+776n} 0)
vmode mode_source 0 PWL(0 {vdd} {t0+1600n} {vdd} {t0+1601n} 0)
vphi1 phi1_source 0 PULSE(0 {vdd} {t0+800n} 1n 1n 174n {tcycle} 3)
vphi1e phi1e_source 0 PULSE(0 {vdd} {t0+800n} 1n 1n 149n {tcycle} 3)
vphi2 phi2_source 0 PULSE(0 {vdd} {t0+1000n} 1n 1n 174n {tcycle} 3)
vphi2e phi2e_source 0 PULSE(0 {vdd} {t0+1000n} 1n 1n 149n {tcycle} 3)
vphic phic_source 0 dc 0

.control
save v(voutp) v(voutn)

* Run each case and print the differential output at the end of cycles 1 to 4, in microvolts
* Cases: no input at digit 0, +0.7 V at digit +1, -0.7 V at digit -1, then 150 mV at digit 0. The
* input of each DAC case nearly cancels its DAC level, so the outputs stay near VCM, where the gain
* is flat; the last case stays within the output swing after its doubling.
let cases = 0
while cases lt 4
  if cases eq 0
    alterparam digit=0
    alterparam vin_test=0
  end
  if cases eq 1
    alterparam digit=1
    alterparam vin_test=0.7
  end
  if cases eq 2
    alterparam digit=-1
    alterparam vin_test=-0.7
  end
  if cases eq 3
    alterparam digit=0
    alterparam vin_test=0.15
  end
  reset
  tran 1n 3.2u 0 5n
  let k = 1
  while k le 4
    let tk = 1.2u + 400n*k + 390n
    meas tran vp_end find v(voutp) at=$&tk
    meas tran vn_end find v(voutn) at=$&tk
    let vd = 1e6*(vp_end - vn_end)
    echo "transfer $&cases $&k $&vd"
    let k = k + 1
  end
  let cases = cases + 1
end
.endc
.end
