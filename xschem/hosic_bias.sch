v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOSIC bias} -40 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -420 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -420 -340 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -420 -310 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -420 -280 0 0 {name=p5 lab=VBNC}
C {devices/opin.sym} -420 -250 0 0 {name=p6 lab=VBPC}
T {input} -60 -470 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 20 -200 0 0 {name=R2
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {about 6 kOhm, keeps IBIAS and the diode apart} -40 -155 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M1
L=4
W=1.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 10 0 1 {name=l4 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {4 units at 10 uA, same unit as amp M2 and M10} -60 85 0 0 0.25 0.25 {}
T {R2 only separates the bench pin from the diode. RF and CF keep the diode's noise off VBN above 2.4 MHz
and settle within 0.3 us of the supply ramp.} -420 160 0 0 0.3 0.3 {}
T {PMOS cascode gate} 340 -470 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -380 0 0 {name=M2
L=1
W=1.75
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
C {devices/lab_pin.sym} 420 -350 0 1 {name=l8 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l9 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {replica of amp M7 at a quarter of its current} 340 -335 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 -220 0 0 {name=R1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l12 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l13 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {about 51 kOhm, IR sets the vsd of amp M7 and M8} 360 -175 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=M3
L=4
W=1.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 10 0 1 {name=l15 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 380 40 0 0 {name=l16 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 420 70 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 40 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {2 units, 5 uA} 340 85 0 0 0.25 0.25 {}
T {NMOS cascode gate} 740 -470 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -380 0 0 {name=M4
L=1
W=1.75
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
C {devices/lab_pin.sym} 820 -350 0 1 {name=l19 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l20 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {copies the replica current} 740 -335 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 40 0 0 {name=M5
L=4.5
W=0.5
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
C {devices/lab_pin.sym} 820 10 0 1 {name=l23 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 780 40 0 0 {name=l24 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 820 70 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 40 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {weak diode, VBNC 0.35 to 0.53 V above the cascode Vgs} 740 85 0 0 0.25 0.25 {}
T {VBN filter} 1140 -470 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -240 0 0 {name=RF
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l27 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 1200 -210 0 1 {name=l28 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {about 21 kOhm} 1140 -195 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -60 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -90 0 1 {name=l30 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {3.2 pF in 4 units} 1140 -15 0 0 0.25 0.25 {}
