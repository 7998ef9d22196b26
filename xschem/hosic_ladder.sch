v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {3R-2R-3R threshold ladder} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=VREFN}
C {devices/opin.sym} -200 -20 0 0 {name=p3 lab=TAPH}
C {devices/opin.sym} -200 20 0 0 {name=p4 lab=TAPL}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=VREFP}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=UPPER1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
T {unit 0.35 x 50 um, 50.8 kOhm: the ladder draws 2 uA from the reference pins that also feed the DAC, so 50 Ohm behind each pin lowers the DAC levels by only 0.025 %. Twice the length leaves the tap midpoint 47 mV low at the first strobe after the supply ramp at ss_cold.} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 70 0 1 {name=l4 lab=UPPER1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l5 lab=UPPER2}
C {devices/lab_pin.sym} 180 100 0 0 {name=l6 lab=VSS}
T {same unit} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l7 lab=UPPER2}
C {devices/lab_pin.sym} 200 230 0 1 {name=l8 lab=TAPH}
C {devices/lab_pin.sym} 180 200 0 0 {name=l9 lab=VSS}
T {same unit} 260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R4
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l10 lab=TAPH}
C {devices/lab_pin.sym} 200 330 0 1 {name=l11 lab=MIDDLE}
C {devices/lab_pin.sym} 180 300 0 0 {name=l12 lab=VSS}
T {same unit} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R5
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l13 lab=MIDDLE}
C {devices/lab_pin.sym} 200 430 0 1 {name=l14 lab=TAPL}
C {devices/lab_pin.sym} 180 400 0 0 {name=l15 lab=VSS}
T {same unit} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=R6
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 470 0 1 {name=l16 lab=TAPL}
C {devices/lab_pin.sym} 200 530 0 1 {name=l17 lab=LOWER1}
C {devices/lab_pin.sym} 180 500 0 0 {name=l18 lab=VSS}
T {same unit} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R7
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l19 lab=LOWER1}
C {devices/lab_pin.sym} 200 630 0 1 {name=l20 lab=LOWER2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l21 lab=VSS}
T {same unit} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=R8
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 670 0 1 {name=l22 lab=LOWER2}
C {devices/lab_pin.sym} 200 730 0 1 {name=l23 lab=VREFN}
C {devices/lab_pin.sym} 180 700 0 0 {name=l24 lab=VSS}
T {same unit} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=CH model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 0 {name=l25 lab=TAPH}
C {devices/lab_pin.sym} 600 280 0 0 {name=l26 lab=VSS}
T {1 pF: with the 0.5 pF of each comparator a 20 fC kick moves the tap 10 mV, far inside the 100 mV redundancy, and about a third of it is left at the next strobe} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=CL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 420 0 0 {name=l27 lab=TAPL}
C {devices/lab_pin.sym} 600 480 0 0 {name=l28 lab=VSS}
T {same as CH} 660 440 0 0 0.2 0.2 {}
