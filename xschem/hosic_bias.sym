v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
T {@symname} 90 75 0 0 0.3 0.3 {}
T {@name} 90 -85 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout pinnumber=1}
L 4 0 -100 0 -80 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout pinnumber=2}
L 4 0 80 0 100 {}
T {VSS} 5 66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBIAS dir=in pinnumber=3}
L 4 -100 -40 -80 -40 {}
T {IBIAS} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VBN dir=out pinnumber=4}
L 4 80 -40 100 -40 {}
T {VBN} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBNC dir=out pinnumber=5}
L 4 80 0 100 0 {}
T {VBNC} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VBPC dir=out pinnumber=6}
L 4 80 40 100 40 {}
T {VBPC} 75 34 0 1 0.2 0.2 {}
