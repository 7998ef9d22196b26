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
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 0 -40 0 -10 {}
L 4 -10 -40 -10 -30 {}
L 4 10 -40 10 -30 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=EN dir=in}
B 5 -12.5 -42.5 -7.5 -37.5 {name=ENB dir=in}
B 5 7.5 -42.5 12.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {@symname} -20 15 0 0 0.15 0.15 {}
T {A} -38 -14 0 0 0.15 0.15 {layer=7}
T {B} 30 -14 0 0 0.15 0.15 {layer=7}
T {EN} 2 -54 0 0 0.12 0.12 {layer=7}
T {ENB} -22 -54 0 0 0.12 0.12 {layer=7}
T {VDD} 14 -54 0 0 0.12 0.12 {layer=7}
T {VSS} 4 30 0 0 0.12 0.12 {layer=7}
