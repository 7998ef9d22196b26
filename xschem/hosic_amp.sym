v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
T {@symname} 90 95 0 0 0.3 0.3 {}
T {@name} 90 -105 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout pinnumber=1}
L 4 0 -120 0 -100 {}
T {VDD} 5 -98 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout pinnumber=2}
L 4 0 100 0 120 {}
T {VSS} 5 86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IN dir=in pinnumber=3}
L 4 -100 -60 -80 -60 {}
T {IN} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out pinnumber=4}
L 4 80 -60 100 -60 {}
T {OUT} 75 -66 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBN dir=in pinnumber=5}
L 4 -100 -20 -80 -20 {}
T {VBN} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBNC dir=in pinnumber=6}
L 4 -100 20 -80 20 {}
T {VBNC} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBPC dir=in pinnumber=7}
L 4 -100 60 -80 60 {}
T {VBPC} -75 54 0 0 0.2 0.2 {}
