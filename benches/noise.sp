* HOSIC input noise estimate from .noise

.include core_fixture.sp
.include static_phases.sp
.option sparse

* Reference source of the noise runs, which only output noise is read from
vnoise noise_ref 0 dc 0 ac 1
rnoise noise_ref 0 1k

* DC path for the tied C1 top plates while they sample
ltopp xcore.tp pathtp 1T
rtopp pathtp sum 1e15
ltopn xcore.tn pathtn 1T
rtopn pathtn sum 1e15

.control
* Read the supply and references of this corner
* Keep them as variables, since vectors stay behind in the plot of each analysis
op
let vdd_level = v(vdd_source)
let lsb = (v(refp_source) - v(refn_source))/1024
set vdd_level = "$&vdd_level"
set lsb = "$&lsb"

* Reset: noise frozen on C_H when the gate short opens
* Every conversion starts from a fresh reset, so noise below 10 kHz is left out.
alter vphir dc = $vdd_level
alter vphire dc = $vdd_level
alter vphi2 dc = 0
alter rsump = 1e15
alter rsumn = 1e15
alter rgatep = 1e15
alter rgaten = 1e15
noise v(xcore.gp) vnoise dec 20 10k 10g
let reset_v = onoise_total
print reset_v
set reset_v = "$&reset_v"

* Sampling: noise held across C1 when phase 1 ends
alter vphir dc = 0
alter vphire dc = 0
alter vphi1 dc = $vdd_level
alter vphi1e dc = $vdd_level
alter rsump = 1
alter rsumn = 1
alter rgatep = 1
alter rgaten = 1
alter rtopp = 1
alter rtopn = 1
noise v(xcore.bp,xcore.tp) vnoise dec 20 10k 10g
let sample_v = onoise_total
print sample_v
set sample_v = "$&sample_v"

* Transfer: output noise at the end of phase 2, referred to the input by (C2 + C3)/C1
alter vphi1 dc = 0
alter vphi1e dc = 0
alter vphi2 dc = $vdd_level
alter rtopp = 1e15
alter rtopn = 1e15
noise v(voutp) vnoise dec 20 10k 10g
let transfer_v = 2*onoise_total
print transfer_v

* The reset sample is frozen for the whole conversion, the others average over 128 cycles
let reset_lsb = sqrt(2)*$reset_v/$lsb
let cycle_lsb = sqrt(2*($sample_v^2 + transfer_v^2)/128)/$lsb
let input_noise_lsb = sqrt(reset_lsb^2 + cycle_lsb^2)
echo "input_noise_lsb below is an estimate from .noise of three static phases, not a transient noise run"
print reset_lsb
print cycle_lsb
print input_noise_lsb
.endc
.end
