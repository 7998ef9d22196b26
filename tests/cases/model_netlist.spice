* Hand-written integrator netlist for the model parameter tests
.subckt hosic_integrator VDD VSS VOUTP VOUTN
xc1p1 bp tp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
X7 tp bp sky130_fd_pr__cap_mim_m3_1 l=5.97 w=5.97
xc2p1 sp x2p sky130_fd_pr__cap_mim_m3_1
+ W=6 L=6 m=2
Cw1 sp x2p 1.5e-14
Cw2 bp sp 3.5e-15
Cw3 sp VSS 5e-14
Cw4 VOUTN VDD 1e-15
.ends hosic_integrator
.subckt other A B
xc9 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
.ends other
