v {xschem version=3.4.6 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -50 30 -50 {}
L 4 -30 50 30 50 {}
L 4 -30 -50 -30 50 {}
L 4 30 -50 30 50 {}
L 4 -50 -30 -30 -30 {}
L 4 -50 30 -30 30 {}
L 4 30 -10 50 -10 {}
L 4 30 10 50 10 {}
L 4 0 50 0 70 {}
B 5 -52.5 -32.5 -47.5 -27.5 {name=VREFP dir=inout}
B 5 -52.5 27.5 -47.5 32.5 {name=VREFN dir=inout}
B 5 47.5 -12.5 52.5 -7.5 {name=TAPH dir=out}
B 5 47.5 7.5 52.5 12.5 {name=TAPL dir=out}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@name} 35 -65 0 0 0.2 0.2 {}
T {@symname} -28 -45 0 0 0.15 0.15 {}
T {VREFP} -27 -36 0 0 0.15 0.15 {layer=7}
T {VREFN} -27 24 0 0 0.15 0.15 {layer=7}
T {TAPH} 27 -16 0 1 0.15 0.15 {layer=7}
T {TAPL} 27 4 0 1 0.15 0.15 {layer=7}
T {VSS} 4 40 0 0 0.15 0.15 {layer=7}
