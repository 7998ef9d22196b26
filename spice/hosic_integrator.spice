* HOSIC pseudo-differential integrator core

.subckt hosic_integrator VDD VSS VINP VINN VREFP VREFN VCM VSUM VOUTP VOUTN AOUTP AOUTN VBN VBNC VBPC
+ R_EN R_ENB RE_EN RE_ENB I1_EN I1_ENB C1_EN C1_ENB TIE_EN TIE_ENB P2_EN P2_ENB
+ CMR_EN CMR_ENB M_EN M_ENB MO_EN MO_ENB DP_EN DP_ENB DN_EN DN_ENB DZ_EN DZ_ENB

* Amplifier halves
* Their outputs are ports of their own so that a testbench can break the loops there.
xampp VDD VSS gp AOUTP VBN VBNC VBPC hosic_amp
xampn VDD VSS gn AOUTN VBN VBNC VBPC hosic_amp

* C1 bottom plate, P half: input, own output, DAC
xinp bp VINP I1_EN I1_ENB VDD VSS hosic_switch
xcyp bp VOUTP C1_EN C1_ENB VDD VSS hosic_switch
xdpp bp VREFP DP_EN DP_ENB VDD VSS hosic_switch
xdzp bp VCM DZ_EN DZ_ENB VDD VSS hosic_switch
xdnp bp VREFN DN_EN DN_ENB VDD VSS hosic_switch

* C1 bottom plate, N half, with the DAC levels swapped
xinn bn VINN I1_EN I1_ENB VDD VSS hosic_switch
xcyn bn VOUTN C1_EN C1_ENB VDD VSS hosic_switch
xdpn bn VREFN DP_EN DP_ENB VDD VSS hosic_switch
xdzn bn VCM DZ_EN DZ_ENB VDD VSS hosic_switch
xdnn bn VREFP DN_EN DN_ENB VDD VSS hosic_switch

* C1, four 75 fF units a half
xc1p1 bp tp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc1p2 bp tp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc1p3 bp tp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc1p4 bp tp sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc1n1 bn tn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc1n2 bn tn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc1n3 bn tn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc1n4 bn tn sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1

* C1 top plates: reset to VSUM, tied in sampling, onto the summing node in phase 2
* Summing-node switches are lvt NMOS alone, 0.84 um for about 2 kOhm at 0.5 V at ss_cold, with 0.42 um dummies on the floating side.
xtrp tp R_EN VSUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xtrn tn R_EN VSUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xtie tp TIE_EN tn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xtiedp tp TIE_ENB tp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xtiedn tn TIE_ENB tn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xtsp tp P2_EN sp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xtsn tn P2_EN sn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xtsdp sp P2_ENB sp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xtsdn sn P2_ENB sn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1

* Summing nodes held at VSUM in reset
xsrp sp R_EN VSUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xsrn sn R_EN VSUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xsrdp sp R_ENB sp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xsrdn sn R_ENB sn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1

* Offset storage: C_H of eight 100 fF units, gate shorted to its own output in reset
xchp1 gp sp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchp2 gp sp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchp3 gp sp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchp4 gp sp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchp5 gp sp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchp6 gp sp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchp7 gp sp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchp8 gp sp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchn1 gn sn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchn2 gn sn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchn3 gn sn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchn4 gn sn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchn5 gn sn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchn6 gn sn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchn7 gn sn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xchn8 gn sn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xshp gp VOUTP RE_EN RE_ENB VDD VSS hosic_switch
xshn gn VOUTN RE_EN RE_ENB VDD VSS hosic_switch

* C2, four 75 fF units a half, outer plate at VCM in reset
xc2p1 sp x2p sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc2p2 sp x2p sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc2p3 sp x2p sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc2p4 sp x2p sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc2n1 sn x2n sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc2n2 sn x2n sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc2n3 sn x2n sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc2n4 sn x2n sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc2op x2p VOUTP R_ENB R_EN VDD VSS hosic_switch
xc2on x2n VOUTN R_ENB R_EN VDD VSS hosic_switch
xc2rp x2p VCM R_EN R_ENB VDD VSS hosic_switch
xc2rn x2n VCM R_EN R_ENB VDD VSS hosic_switch

* C3, joined in incremental mode and cleared in every reset
xc3p1 y3p x3p sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc3p2 y3p x3p sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc3p3 y3p x3p sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc3p4 y3p x3p sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc3n1 y3n x3n sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc3n2 y3n x3n sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc3n3 y3n x3n sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc3n4 y3n x3n sky130_fd_pr__cap_mim_m3_1 W=5.97 L=5.97 MF=1 m=1
xc3sp y3p M_EN sp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xc3sn y3n M_EN sn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xc3vp y3p R_EN VSUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xc3vn y3n R_EN VSUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xc3op x3p VOUTP MO_EN MO_ENB VDD VSS hosic_switch
xc3on x3n VOUTN MO_EN MO_ENB VDD VSS hosic_switch
xc3rp x3p VCM R_EN R_ENB VDD VSS hosic_switch
xc3rn x3n VCM R_EN R_ENB VDD VSS hosic_switch

* Common-mode feedback: C_M/2 from each output onto each summing node in phase 2
xcmap imp omap sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
xcmbp imp ombp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
xcman imn oman sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
xcmbn imn ombn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
xcmvp imp CMR_EN VSUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xcmvn imn CMR_EN VSUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xcmsp imp P2_EN sp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xcmsn imn P2_EN sn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xcmrap omap VCM CMR_EN CMR_ENB VDD VSS hosic_switch
xcmrbp ombp VCM CMR_EN CMR_ENB VDD VSS hosic_switch
xcmran oman VCM CMR_EN CMR_ENB VDD VSS hosic_switch
xcmrbn ombn VCM CMR_EN CMR_ENB VDD VSS hosic_switch
xcmoap omap VOUTP P2_EN P2_ENB VDD VSS hosic_switch
xcmobp ombp VOUTN P2_EN P2_ENB VDD VSS hosic_switch
xcmoan oman VOUTP P2_EN P2_ENB VDD VSS hosic_switch
xcmobn ombn VOUTN P2_EN P2_ENB VDD VSS hosic_switch

.ends hosic_integrator
