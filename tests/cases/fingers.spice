* fingers, extracted by Magic
.subckt fingers VDD VSS IN OUT BIAS
X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5.97 w=5.97
X1 OUT IN mid VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=2 l=1
X2 mid IN OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=5 as=0.5 ps=3 w=2 l=1
X3 VSS BIAS OUT VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.3 ps=2.1 w=1.5 l=4
X4 OUT IN mid VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=2 l=1
X5 OUT BIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.2 as=0.1 ps=1.7 w=1.5 l=4
X6 OUT IN mid VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=1 ps=3 w=2 l=1
X7 OUT IN mid VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=1 ps=3 w=2 l=0.5
X8 OUT BIAS mid VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=1 ps=3 w=2 l=1
X9 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=1 ps=3 w=2 l=1 m=2
X10 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=1 ps=3 w=2 l=1 m=2
X11 OUT IN mid VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=1 ps=3 w=1 l=1
Cw0 OUT IN 1.5e-16
Cw1 mid VSS 2e-17
.ends fingers
