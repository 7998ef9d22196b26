* HOSIC converter top level

.include hosic_decision.spice
.include hosic_logic.spice

.subckt hosic_adc VDD VSS VINP VINN VREFP VREFN VCM VSUM IBIAS
+ PHIR PHIRE PHI1 PHI1E PHI2 PHI2E PHIC MODE CMPHI CMPLO

* Bias
xbias VDD VSS IBIAS vbn vbnc vbpc hosic_bias

* Integrator core
xcore VDD VSS VINP VINN VREFP VREFN VCM VSUM voutp voutn voutp voutn vbn vbnc vbpc
+ r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb p2_en p2_enb
+ cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_integrator

* Ladder and comparators
xdecision VDD VSS VREFP VREFN voutp voutn strobe hip hin lop lon hosic_decision

* Latches, decode and phase buffers
xlogic VDD VSS PHIR PHIRE PHI1 PHI1E PHI2 PHI2E PHIC MODE hip hin lop lon
+ strobe CMPHI CMPLO r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb
+ p2_en p2_enb cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_logic

* Wire load estimates of the long runs
cwstrobe strobe VSS 20f
.ends hosic_adc
