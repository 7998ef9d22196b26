* HOSIC converter top level

.include hosic_logic.spice

.subckt hosic_adc VDD VSS VINP VINN VREFP VREFN VCM VSUM IBIAS
+ PHIR PHIRE PHI1 PHI1E PHI2 PHIC MODE CMPHI CMPLO

* Bias and thresholds
xbias VDD VSS IBIAS vbn vbnc vbpc hosic_bias
xladder VREFP VREFN thh thl VSS hosic_ladder

* Integrator core
xcore VDD VSS VINP VINN VREFP VREFN VCM VSUM voutp voutn voutp voutn vbn vbnc vbpc
+ r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb p2_en p2_enb
+ cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_integrator

* Comparators at +Vref/4 and -Vref/4
xcmphi VDD VSS voutp voutn thh thl strobe hip hin hosic_comparator
xcmplo VDD VSS voutp voutn thl thh strobe lop lon hosic_comparator

* Latches, decode and phase buffers
xlogic VDD VSS PHIR PHIRE PHI1 PHI1E PHI2 PHIC MODE hip hin lop lon
+ strobe CMPHI CMPLO r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb
+ p2_en p2_enb cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_logic

* Wire load estimates of the long runs
cwthh thh VSS 15f
cwthl thl VSS 15f
cwstrobe strobe VSS 20f
.ends hosic_adc
