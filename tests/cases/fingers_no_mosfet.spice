* fingers, extracted by Magic
.subckt fingers VSS IN OUT
X0 OUT IN sky130_fd_pr__cap_mim_m3_1 l=5.97 w=5.97
Cw0 OUT IN 1.5e-16
.ends fingers
