# HOSIC

HOSIC is an 11-bit hybrid incremental sigma-delta/cyclic converter on SKY130,
one per channel of an X-ray line-scan readout chip. It converts a ±0.8 V
differential input in 135 cycles of a 2.5 MHz clock (54 µs), over 1.62 to
1.98 V and −40 to 85 °C. One switched-capacitor integrator, two StrongARM
comparators and a 1.5-bit DAC serve three phases: 2 reset cycles, 128
incremental cycles at integrator gain 0.5 and 5 cyclic cycles at gain 1. The
code is rebuilt from the 135 recorded decisions with redundant signed digits.

Each integrator half is an inverting two-stage pseudo-differential amplifier
with no tail source. Its offset is stored on C_H in reset, a capacitive
common-mode feedback (C_M = C2/6) senses the output common mode every cycle,
and the top plates of the two C1 capacitors are tied while they sample, so
the input common mode is rejected. At the end of each transfer the
summing-node switches open one slot before the DAC switches, so the charge
of the DAC switches, which depends on the level they pass, never reaches
the summing node.

The amplifier is built for low noise, because the noise that C_H freezes
when the gate short opens enters every code of a conversion undivided. A
48/1 µm lvt input device in weak inversion carries most of the noise, the
reference, mirror and sink devices are long and weak, VBN is filtered in
hosic_bias, Cc is 2.1 pF and C_H 0.8 pF. A 0.6 pF output capacitor and a
75 µA sink keep the first transfer after reset from running away, so every
transfer settles inside phase 2.

