* HOSIC converter sources and loads

.include ../spice/hosic_adc.spice
.options klu

* Timing: t0 is the start of the first conversion, after the supply ramp
.param t0=1.2u tconv=54u tcycle=400n
.param vin=0 vin2=0 second=0 vin_cm=0
.param t2={t0+tconv}

.include supplies.sp

* Differential input about VCM plus vin_cm, through the source resistance, second value from the second reset on
vinp inp_source 0 PWL(0 0 400n {vcm+vin_cm+vin/2} {t2} {vcm+vin_cm+vin/2} {t2+20n} {vcm+vin_cm+vin2/2})
rinp inp_source inp 500
vinn inn_source 0 PWL(0 0 400n {vcm+vin_cm-vin/2} {t2} {vcm+vin_cm-vin/2} {t2+20n} {vcm+vin_cm-vin2/2})
rinn inn_source inn 500

* Reset, offset-storage and mode levels
vphir phir_source 0 PWL(0 {vdd} {t0+800n} {vdd} {t0+801n} 0 {t2} 0 {t2+1n} {vdd*second} {t2+800n} {vdd*second} {t2+801n} 0)
vphire phire_source 0 PWL(0 {vdd} {t0+775n} {vdd} {t0+776n} 0 {t2} 0 {t2+1n} {vdd*second} {t2+775n} {vdd*second} {t2+776n} 0)
vmode mode_source 0 PWL(0 {vdd} {t0+52u} {vdd} {t0+52u+1n} 0 {t2} 0 {t2+1n} {vdd*second} {t2+52u} {vdd*second} {t2+52u+1n} 0)

* Clock phases of cycles 2 to 134, one train a conversion
* Every edge starts on a 25 ns slot boundary and takes 1 ns, as hosic_seq drives them: PHI1 in slots 0
* to 6, PHI1E 0 to 5, PHI2 8 to 14, PHI2E 8 to 13 and PHIC 15, so PHI2 falls as PHIC rises.
vphi1a phi1_mid 0 PULSE(0 {vdd} {t0+800n} 1n 1n 174n {tcycle} 133)
vphi1b phi1_source phi1_mid PULSE(0 {vdd*second} {t2+800n} 1n 1n 174n {tcycle} 133)
vphi1ea phi1e_mid 0 PULSE(0 {vdd} {t0+800n} 1n 1n 149n {tcycle} 133)
vphi1eb phi1e_source phi1e_mid PULSE(0 {vdd*second} {t2+800n} 1n 1n 149n {tcycle} 133)
vphi2a phi2_mid 0 PULSE(0 {vdd} {t0+1000n} 1n 1n 174n {tcycle} 133)
vphi2b phi2_source phi2_mid PULSE(0 {vdd*second} {t2+1000n} 1n 1n 174n {tcycle} 133)
vphi2ea phi2e_mid 0 PULSE(0 {vdd} {t0+1000n} 1n 1n 149n {tcycle} 133)
vphi2eb phi2e_source phi2e_mid PULSE(0 {vdd*second} {t2+1000n} 1n 1n 149n {tcycle} 133)
vphica phic_mid 0 PULSE(0 {vdd} {t0+1175n} 1n 1n 24n {tcycle} 133)
vphicb phic_source phic_mid PULSE(0 {vdd*second} {t2+1175n} 1n 1n 24n {tcycle} 133)

* Phase source resistance into the kit buffers
rphir phir_source phir 1k
rphire phire_source phire 1k
rmode mode_source mode 1k
rphi1 phi1_source phi1 1k
rphi1e phi1e_source phi1e 1k
rphi2 phi2_source phi2 1k
rphi2e phi2e_source phi2e 1k
rphic phic_source phic 1k

* Converter
xadc vdd 0 inp inn refp refn cm sum ibias phir phire phi1 phi1e phi2 phi2e phic mode cmphi cmplo hosic_adc

* Decision outputs load a flip-flop input and wire each
cloadh cmphi 0 5f
cloadl cmplo 0 5f
