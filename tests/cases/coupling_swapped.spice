* extracted test netlist, the halves of coupling_known.spice swapped
.subckt core VSS sp sn tp tn gp gn
C0 sp VSS 10e-15
C1 sn VSS 10e-15
C2 sn bn 3.0e-15
C3 sn bn 0.5e-15
C4 sp bp 3.4e-15
C5 tn x2n 0.20e-15
C6 tp x2p 0.30e-15
C7 gp VSS 5e-15
C8 gn VSS 5e-15
C9 DP_EN sp 0.07e-15
C10 DN_ENB tn 0.03e-15
C11 xampn_stage1 gn 1.0e-15
C12 xampp_stage1 gp 1.25e-15
.ends core
