* HOSIC decision comparators

.subckt hosic_decision VDD VSS VREFP VREFN VOUTP VOUTN STROBE HIP HIN LOP LON

* Thresholds at VCM + Vref/8 and VCM - Vref/8
xladder VREFP VREFN thh thl VSS hosic_ladder

* Comparators at +Vref/4 and -Vref/4
xcmphi VDD VSS VOUTP VOUTN thh thl STROBE HIP HIN hosic_comparator
xcmplo VDD VSS VOUTP VOUTN thl thh STROBE LOP LON hosic_comparator
.ends hosic_decision
