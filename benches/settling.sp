* HOSIC phase-2 settling of the integrator core

.include core_fixture.sp
.options klu

* Phase-2 length, stretched in the second run to find the settled levels
.param tphase2=149n

* Reset, then two incremental transfers with the DAC at VCM
* The input steps from +0.8 to -0.8 V while the first transfer runs, so the second moves the output by full scale.
vinp inp_source 0 PWL(0 0 400n {vcm+0.4} {t0+1010n} {vcm+0.4} {t0+1030n} {vcm-0.4})
rinp inp_source inp 500
vinn inn_source 0 PWL(0 0 400n {vcm-0.4} {t0+1010n} {vcm-0.4} {t0+1030n} {vcm+0.4})
rinn inn_source inn 500
vphir phir_source 0 PWL(0 {vdd} {t0+800n} {vdd} {t0+801n} 0)
vphire phire_source 0 PWL(0 {vdd} {t0+775n} {vdd} {t0+776n} 0)
vmode mode_source 0 dc {vdd}
vphi1 phi1_source 0 PULSE(0 {vdd} {t0+800n} 1n 1n 174n {tcycle} 2)
vphi1e phi1e_source 0 PULSE(0 {vdd} {t0+800n} 1n 1n 149n {tcycle} 2)
vphi2 phi2_source 0 PULSE(0 {vdd} {t0+1000n} 1n 1n {tphase2+25n} {tcycle} 2)
vphi2e phi2e_source 0 PULSE(0 {vdd} {t0+1000n} 1n 1n {tphase2} {tcycle} 2)
vphic phic_source 0 dc 0

.control
* Tighten the tolerances, because the error is read in microvolts
option reltol=1e-5 vntol=1e-9
save v(xcore.sp) v(xcore.sn) v(voutp) v(voutn)

* Run the two transfers at the clock's own timing
* Each summing node is read where the PHI2E source starts to fall, a few ns before the switch opens.
tran 0.5n 2.8u 0 1n
meas tran sp_first find v(xcore.sp) at=2.35u
meas tran sn_first find v(xcore.sn) at=2.35u
meas tran sp_full find v(xcore.sp) at=2.75u
meas tran sn_full find v(xcore.sn) at=2.75u

* Keep the differences as variables, since vectors stay behind in the plot of each analysis
let first_diff = sp_first - sn_first
let full_diff = sp_full - sn_full
set first_diff = "$&first_diff"
set full_diff = "$&full_diff"

* Run them again with phases 2 of 1.35 us, long enough to settle
alterparam tcycle=1.6u
alterparam tphase2=1.349u
reset
tran 0.5n 5.2u 0 1n
meas tran sp_first_settled find v(xcore.sp) at=3.55u
meas tran sn_first_settled find v(xcore.sn) at=3.55u
meas tran sp_full_settled find v(xcore.sp) at=5.15u
meas tran sn_full_settled find v(xcore.sn) at=5.15u

* Compare the differential summing node with its settled level
let first_error_mv = 1000*($first_diff - (sp_first_settled - sn_first_settled))
let full_error_mv = 1000*($full_diff - (sp_full_settled - sn_full_settled))
let settle_error_mv = abs(first_error_mv)
if abs(full_error_mv) gt settle_error_mv
  let settle_error_mv = abs(full_error_mv)
end
print first_error_mv
print full_error_mv
print settle_error_mv
.endc
.end
