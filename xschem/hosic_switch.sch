v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lvt transmission gate with half-size dummies} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MN
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 520 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 520 0 0 1 {name=l4 lab=VSS}
T {2 um: holds 0.4 to 0.8 V under 5 kΩ at ss_cold} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=MP
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l8 lab=VDD}
T {3 um: carries 0.9 V at ss_cold, TG worst 7 kΩ} 440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNDA
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=A}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
T {half of MN: takes back its channel charge} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MPDA
W=1.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l13 lab=A}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l15 lab=A}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 lab=VDD}
T {half of MP: takes back its channel charge} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNDB
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=B}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=B}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {half of MN: takes back its channel charge} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MPDB
W=1.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l21 lab=B}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l23 lab=B}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l24 lab=VDD}
T {half of MP: takes back its channel charge} 740 -150 0 0 0.2 0.2 {}
