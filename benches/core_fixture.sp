* HOSIC integrator core fixture

.include ../spice/hosic_integrator.spice
.include ../spice/hosic_decision.spice
.include ../spice/hosic_logic.spice

.param t0=1.2u tcycle=400n
.include supplies.sp

* Phase source resistance into the kit buffers
rphir phir_source phir 1k
rphire phire_source phire 1k
rmode mode_source mode 1k
rphi1 phi1_source phi1 1k
rphi1e phi1e_source phi1e 1k
rphi2 phi2_source phi2 1k
rphi2e phi2e_source phi2e 1k
rphic phic_source phic 1k

* Comparator outputs, held at a digit
* They hold the latches at the digit of the parameter digit (0 by default, HIP and LON low), so the
* DAC applies VCM, VREFP or VREFN after reset. With all four high the latches keep a state only in a
* transient: an operating point may find them metastable at mid-rail, with both DAC switches of a
* side half on.
.param digit=0
.param digit_hi={digit > 0 ? 1 : 0} digit_lo={digit < 0 ? 1 : 0}
ehip held_hip 0 vdd 0 {digit_hi}
ehin held_hin 0 vdd 0 {1 - digit_hi}
elop held_lop 0 vdd 0 {1 - digit_lo}
elon held_lon 0 vdd 0 {digit_lo}

* Bias, logic and core
xbias vdd 0 ibias vbn vbnc vbpc hosic_bias
xlogic vdd 0 phir phire phi1 phi1e phi2 phi2e phic mode held_hip held_hin held_lop held_lon
+ strobe cmphi cmplo r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb
+ p2_en p2_enb cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_logic
xcore vdd 0 inp inn refp refn cm sum voutp voutn aoutp aoutn vbn vbnc vbpc
+ r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb p2_en p2_enb
+ cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_integrator

* Loop breaks, shorts unless a testbench injects there
vbrkp voutp aoutp 0
vbrkn voutn aoutn 0

* Comparators idle as the output load, with the threshold ladder
xdecision vdd 0 refp refn voutp voutn 0 hip hin lop lon hosic_decision

* Output wiring to the comparators
cwirep voutp 0 10f
cwiren voutn 0 10f
