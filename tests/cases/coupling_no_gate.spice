* extracted test netlist without the amplifier gates
.subckt core VSS sp sn tp tn
C0 sp VSS 10e-15
C1 sn VSS 10e-15
C2 tp VSS 1e-15
C3 tn VSS 1e-15
.ends core
