v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with threshold pair} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 120 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 40 160 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 40 200 0 0 {name=p5 lab=THP}
C {devices/ipin.sym} 40 240 0 0 {name=p6 lab=THN}
C {devices/ipin.sym} 40 280 0 0 {name=p7 lab=CLK}
C {devices/opin.sym} 160 320 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} 160 360 0 0 {name=p9 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MTAIL
W=4
L=0.15
nf=2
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
C {devices/lab_pin.sym} 420 50 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 110 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 80 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail switch, Ron small next to 10k} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 80 0 0 {name=MINP
W=6
L=0.5
nf=2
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
C {devices/lab_pin.sym} 780 50 0 1 {name=l5 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 780 110 0 1 {name=l6 sig_type=std_logic lab=SINP}
C {devices/lab_pin.sym} 740 80 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 780 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input, 3 um2 for 3 mV Vt sigma, lvt to stay on near 0.5 V} 700 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 80 0 0 {name=RINP
W=1
L=29
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l9 sig_type=std_logic lab=SINP}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {10k degeneration, steadies pair gain against common mode} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 80 0 0 {name=MTHN
W=6
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1500 50 0 1 {name=l12 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1500 110 0 1 {name=l13 sig_type=std_logic lab=STHN}
C {devices/lab_pin.sym} 1460 80 0 0 {name=l14 sig_type=std_logic lab=THN}
C {devices/lab_pin.sym} 1500 80 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {input, 3 um2 for 3 mV Vt sigma, lvt to stay on near 0.5 V} 1420 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 80 0 0 {name=RTHN
W=1
L=29
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1840 50 0 1 {name=l16 sig_type=std_logic lab=STHN}
C {devices/lab_pin.sym} 1840 110 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {10k degeneration, steadies pair gain against common mode} 1780 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 280 0 0 {name=MINN
W=6
L=0.5
nf=2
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
C {devices/lab_pin.sym} 420 250 0 1 {name=l19 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 420 310 0 1 {name=l20 sig_type=std_logic lab=SINN}
C {devices/lab_pin.sym} 380 280 0 0 {name=l21 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 420 280 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {input, 3 um2 for 3 mV Vt sigma, lvt to stay on near 0.5 V} 340 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 280 0 0 {name=RINN
W=1
L=29
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 250 0 1 {name=l23 sig_type=std_logic lab=SINN}
C {devices/lab_pin.sym} 760 310 0 1 {name=l24 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 740 280 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {10k degeneration, steadies pair gain against common mode} 700 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 280 0 0 {name=MTHP
W=6
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1140 250 0 1 {name=l26 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1140 310 0 1 {name=l27 sig_type=std_logic lab=STHP}
C {devices/lab_pin.sym} 1100 280 0 0 {name=l28 sig_type=std_logic lab=THP}
C {devices/lab_pin.sym} 1140 280 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {input, 3 um2 for 3 mV Vt sigma, lvt to stay on near 0.5 V} 1060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 280 0 0 {name=RTHP
W=1
L=29
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l30 sig_type=std_logic lab=STHP}
C {devices/lab_pin.sym} 1480 310 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1460 280 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {10k degeneration, steadies pair gain against common mode} 1420 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 280 0 0 {name=MDINP
W=4
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1860 250 0 1 {name=l33 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1860 310 0 1 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l35 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1860 280 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {dummy on CLK, 2/3 of input area, cancels channel-charge kickback} 1780 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 480 0 0 {name=MDTHN
W=4
L=0.5
nf=2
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
C {devices/lab_pin.sym} 420 450 0 1 {name=l37 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 510 0 1 {name=l38 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 380 480 0 0 {name=l39 sig_type=std_logic lab=THN}
C {devices/lab_pin.sym} 420 480 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {dummy on CLK, 2/3 of input area, cancels channel-charge kickback} 340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 480 0 0 {name=MDINN
W=4
L=0.5
nf=2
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
C {devices/lab_pin.sym} 780 450 0 1 {name=l41 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 780 510 0 1 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 740 480 0 0 {name=l43 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 780 480 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {dummy on CLK, 2/3 of input area, cancels channel-charge kickback} 700 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 480 0 0 {name=MDTHP
W=4
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1140 450 0 1 {name=l45 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l46 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l47 sig_type=std_logic lab=THP}
C {devices/lab_pin.sym} 1140 480 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {dummy on CLK, 2/3 of input area, cancels channel-charge kickback} 1060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 480 0 0 {name=MLN
W=2
L=0.3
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
C {devices/lab_pin.sym} 1500 450 0 1 {name=l49 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1500 510 0 1 {name=l50 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l51 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1500 480 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {latch nmos, L 0.3 for offset} 1420 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 480 0 0 {name=MLP
W=2
L=0.3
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
C {devices/lab_pin.sym} 1860 450 0 1 {name=l53 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1860 510 0 1 {name=l54 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l55 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {latch nmos, L 0.3 for offset} 1780 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 680 0 0 {name=MPN
W=2
L=0.3
nf=1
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
C {devices/lab_pin.sym} 420 710 0 1 {name=l57 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 420 650 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 680 0 0 {name=l59 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 420 680 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {latch pmos, L 0.3 to match} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 680 0 0 {name=MPP
W=2
L=0.3
nf=1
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
C {devices/lab_pin.sym} 780 710 0 1 {name=l61 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 780 650 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 680 0 0 {name=l63 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 780 680 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {latch pmos, L 0.3 to match} 700 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 680 0 0 {name=MRLN
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1140 710 0 1 {name=l65 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1140 650 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 680 0 0 {name=l67 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1140 680 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {minimum reset switch, light CLK load} 1060 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 680 0 0 {name=MRLP
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1500 710 0 1 {name=l69 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1500 650 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 680 0 0 {name=l71 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1500 680 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {minimum reset switch, light CLK load} 1420 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 680 0 0 {name=MRXN
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1860 710 0 1 {name=l73 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1860 650 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 680 0 0 {name=l75 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1860 680 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {minimum reset switch, light CLK load} 1780 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 880 0 0 {name=MRXP
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 420 910 0 1 {name=l77 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 420 850 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 880 0 0 {name=l79 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 880 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {minimum reset switch, light CLK load} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 880 0 0 {name=MB1NN
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 780 850 0 1 {name=l81 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 780 910 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 880 0 0 {name=l83 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 780 880 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {minimum inverter, light latch load} 700 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 880 0 0 {name=MB1NP
W=0.84
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1140 910 0 1 {name=l85 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1140 850 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l87 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1140 880 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {minimum inverter, light latch load} 1060 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 880 0 0 {name=MB2NN
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1500 850 0 1 {name=l89 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1500 910 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 880 0 0 {name=l91 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1500 880 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {drives one nand2 input and wire} 1420 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 880 0 0 {name=MB2NP
W=1.68
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1860 910 0 1 {name=l93 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1860 850 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 880 0 0 {name=l95 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1860 880 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {drives one nand2 input and wire} 1780 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=MB1PN
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 420 1050 0 1 {name=l97 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 420 1110 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l99 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {minimum inverter, light latch load} 340 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1080 0 0 {name=MB1PP
W=0.84
L=0.15
nf=1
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
C {devices/lab_pin.sym} 780 1110 0 1 {name=l101 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 780 1050 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1080 0 0 {name=l103 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 780 1080 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {minimum inverter, light latch load} 700 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1080 0 0 {name=MB2PN
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1140 1050 0 1 {name=l105 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1140 1110 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l107 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1140 1080 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {drives one nand2 input and wire} 1060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1080 0 0 {name=MB2PP
W=1.68
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1500 1110 0 1 {name=l109 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1500 1050 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 1080 0 0 {name=l111 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1500 1080 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {drives one nand2 input and wire} 1420 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1280 0 0 {name=CTHP model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l113 sig_type=std_logic lab=THP}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {0.5 pF, holds the 20k ladder tap against kickback} 340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1280 0 0 {name=CTHN model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 1250 0 0 {name=l115 sig_type=std_logic lab=THN}
C {devices/lab_pin.sym} 760 1310 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {0.5 pF, holds the 20k ladder tap against kickback} 700 1330 0 0 0.2 0.2 {}
