* HOSIC converter fixture

* The integrator core comes from its own file, so that a command bench can take the
* extracted core from signoff's netlist and include adc_sources.sp alone.
.include ../spice/hosic_integrator.spice
.include adc_sources.sp
