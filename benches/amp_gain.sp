* HOSIC amplifier gain over the output swing

.include core_fixture.sp
.options klu

* Cyclic mode held in phase 2 after reset, C1 bottom plates swept through VCM
.param cm_t1=3u cm_t2=13u cm_t3=33u cm_low=-0.55 cm_high=0.55
vinp inp 0 dc {vcm} PWL(0 0 400n {vcm})
vinn inn 0 dc {vcm} PWL(0 0 400n {vcm})
vphir phir_source 0 PWL(0 {vdd} {t0+800n} {vdd} {t0+801n} 0)
vphire phire_source 0 PWL(0 {vdd} {t0+775n} {vdd} {t0+776n} 0)
vmode mode_source 0 dc 0
vphi1 phi1_source 0 dc 0
vphi1e phi1e_source 0 dc 0
vphi2 phi2_source 0 PWL(0 0 {t0+1000n} 0 {t0+1001n} {vdd})
vphi2e phi2e_source phi2_source dc 0
vphic phic_source 0 dc 0

.control
option reltol=1e-6 vntol=1e-10 abstol=1e-15
save v(voutp) v(voutn) v(xcore.gp) v(xcore.gn)
tran 5n 33u

* Gain in 100 mV steps of each output while it falls from 1.3 V to 0.5 V
let gain_min = 1e9
let level = 1.3
while level gt 0.55
  let lower = level - 0.1
  meas tran gp_high find v(xcore.gp) when v(voutp)=$&level fall=1 from=13u
  meas tran gp_low find v(xcore.gp) when v(voutp)=$&lower fall=1 from=13u
  meas tran gn_high find v(xcore.gn) when v(voutn)=$&level fall=1 from=13u
  meas tran gn_low find v(xcore.gn) when v(voutn)=$&lower fall=1 from=13u
  let step_p = abs(gp_high - gp_low)
  let step_n = abs(gn_high - gn_low)

  * Floor each gate step at 1 uV, the resolution of reltol 1e-6 at the gate level, so that a step the
  * simulator can't resolve reads as 100 dB rather than a division by zero.
  if step_p lt 1e-6
    let step_p = 1e-6
  end
  if step_n lt 1e-6
    let step_n = 1e-6
  end
  let gain_p = 0.1/step_p
  let gain_n = 0.1/step_n
  if gain_p lt gain_min
    let gain_min = gain_p
  end
  if gain_n lt gain_min
    let gain_min = gain_n
  end
  let level = lower
end
let gain_min_db = 20*log10(gain_min)
print gain_min_db
.endc
.end