```
                  φ1: VIN or own output          tie on φ1e
 VINP ─┐                                 ┌──────── to the N half's C1 top plate
       ├─[TG]─ C1 ─┬─────────[N]─────────┘
 Vdac ─┘  φ2       └─[N]φ2e─ sum ── C_H ── gate ─[hosic_amp, inverting]─┬─ VOUTP ─┬─> comparator HI
                             ├──── C2 ───────────────────────────────────┤         └─> comparator LO
                             ├──── C3, incremental mode only ────────────┤    THP, THN from the
                             └──── C_M/2 from VOUTP, C_M/2 from VOUTN        res_high_po ladder
 (mirrored half for VINN, VOUTN)
 IBIAS ─> hosic_bias            CMPHI, CMPLO <─ SR latches ─> DAC decode (kit gates) ─> Vdac switches
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit
2c9e05e, on 2026-12-21 (`signoff run` on `signoff/hosic.toml`, then on
`signoff/hosic_decision.toml` and `signoff/hosic_integrator.toml`, in the
same run). All three configurations ended SIGNOFF PASS. Source says where a
figure was measured: the extracted blocks are the integrator core drawn by
`layout/hosic_integrator.tcl` (extracted with capacitance only, its fingers
merged) and the decision block drawn by `layout/hosic_decision.tcl`
(extracted by signoff with capacitance only), simulated together with the
bias block and the logic from their schematics; the model runs with
parameters from block runs of those same netlists at each corner. A row
of the core's own testbenches names the extracted core, whose load there,
the decision block, is extracted too. Corners are listed as tt, ss_cold,
ss_hot, ff_hot. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the same table with the
converter's ports, timing and plots.

| Row of the specification | Limit | Result | Bench | Source |
|---|---|---|---|---|
| Midscale fit: code at 0 V against the line through -0.7 and +0.7 V, tt | ±2 LSB | 0 LSB (codes 128, 1024, 1920) | linearity | extracted blocks |
| +0.7 V conversion against its ideal code 1920 | ±4 LSB | 0 LSB at every corner (code 1920) | convert | extracted blocks |
| Supply power over a conversion, tt | 0.6 mW | 0.458 mW | linearity | extracted blocks |
| Amplifier DC gain over 0.5 to 1.3 V | 72 dB min | 91.4, 94.9, 86.7, 89.4 dB | amp_gain | extracted core |
| Phase margin, differential loop | 55° min | 85.5, 85.7, 84.6, 83.0° | stability | extracted core |
| Phase margin, common-mode loop | 55° min | 85.1, 87.6, 84.9, 81.5° | stability | extracted core |
| Phase margin, reset loop | 55° min | 66.0, 72.8, 65.5, 58.2° | stability | extracted core |
| Offset after storage, 3σ of 30 mismatch samples, tt | ±1.5 mV | 3σ 0.57 mV about a mean of 0.04 mV | offset | extracted core |
| Output common-mode error after a full-scale conversion | ±60 mV | -35.5, -16.5, -19.7, -35.2 mV | cm_drift | extracted blocks |
| ENOB on a sine 0.45 dB below full scale, noise on | 10.2 bit min | 10.51, 10.60, 10.48, 10.40 bit | model | model |
| Codes that move with either comparator 100 mV off, code centres, noise off | 0 | 0, 0, 0, 0 | model | model |
| Model codes against transistor codes at -0.7, 0, +0.7 V, tt | 1.5 LSB | 0 LSB (model 128, 1024, 1920) | linearity | model and extracted blocks |
| INL, stretch | 1 LSB | 0.12, 0.12, 0.12, 0.11 LSB | model | model |
| Input noise, stretch (.noise estimate) | 0.4 LSB | 0.254, 0.211, 0.265, 0.296 LSB | noise | extracted core |
| Failed checks of the sequencer bench | 0 | 0 | sequencer | RTL and model |
| Sequencer outputs unknown after reset, Icarus | 0 | 0 | sequencer | RTL |
| Routing violations of hosic_seq in the stock flow | 0 | 0 | flow | sky130hd |
| Setup and hold slack of hosic_seq, slow and fast corners, 5 % derate | 0 ns min | 13.957 ns, 0.128 ns | flow | sky130hd |
| hosic_seq's code against the strobe record, +0.35 V driven through d_cosim, tt (own row) | 0 LSB | 0 LSB (both 1472) | cosim | RTL and extracted blocks |
| That code against its ideal code 1472 (own row) | ±4 LSB | 0 LSB | cosim | RTL and extracted blocks |
| Summing node open to the first DAC enable move, each phase input 1 ns early or late, ss_cold, ss_hot, ff_hot (own row) | 10 ns min | 23.23, 23.12, 23.46 ns | race | extracted core |
| Settling error at the end of phase 2 (own row) | 0.195 mV | 0.047, 0.047, 0.159, 0.048 mV | settling | extracted core |
| DAC level error of digits +1 and -1, the larger (own row) | ±0.2 % of Vref | -0.029, -0.031, -0.036, -0.034 % | transfer | extracted core |
| Incremental transfer gain λ, within 0.5 % of 0.5000 (own row) | 0.4975 to 0.5025 | 0.4993, 0.4992, 0.4993, 0.4996 | transfer | extracted core |
| Cyclic transfer gain, within 0.5 % of 1.9996 (own row) | 1.9896 to 2.0096 | 1.9964, 1.9920, 1.9913, 1.9973 | transfer | extracted core |
| HI comparator threshold (own row) | 100 to 300 mV | 187.6, 190.0, 187.9, 187.9 mV | comparator | extracted decision block |
| LO comparator threshold (own row) | -300 to -100 mV | -195.7, -197.1, -196.3, -196.3 mV | comparator | extracted decision block |
| Thresholds over 30 mismatch samples, tt (own rows) | as above | HI 173.4 to 204.0 mV, LO -213.0 to -182.1 mV | comparator | extracted decision block |
| Decision at 1 mV overdrive, ss_cold (own row) | 25 ns | 7.23 ns | comparator | extracted decision block |
| -0.7 V conversion right after a +0.8 V one (own row) | ±4 LSB | 0 LSB at every corner (code 128) | cm_drift | extracted blocks |
| Reset-loop margin of the core alone, tt, ss_cold, ff_hot (hosic_integrator.toml) | 55° min | 66.3, 73.0, 58.5° | core_loops | extracted core |
| HI trip point of the decision block alone, tt, ss_cold, ff_hot (hosic_decision.toml) | 100 to 300 mV | 187.7, 190.1, 188.0 mV | decision_trip | extracted decision block |

The noise figure is an estimate from .noise of three static phases, since
ngspice has no periodic noise analysis. It meets the noise budget of
0.35 LSB that the ENOB row needs at every locked corner, and at every
crossed corner of `make crossed` (0.217 to 0.294 LSB,
`doc/runs/crossed_corners.txt`). The model draws the same noise in the
time domain, so its ENOB carries the estimate.

The λ and cyclic-gain rows are met on the redrawn core, whose halves are
mirror images, so its couplings follow the capacitor ratios. At ss_cold and
ss_hot the cyclic gain lies within 0.0024 of the lower end of its row, where
the schematic core alone, with the earlier compensation, read below it
(`doc/runs/hosic_integrator_layout.txt`). The +0.7 V conversion reads the
ideal code 1920 at the four locked corners, and 1919 or 1920 at the seven
crossed corners of `make crossed`. The output common-mode error moved from
-6.6 to +12.0 mV on the routed core to -35.5 to -16.5 mV on the redrawn
one; what in the redrawn core sets it was not traced. The amplifier's
nulling resistor is 1.0 µm (2.0 kΩ) and its output load 0.6 pF, so the
redrawn core settles within the row at every crossed corner with 56 deg of
reset margin left at ff_hot_lv (`doc/attempts`, settling-1 to -3).

The offset-tolerance row is judged with the model's noise off. With the
noise on and the same draws in every run, a 100 mV comparator offset moves
267, 174, 329 and 359 of about 2040 code centres, because a draw moves a
conversion off its centre and the offset then moves a transition across
it. `signoff/pending` lists that case. Everything not met is listed in
`signoff/pending`, which CI prints at the end of every run.

The full-scale conversion in `cm_drift` reads 2047 at every corner.

![Integrator outputs over one +0.7 V conversion](doc/plots/conversion.png)

The integrator outputs of one +0.7 V conversion at tt on the extracted
blocks, from `make plots` (the trace bench of `runs/hosic_design.toml`,
run on 2026-12-21 on the circuit of commit 2c9e05e). The first two cycles
are reset after the supply ramp, the 128 incremental cycles follow, and the
last five are cyclic.

That CI run took 35.2 minutes of wall time and 238 minutes (14,302 s) of
user CPU time on 8 cores, with no other simulation beside it: 28.8 minutes
of rows, 4.1 minutes of planted faults and about 2.3 minutes for the
packages, the unit tests, the build and the two block configurations. It
meets neither the 30 minutes nor the 200 CPU-minutes that CI aims at, and
on a 2-core machine the CPU time alone needs about 119 minutes of the 120
minutes that CI has. The two conversions of `cm_drift` set the wall time:
signoff starts them after the 30 offset samples, at 9.5 minutes, and they
end at 28.8. The drawn decision block made every converter deck slower (a
ten-cycle pilot needs 4 % more Newton iterations and 3 % more time
points), and the C3 fault, now aimed at the transfer bench, cut the faults
from 7.2 to about 4 minutes. The run of the commit before the amplifier
change (b935f32) took 36.3 minutes and 248 CPU-minutes.
`doc/runs/ci_time.txt` records each lever that was measured, those that
were left out and why. The design-time runs of `runs/hosic_design.toml`
stay out of CI.

### Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a
copy of the project, and each must turn a passing row into a failing one.

| Patch | Slip | Caught by | Bench |
|---|---|---|---|
| `ladder_taps_exchanged.patch` | the ladder's tap labels exchanged, in schematic and layout | threshold_hi | comparator |
| `lo_taps_swapped.patch` | the LO comparator takes the ladder taps the other way round, in schematic and layout | threshold_lo | comparator |
| `lo_latch_swapped.patch` | the LO latch takes its comparator outputs the other way round | dac_level | transfer |
| `c3_in_cyclic.patch` | C3 stays in the feedback path in cyclic mode | cyclic_gain | transfer |
| `sequencer_phire_late.patch` | PHIRE falls one slot after PHIR | sequencer_bench | sequencer |
| `swapped_gate_enable.patch` (hosic_integrator.toml) | the enables of the VCM gates on C1 drawn swapped | lvs | layout |
| `ladder_tap_wrong_unit.patch` (hosic_decision.toml) | a ladder unit drawn to the wrong net, so the HI tap comes from the wrong unit | lvs | layout |

In the clean-clone run above, C3 left in during cyclic mode read a cyclic
gain of 1.499 to 1.500 at the four corners, the swapped LO latch a DAC
level 199.8 to 199.9 % of Vref off, and the exchanged ladder taps and the swapped
LO taps trip points of ±0.05 mV.

## Layout

`make layout` runs the two layout scripts in Magic, which draw the blocks
with the kit's device generators and write `build/gds/hosic_integrator.gds`
and `build/gds/hosic_decision.gds`. Nothing drawn is committed.

### Integrator core

`layout/hosic_integrator.tcl` draws one half of hosic_integrator and then
draws it again with x negated and every net turned to its twin, so a net
and its twin always sit at mirror places with the same neighbours. The
capacitor columns, the tracks of each array gap, the main channel and the
switch rows are tables at the top of the script, with explicit
coordinates, and the amplifier half is drawn from its device table, so you
change its sizes there. The capacitor array is on top: C1, C2 and C3 of
75 fF units, C_H of 100 fF units and C_M of 25 fF units, for both halves,
in one common-centroid core with a ring of dummies. Each unit sends its
summing-side plate and its driven plate to different gaps, so wiring adds
to a capacitor only through its own unit and the ratios of C1, C2 and C3
hold. Below the array runs the main channel: the DAC and input enables at
the bottom, a VSS track, the phase lines and the summing-node switches in
the middle, then the summing-side tracks, VSS and the driven-plate tracks.
No DAC or input enable passes a summing-node switch or a summing-side
track, and twin tracks change places at the centre line. Under the channel
are the transmission gates and at the bottom the two amplifier halves. A
small plate from VOUTN over each P-half gate (and from VOUTP over the N-half
gate) cancels the 1.1 fF that the offset switch couples from the gate's own
output, which would otherwise act as feedback capacitance.

The core is 183.1 by 185.6 µm (0.034 mm²). The row of 14 transmission
gates a half sets its width, and the amplifier band, the gate row, the
channel and the 12 unit rows of the array set its height.
`doc/runs/coupling.txt` lists every coupling onto the summing nodes, the C1
top plates and the amplifier gates against its twin's: every pair agrees
within 0.044 fF, and no DAC enable couples onto a summing node or a top
plate. `tools/coupling.tcl` makes that table from the extracted netlist.

![hosic_integrator](doc/plots/hosic_integrator_layout.png)

`signoff run signoff/hosic_integrator.toml` signs off the drawn core alone
(DRC in KLayout and Magic, LVS, extraction, the reset-loop margin of the
extracted core, and the planted layout fault). `make extracted` takes
Magic's flat netlist of the core and merges the parallel fingers of each
device with `tools/merge_fingers.tcl`, and every configuration simulates
that netlist through its `extracted` key. A merged device keeps one
finger's width and length, because the kit's corner shifts and model bins
follow the finger width, and takes the finger count as `m` and as `mult`,
which the kit's models use to scale the mismatch draw to the spread of the
fingers' mean. Every capacitor is kept. `doc/runs/ci_time.txt` compares
the two netlists, and the run record is
`doc/runs/hosic_integrator_layout.txt`.

### Decision block

`layout/hosic_decision.tcl` draws hosic_decision: the threshold ladder on
the centre line and the HI and LO comparators beside it, LO the mirror
image of HI. The ladder is one row of ten 0.35 by 50 µm res_high_po units
in one guard ring with a dummy at each end, and each unit sits at the
mirror place of its twin, so a gradient along the row leaves the
difference of the two taps unchanged. Each comparator is drawn as two
mirror halves about its degeneration resistors, so both devices of every
input pair see the same surroundings. One channel of m3 tracks joins
everything, with VSS tracks between the taps and the integrator outputs.
The block is 135.7 by 78.9 µm. signoff extracts it from the layout (70
devices and 690 fF of wiring) in every configuration that lists it, so the
threshold, mismatch and decision-time rows judge the drawn block, and the
model takes its thresholds from it. `signoff run
signoff/hosic_decision.toml` signs off the block alone: DRC, LVS,
extraction, its HI trip point (`benches/decision_trip.sp`, the
threshold_hi row's limit) and a planted layout fault. The run record is
`doc/runs/hosic_decision_layout.txt`.

![hosic_decision](doc/plots/hosic_decision_layout.png)

## Model and sequencer

`model/hosic_adc_model.sv` is a real-number model of hosic_adc with the same
ports and phases. Each half's output moves when PHI2E releases the summing
node, by the charge of its sample less the DAC level times the measured
transfer gain (λ in incremental mode, the cyclic gain less one in cyclic
mode), with the leak of the amplifier's finite gain at its output level,
and stops at the measured output limits. C_M is reset in every phase 1, so
it carries no charge from one cycle to the next and only loads the
summing node. The comparators trip at the measured thresholds plus any
offset you give them, and the DAC applies the measured levels of digits +1
and -1. The noise that C_H freezes in reset is drawn once a conversion, the
sampling and transfer noise every cycle, all from a fixed seed. The model
bench (`benches/model.tcl`) takes every parameter from short block runs of
the same netlists at the same corner: λ, the cyclic gain, the DAC levels
and the offset from a reset and three charge transfers
(`benches/model_transfer.sp`, which also serves the transfer bench), the
gain at nine output levels and the output limits, where the gain has
fallen 20 dB below its value at VCM, from `benches/model_gain.sp`, the
capacitors that set the feedback factors from the netlist (extracted for
the core), and the thresholds and noise from the comparator and noise
decks. The settling error is not read apart, because the transfer run at
the converter's own timing already carries it. The bench then runs the
model in Verilator with `hosic_seq` and prints ENOB from a 4096-conversion
sine, INL and DNL from a slow ramp, and the codes that move when either
comparator is 100 mV off. A circuit that applies wrong levels still gives
figures, so a broken DAC or latch reads as a low ENOB, and the bench stops
only when a run cannot be made or read. The model holds no common-mode
state, since the comparators see the differential output alone, and the
output common mode is judged on transistors by `cm_drift`.

`rtl/hosic_seq.sv` runs the converter from a 40 MHz clock and a start, and
rebuilds the code; `doc/datasheet.rst` gives its ports and timing.
`benches/sequencer.tcl` runs its self-checking bench around the model and
its reset test in Icarus, `benches/cosim.sp` lets it drive one transistor
conversion at tt through ngspice's d_cosim, and `flow/run.tcl` takes it
through the kit's stock OpenROAD flow on sky130hd at 40 MHz, timed at the
slow and fast corners with a 5 % derate.

## Set-up and use

HOSIC needs the tools of this kind of machine: ngspice 45 with its d_cosim
shim for Icarus, xschem, Magic, Icarus Verilog 13, Verilator 5, Yosys,
OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Tcl with tcllib,
GNU make, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's
sign-off command. `make layout-plot` also needs KLayout, and `make plots`
and `make model-plots` gnuplot (Debian's gnuplot-nox), which CI does not
install because it draws no plot. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | netlists the leaf cells and runs one +0.7 V transistor conversion at tt, then prints its code and its error from the ideal code |
| `make test` | runs the tcltest suites of the project's scripts and the model's own tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs the Debian packages that the scripts use and runs
`make test`. Other targets: `make cosim` (the +0.35 V conversion driven by
`hosic_seq`), `make sequencer` (its Icarus benches), `make flow` (its
OpenROAD flow, in `build/flow`), `make model-plots` (the model at tt and
ff_hot, drawn into `doc/plots/model_linearity.png` and
`doc/plots/model_spectrum.png`), `make pilot` (the ten-cycle pilot),
`make switch-ron` (the switch on-resistance sweep), `make crossed` (the
shortest bench of every block at the crossed corners), `make input-cm` (a
conversion with the input common mode 10 mV above VCM), `make unit` (the
tcltest suites alone), `make layout` (draws the integrator core and the decision
block with Magic into `build/gds/`), `make extracted` (the core's extracted
netlist with merged fingers), `make layout-plot` (redraws both layout
pictures in `doc/plots/` with KLayout) and `make plots`
(one +0.7 V conversion at tt on the extracted core, drawn by gnuplot into
`doc/plots/conversion.png`). The design-time runs
come from `runs/hosic_design.toml`, which CI does not run. Its rows restate
the specification's limits and the project's own rows without mismatch, so
that every figure is judged.

## Ports of hosic_adc

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog and kit gates |
| VINP, VINN | in | 0.9 V ± 0.4 V | input, ±0.8 V differential |
| VREFP, VREFN, VCM | in | 1.3, 0.5, 0.9 V | references, Vref = VREFP − VREFN |
| VSUM | in | 0.5 V | rest level of the summing nodes |
| IBIAS | in | 10 µA into a diode | bias current |
| PHIR | in | CMOS | reset: summing nodes, C1, C2, C3 and C_M to their rest levels |
| PHIRE | in | CMOS | gate short of the offset storage, falls one slot (25 ns) before PHIR |
| PHI1, PHI1E | in | CMOS | sampling, and the C1 top-plate tie that opens one slot earlier |
| PHI2 | in | CMOS | DAC levels onto the C1 bottom plates |
| PHI2E | in | CMOS | charge transfer: summing-node and C_M switches, open one slot (25 ns) before PHI2 falls |
| PHIC | in | CMOS | comparator strobe |
| MODE | in | CMOS | high from the start of cycle 0 to the end of cycle 129 (incremental), low in cycles 130 to 134 (cyclic) |
| CMPHI, CMPLO | out | CMOS | latched decisions, Vd > +Vref/4 and Vd > −Vref/4 |

Reset clears the CMPHI latch and sets the CMPLO latch, so the digit that
cycle 2 applies is 0. Every reset also clears C3, whatever the level of MODE.

## Files

| Folder | Holds |
|---|---|
| `xschem/` | leaf schematics and symbols: hosic_amp, hosic_bias, hosic_switch, hosic_ladder, hosic_comparator |
| `spice/` | hosic_integrator, hosic_decision, hosic_logic and hosic_adc |
| `model/` | the real-number model and the testbench that converts with it |
| `rtl/` | the sequencer hosic_seq |
| `flow/` | the OpenROAD flow script of hosic_seq, with its configuration and constraints |
| `benches/` | ngspice testbenches, the command benches (linearity, model, sequencer) and the sequencer's testbenches |
| `tools/` | code reconstruction, loop-gain, model-parameter, transfer-figure, ENOB/INL, finger-merge and coupling-table scripts (Tcl), and the gnuplot scripts |
| `layout/` | the Magic scripts that draw hosic_integrator and hosic_decision, and the KLayout script of their pictures |
| `signoff/` | the sign-off configurations, the copied limits and the pending list |
| `runs/` | the configuration of the design-time runs, with the crossed corners |
| `tests/` | tcltest suites, `cases/` (inputs written here) and `faults/` |
| `doc/` | datasheet, design review table, design notes, attempt and run records, plots |
