v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOSIC amplifier half} -40 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -420 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -420 -340 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -420 -310 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -420 -280 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -420 -250 0 0 {name=p6 lab=VBNC}
C {devices/ipin.sym} -420 -220 0 0 {name=p7 lab=VBPC}
T {input branch} -60 -470 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -380 0 0 {name=M7
L=1
W=7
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
C {devices/lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=mirror_a}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l2 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {mirror diode side, lvt, gm/Id near 6 keeps its noise under the input's} -60 -335 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=M5
L=0.5
W=24
nf=4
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
C {devices/lab_pin.sym} 20 -210 0 1 {name=l5 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=mirror_a}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {cascode, wide so that its Vdsat fits under M7 at ff_hot} -60 -195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M3
L=0.5
W=6.4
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=cascode_a}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {low-Vgs cascode over the input} -60 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=M1
L=1
W=48
nf=4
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
C {devices/lab_pin.sym} 20 10 0 1 {name=l13 sig_type=std_logic lab=cascode_a}
C {devices/lab_pin.sym} -20 40 0 0 {name=l14 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {weak inversion, its gate capacitance quiets the gate node} -60 85 0 0 0.25 0.25 {}
T {reference branch} 340 -470 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -380 0 0 {name=M8
L=1
W=7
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
C {devices/lab_pin.sym} 420 -350 0 1 {name=l17 sig_type=std_logic lab=mirror_b}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l18 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {mirror output side, equal to M7} 340 -335 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -240 0 0 {name=M6
L=0.5
W=24
nf=4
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
C {devices/lab_pin.sym} 420 -210 0 1 {name=l21 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l23 sig_type=std_logic lab=mirror_b}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cascode, equal to M5} 340 -195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M4
L=0.5
W=6.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l25 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l26 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l27 sig_type=std_logic lab=cascode_b}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {standard Vt lowers cascode_b for stage1 swing at ss_cold} 340 -55 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=M2
L=4
W=1.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 10 0 1 {name=l29 sig_type=std_logic lab=cascode_b}
C {devices/lab_pin.sym} 380 40 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 70 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 40 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {8 bias units, 20 uA reference, long for low gm} 340 85 0 0 0.25 0.25 {}
T {output stage} 740 -470 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -380 0 0 {name=M9
L=0.35
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l34 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {standard Vt, its Vsg is the headroom of M6 and M8} 740 -335 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=M10
L=4
W=1.5
nf=1
mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 10 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 40 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 70 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 40 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {30 bias units, 75 uA sink for the first transfer} 740 85 0 0 0.25 0.25 {}
T {compensation} 1090 -330 0 0 0.35 0.35 {}
T {The reset sample on C_H is set by M1 and the compensation, so M1 is large and weak and every other
device runs at low gm/Id. M10's 75 uA and C2 keep the first transfer after reset from running away. With 65 uA
the kick through C1 lifts OUT, M1's current grows, stage1 cuts M9 off, and the transfer misses phase 2 at ss_cold.} -420 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 -240 0 0 {name=R1
L=1.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1150 -270 0 1 {name=l41 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 1150 -210 0 1 {name=l42 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1130 -240 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {about 2.0 kOhm, near 1/gm of M9; shorter settles faster at ff_hot_rc_high, longer keeps the reset margin at ff_hot_lv} 1090 -195 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -60 0 0 {name=C1 model=cap_mim_m3_1 W=12.1 L=12.1 MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -90 0 1 {name=l44 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1150 -30 0 1 {name=l45 sig_type=std_logic lab=OUT}
T {2.1 pF in 7 units, bottom plate on OUT} 1090 -15 0 0 0.25 0.25 {}
T {output load} 1390 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -60 0 0 {name=C2 model=cap_mim_m3_1 W=12.1 L=12.1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -90 0 1 {name=l46 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1450 -30 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {0.6 pF in 2 units, takes the kick through C1; 0.9 pF slowed settling} 1390 -15 0 0 0.25 0.25 {}
