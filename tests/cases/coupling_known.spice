* extracted test netlist
.subckt core VSS sp sn tp tn gp gn
X0 sp VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
C0 sp VSS 10e-15
C1 sn VSS 10e-15
C2 sp bp 3.0e-15
C3 sp bp 0.5e-15
C4 sn bn 3.4e-15
C5 tp x2p 0.20e-15
C6 tn x2n 0.30e-15
C7 gp VSS 5e-15
C8 gn VSS 5e-15
C9 DP_EN sp 0.03e-15
C10 DN_ENB tn 0.07e-15
C11 xampp_stage1 gp 1.0e-15
C12 xampn_stage1 gn 1.25e-15
C13 omap sp 0.02e-15
C14 ombn sn 0.04e-15
.ends core
