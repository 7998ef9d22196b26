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
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} 5 -92 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 80 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
L 4 -100 -50 -80 -50 {}
T {INP} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -27.5 -97.5 -22.5 {name=INN dir=in}
L 4 -100 -25 -80 -25 {}
T {INN} -75 -31 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=THP dir=in}
L 4 -100 0 -80 0 {}
T {THP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 22.5 -97.5 27.5 {name=THN dir=in}
L 4 -100 25 -80 25 {}
T {THN} -75 19 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CLK dir=in}
L 4 -100 50 -80 50 {}
T {CLK} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -27.5 102.5 -22.5 {name=OUTP dir=out}
L 4 100 -25 80 -25 {}
T {OUTP} 75 -31 0 1 0.2 0.2 {}
B 5 97.5 22.5 102.5 27.5 {name=OUTN dir=out}
L 4 100 25 80 25 {}
T {OUTN} 75 19 0 1 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
