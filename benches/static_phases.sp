* HOSIC static phases for small-signal testbenches

* Phase levels as fractions of the supply
.param ph_r=0 ph_re=0 ph_1=0 ph_1e=0 ph_2=1 ph_m=1
vphir phir_source 0 dc {vdd*ph_r}
vphire phire_source 0 dc {vdd*ph_re}
vphi1 phi1_source 0 dc {vdd*ph_1}
vphi1e phi1e_source 0 dc {vdd*ph_1e}
vphi2 phi2_source 0 dc {vdd*ph_2}
vphi2e phi2e_source phi2_source dc 0
vphic phic_source 0 dc 0
vmode mode_source 0 dc {vdd*ph_m}

* Input at the common mode
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}

* DC paths for the nodes that float in phase 2
* The summing node is held at VSUM and each gate at its output less vshift, through 1 TH so that
* only the operating point sees them. A testbench opens them with alter where the phase defines them.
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
