* HOSIC phase buffers, decision latches and DAC decode

.subckt hosic_logic VDD VSS PHIR PHIRE PHI1 PHI1E PHI2 PHI2E PHIC MODE HIP HIN LOP LON
+ STROBE CMPHI CMPLO R_EN R_ENB RE_EN RE_ENB I1_EN I1_ENB C1_EN C1_ENB TIE_EN TIE_ENB
+ P2_EN P2_ENB CMR_EN CMR_ENB M_EN M_ENB MO_EN MO_ENB DP_EN DP_ENB DN_EN DN_ENB DZ_EN DZ_ENB

* Phase input buffers
xbr PHIR VSS VSS VDD VDD r sky130_fd_sc_hd__buf_2
xbre PHIRE VSS VSS VDD VDD re sky130_fd_sc_hd__buf_2
xb1 PHI1 VSS VSS VDD VDD p1 sky130_fd_sc_hd__buf_2
xb1e PHI1E VSS VSS VDD VDD p1e sky130_fd_sc_hd__buf_2
xb2 PHI2 VSS VSS VDD VDD p2 sky130_fd_sc_hd__buf_2
xb2e PHI2E VSS VSS VDD VDD p2e sky130_fd_sc_hd__buf_2
xbm MODE VSS VSS VDD VDD m sky130_fd_sc_hd__buf_2

* Strobe, two comparator clocks
xbc PHIC VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_4

* Reset and offset-storage switches
xir r VSS VSS VDD VDD R_ENB sky130_fd_sc_hd__inv_4
xir2 R_ENB VSS VSS VDD VDD R_EN sky130_fd_sc_hd__inv_4
xire re VSS VSS VDD VDD RE_ENB sky130_fd_sc_hd__inv_2
xire2 RE_ENB VSS VSS VDD VDD RE_EN sky130_fd_sc_hd__inv_2

* Input and own-output sampling, by mode
xmb m VSS VSS VDD VDD mb sky130_fd_sc_hd__inv_1
xn1 p1 m VSS VSS VDD VDD I1_ENB sky130_fd_sc_hd__nand2_2
xi1 I1_ENB VSS VSS VDD VDD I1_EN sky130_fd_sc_hd__inv_2
xnc p1 mb VSS VSS VDD VDD C1_ENB sky130_fd_sc_hd__nand2_2
xic C1_ENB VSS VSS VDD VDD C1_EN sky130_fd_sc_hd__inv_2

* Top-plate tie and charge transfer
* The summing-node and C_M switches follow PHI2E, which falls one slot before PHI2, so they open
* before any C1 bottom plate leaves its DAC level and before a new decision can reach the decode.
xit p1e VSS VSS VDD VDD TIE_ENB sky130_fd_sc_hd__inv_2
xit2 TIE_ENB VSS VSS VDD VDD TIE_EN sky130_fd_sc_hd__inv_2
xi2 p2e VSS VSS VDD VDD P2_ENB sky130_fd_sc_hd__inv_4
xi22 P2_ENB VSS VSS VDD VDD P2_EN sky130_fd_sc_hd__inv_4

* Common-mode capacitor reset in reset and sampling
xncm r p1 VSS VSS VDD VDD CMR_ENB sky130_fd_sc_hd__nor2_2
xicm CMR_ENB VSS VSS VDD VDD CMR_EN sky130_fd_sc_hd__inv_2

* C3 in incremental mode, joined to the output outside reset
xim mb VSS VSS VDD VDD M_EN sky130_fd_sc_hd__inv_2
xim2 M_EN VSS VSS VDD VDD M_ENB sky130_fd_sc_hd__inv_2
xnmo m R_ENB VSS VSS VDD VDD MO_ENB sky130_fd_sc_hd__nand2_2
ximo MO_ENB VSS VSS VDD VDD MO_EN sky130_fd_sc_hd__inv_2

* Decision latches
* Reset clears the HI latch and sets the LO latch, so the digit held in reset is 0.
xlh1 HIP qh R_ENB VSS VSS VDD VDD qhb sky130_fd_sc_hd__nand3_1
xlh2 HIN qhb VSS VSS VDD VDD qh sky130_fd_sc_hd__nand2_1
xll1 LON qlb R_ENB VSS VSS VDD VDD ql sky130_fd_sc_hd__nand3_1
xll2 LOP ql VSS VSS VDD VDD qlb sky130_fd_sc_hd__nand2_1

* Decision outputs
xoh qh VSS VSS VDD VDD CMPHI sky130_fd_sc_hd__buf_2
xol ql VSS VSS VDD VDD CMPLO sky130_fd_sc_hd__buf_2

* DAC decode, gated by phase 2
xdp p2 qh VSS VSS VDD VDD DP_ENB sky130_fd_sc_hd__nand2_2
xidp DP_ENB VSS VSS VDD VDD DP_EN sky130_fd_sc_hd__inv_2
xdn p2 qlb VSS VSS VDD VDD DN_ENB sky130_fd_sc_hd__nand2_2
xidn DN_ENB VSS VSS VDD VDD DN_EN sky130_fd_sc_hd__inv_2
xdz0 p2 qhb ql VSS VSS VDD VDD dzb sky130_fd_sc_hd__nand3_1
xdz dzb R_ENB VSS VSS VDD VDD DZ_EN sky130_fd_sc_hd__nand2_2
xidz DZ_EN VSS VSS VDD VDD DZ_ENB sky130_fd_sc_hd__inv_2
.ends hosic_logic
