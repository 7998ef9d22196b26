* No integrator here
.subckt other A B
xc9 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
.ends other
