* fingers, extracted by Magic
.subckt fingers VSS IN OUT
X1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=2u l=1
X2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=2 l=1
.ends fingers
