* A capacitor without its width
.subckt hosic_integrator A B
xc1 bp tp sky130_fd_pr__cap_mim_m3_1 L=5.97
.ends hosic_integrator
