* HOSIC loop stability by double injection

.include core_fixture.sp
.include static_phases.sp

* Current injection at the load side of each break
ibrkp 0 voutp dc 0 ac 0
ibrkn 0 voutn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Read the supply and common mode of this corner
* Keep them as variables, since vectors stay behind in the plot of each analysis
op
let vdd_level = v(vdd_source)
let vcm_level = v(cm_source)
set vdd_level = "$&vdd_level"
set vcm_level = "$&vcm_level"

* Reset: halves in unity feedback, DC paths open
alter vphir dc = $vdd_level
alter vphire dc = $vdd_level
alter vphi2 dc = 0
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
alter vphir dc = 0
alter vphire dc = 0
alter vphi2 dc = $vdd_level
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
