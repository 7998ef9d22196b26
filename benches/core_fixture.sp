* HOSIC integrator core fixture

.include ../spice/hosic_integrator.spice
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
rphic phic_source phic 1k

* Bias, logic and core
* The comparator outputs hold the latches in their reset digit (HIP and LON low), so the DAC applies VCM.
* With all four high the latches keep a state only in a transient: an operating point may find them
* metastable at mid-rail, with both DAC switches of a side half on.
xbias vdd 0 ibias vbn vbnc vbpc hosic_bias
xlogic vdd 0 phir phire phi1 phi1e phi2 phic mode 0 vdd vdd 0
+ strobe cmphi cmplo r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb
+ p2_en p2_enb cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_logic
xcore vdd 0 inp inn refp refn cm sum voutp voutn aoutp aoutn vbn vbnc vbpc
+ r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb p2_en p2_enb
+ cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_integrator

* Loop breaks, shorts unless a testbench injects there
vbrkp voutp aoutp 0
vbrkn voutn aoutn 0

* Comparators idle as the output load, with the threshold ladder
xladder refp refn thh thl 0 hosic_ladder
xcmphi vdd 0 voutp voutn thh thl 0 hip hin hosic_comparator
xcmplo vdd 0 voutp voutn thl thh 0 lop lon hosic_comparator

* Output wiring to the comparators
cwirep voutp 0 10f
cwiren voutn 0 10f
