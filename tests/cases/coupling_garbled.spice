* extracted test netlist with a capacitor value cut short
.subckt core VSS sp sn tp tn gp gn
C0 sp VSS 10e-15
C1 sn VSS 1.0fF
C2 tp VSS 1e-15
C3 tn VSS 1e-15
C4 gp VSS 1e-15
C5 gn VSS 1e-15
.ends core
