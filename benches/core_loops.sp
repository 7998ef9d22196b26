* HOSIC integrator core loops by double injection, drawn core alone

* Every block of a drawn-core row must itself be drawn, so this testbench holds the core by itself.
* Bench currents into the kit devices of hosic_bias set the bias, static levels on the switch
* enables set the phase, and each output carries two comparator inputs as capacitors.

.include supplies.sp

* Bias: 10 uA into the four VBN diode units behind their filter, 5 uA (two units) into the VBNC
* diode and the VBPC replica
ibn vdd diode dc 10u
xbn diode diode 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19333 nrs=0.19333 sa=0 sb=0 sd=0 mult=4 m=4
xrf vbn diode 0 sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
xcf vbn 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=4 m=4
ibnc vdd vbnc dc 5u
xbnc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8_lvt L=4.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xbpr replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1.75 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 nrd=0.16571 nrs=0.16571 sa=0 sb=0 sd=0 mult=1 m=1
xbpc vbpc replica 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
ibpc vbpc 0 dc 5u

* Phase levels on the enables, reset first; the others hold incremental mode with digit 0
.param ph_r=1 ph_re=1 ph_2=0 ph_cmr=1 ph_mo=0
vr_en r_en 0 dc {vdd*ph_r}
vr_enb r_enb 0 dc {vdd*(1-ph_r)}
vre_en re_en 0 dc {vdd*ph_re}
vre_enb re_enb 0 dc {vdd*(1-ph_re)}
vp2_en p2_en 0 dc {vdd*ph_2}
vp2_enb p2_enb 0 dc {vdd*(1-ph_2)}
vcmr_en cmr_en 0 dc {vdd*ph_cmr}
vcmr_enb cmr_enb 0 dc {vdd*(1-ph_cmr)}
vmo_en mo_en 0 dc {vdd*ph_mo}
vmo_enb mo_enb 0 dc {vdd*(1-ph_mo)}
vi1_en i1_en 0 dc 0
vi1_enb i1_enb 0 dc {vdd}
vc1_en c1_en 0 dc 0
vc1_enb c1_enb 0 dc {vdd}
vtie_en tie_en 0 dc 0
vtie_enb tie_enb 0 dc {vdd}
vm_en m_en 0 dc {vdd}
vm_enb m_enb 0 dc 0
vdp_en dp_en 0 dc 0
vdp_enb dp_enb 0 dc {vdd}
vdn_en dn_en 0 dc 0
vdn_enb dn_enb 0 dc {vdd}
vdz_en dz_en 0 dc {vdd}
vdz_enb dz_enb 0 dc 0

* Core, inputs at the common mode
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}
xcore vdd 0 inp inn refp refn cm sum voutp voutn aoutp aoutn vbn vbnc vbpc
+ r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb p2_en p2_enb
+ cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_integrator

* Loop breaks and injection
vbrkp voutp aoutp 0
vbrkn voutn aoutn 0
ibrkp 0 voutp dc 0 ac 0
ibrkn 0 voutn dc 0 ac 0

* Output load: two comparator inputs of 24 fF (the most over tt, ss_cold and ff_hot) and the wire
ccmpp voutp 0 48f
ccmpn voutn 0 48f
cwirep voutp 0 10f
cwiren voutn 0 10f

* DC paths for the nodes that float in phase 2, as in static_phases.sp
lsump xcore.sp pathsp 1T
rsump pathsp sum 1
lsumn xcore.sn pathsn 1T
rsumn pathsn sum 1
vshp voutp shiftp dc 0.3
lgatep shiftp pathgp 1T
rgatep pathgp xcore.gp 1
vshn voutn shiftn dc 0.3
lgaten shiftn pathgn 1T
rgaten pathgn xcore.gn 1

.control
set wr_singlescale
set wr_vecnames

* Read the supply and common mode of this corner
op
let vdd_level = v(vdd_source)
let vcm_level = v(cm_source)
set vdd_level = "$&vdd_level"
set vcm_level = "$&vcm_level"

* Reset: halves in unity feedback, DC paths open
alter rsump = 1e15
alter rsumn = 1e15
alter rgatep = 1e15
alter rgaten = 1e15
op
let gate_reset = v(xcore.gp)
print gate_reset
let shift = $vcm_level - gate_reset
set shift = "$&shift"
alter vbrkp acmag = 1
ac dec 20 100 10g
wrdata loop_reset_v.txt v(aoutp) v(voutp) i(vbrkp)
alter vbrkp acmag = 0
alter ibrkp acmag = 1
ac dec 20 100 10g
wrdata loop_reset_i.txt v(aoutp) v(voutp) i(vbrkp)
alter ibrkp acmag = 0

* Phase 2, incremental mode: outputs near VCM through the DC paths
alter vshp dc = $shift
alter vshn dc = $shift
alter vr_en dc = 0
alter vr_enb dc = $vdd_level
alter vre_en dc = 0
alter vre_enb dc = $vdd_level
alter vp2_en dc = $vdd_level
alter vp2_enb dc = 0
alter vcmr_en dc = 0
alter vcmr_enb dc = $vdd_level
alter vmo_en dc = $vdd_level
alter vmo_enb dc = 0
alter rsump = 1
alter rsumn = 1
alter rgatep = 1
alter rgaten = 1
op
let out_phase2 = v(voutp)
print out_phase2

* Differential loop
alter vbrkp acmag = 1
alter vbrkn acmag = 1
alter vbrkn acphase = 180
ac dec 20 100 10g
wrdata loop_dm_v.txt v(aoutp) v(voutp) i(vbrkp)
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter ibrkp acmag = 1
alter ibrkn acmag = 1
alter ibrkn acphase = 180
ac dec 20 100 10g
wrdata loop_dm_i.txt v(aoutp) v(voutp) i(vbrkp)

* Common-mode loop
alter ibrkp acmag = 0
alter ibrkn acmag = 0
alter ibrkn acphase = 0
alter vbrkp acmag = 1
alter vbrkn acmag = 1
alter vbrkn acphase = 0
ac dec 20 100 10g
wrdata loop_cm_v.txt v(aoutp) v(voutp) i(vbrkp)
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter ibrkp acmag = 1
alter ibrkn acmag = 1
ac dec 20 100 10g
wrdata loop_cm_i.txt v(aoutp) v(voutp) i(vbrkp)
.endc
.end
