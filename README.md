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
the input common mode is rejected.

The amplifier is built for low noise, because the noise that C_H freezes
when the gate short opens enters every code of a conversion undivided. A
48/1 µm lvt input device in weak inversion carries most of the noise, the
reference, mirror and sink devices are long and weak, VBN is filtered in
hosic_bias, Cc is 2.1 pF and C_H 0.8 pF. A 0.9 pF output capacitor and a
75 µA sink keep the first transfer after reset from running away, so every
transfer settles inside phase 2.

```
                  φ1: VIN or own output          tie on φ1e
 VINP ─┐                                 ┌──────── to the N half's C1 top plate
       ├─[TG]─ C1 ─┬─────────[N]─────────┘
 Vdac ─┘  φ2       └─[N]φ2── sum ── C_H ── gate ─[hosic_amp, inverting]─┬─ VOUTP ─┬─> comparator HI
                             ├──── C2 ───────────────────────────────────┤         └─> comparator LO
                             ├──── C3, incremental mode only ────────────┤    THP, THN from the
                             └──── C_M/2 from VOUTP, C_M/2 from VOUTN        res_high_po ladder
 (mirrored half for VINN, VOUTN)
 IBIAS ─> hosic_bias            CMPHI, CMPLO <─ SR latches ─> DAC decode (kit gates) ─> Vdac switches
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit
2c4c747, on 2026-12-20 (`signoff run signoff/hosic.toml`, then
`signoff run signoff/hosic_integrator.toml` in the same run). The integrator
core is simulated from its extracted layout (capacitance only), and the
bias, ladder, comparators and logic from their schematics, so the Source
column reads extracted core for every converter figure. No figure comes
from the model, which is not built yet. Corners are listed as tt, ss_cold,
ss_hot, ff_hot.

| Row of the specification | Limit | Result | Bench | Source |
|---|---|---|---|---|
| Midscale fit: code at 0 V against the line through -0.7 and +0.7 V, tt | ±2 LSB | 0 LSB (codes 132, 1024, 1916) | linearity | extracted core |
| +0.7 V conversion against its ideal code 1920 | ±4 LSB | -4, -3, -2, -4 LSB (codes 1916, 1917, 1918, 1916) | convert | extracted core |
| Supply power over a conversion, tt | 0.6 mW | 0.456 mW | linearity | extracted core |
| Amplifier DC gain over 0.5 to 1.3 V | 72 dB min | 91.4, 94.9, 86.7, 89.4 dB | amp_gain | extracted core |
| Phase margin, differential loop | 55° min | 86.3, 87.6, 85.7, 83.3° | stability | extracted core |
| Phase margin, common-mode loop | 55° min | 85.8, 88.6, 85.7, 82.1° | stability | extracted core |
| Phase margin, reset loop | 55° min | 67.2, 74.0, 66.6, 59.1° | stability | extracted core |
| Offset after storage, 3σ of 30 mismatch samples, tt | ±1.5 mV | 3σ 0.67 mV about a mean of -0.14 mV (samples -0.65 to +0.35 mV) | offset | extracted core |
| Output common-mode error after a full-scale conversion | ±60 mV | +0.6, +10.0, +9.8, -2.9 mV | cm_drift | extracted core |
| Settling error at the end of phase 2 (own row) | 0.195 mV | 0.039, 0.040, 0.136, 0.036 mV | settling | extracted core |
| -0.7 V conversion right after a +0.8 V one (own row) | ±4 LSB | +4, +3, +2, +4 LSB (codes 132, 131, 130, 132) | cm_drift | extracted core |
| HI comparator threshold (own row) | 100 to 300 mV | 190.8, 191.7, 191.3, 191.7 mV | comparator | schematic |
| LO comparator threshold (own row) | -300 to -100 mV | -190.8, -191.7, -191.3, -191.7 mV | comparator | schematic |
| Thresholds over 30 mismatch samples, tt (own rows) | as above | HI 178.3 to 205.9 mV, LO -203.1 to -171.0 mV | comparator | schematic |
| Decision at 1 mV overdrive, ss_cold (own row) | 25 ns | 1.83 ns | comparator | schematic |
| Input noise, stretch (.noise estimate) | 0.4 LSB | 0.251, 0.209, 0.262, 0.292 LSB | noise | extracted core |
| Reset-loop margin of the core alone, tt, ss_cold, ff_hot | 55° min | 67.2, 74.0, 59.1° | core_loops (hosic_integrator.toml) | extracted core |
| ENOB, comparator offset tolerance, model agreement, INL | | not measured | model | not built yet |
| Sequencer bench, reset, flow | | not measured | sequencer, flow | not built yet |

The noise figure is an estimate from .noise of three static phases, since
ngspice has no periodic noise analysis. It meets the noise budget of
0.35 LSB that the ENOB row needs at every locked corner, and at every
crossed corner of `make crossed` (0.216 to 0.290 LSB,
`doc/runs/crossed_corners.txt`).

On the extracted core every +0.7 V code lies 1 to 5 LSB below the
schematic one, which still meets the row at the locked corners. At the
crossed corner of typical transistors with low res and cap it reads 1915
(-5 LSB), which `signoff/pending` lists. Runs with classes of extracted
capacitors deleted show that the error comes from many couplings between
signal nets together, most of it from the phase and enable lines
(doc/design_notes.rst, Layout). The rows not met yet, and the parts not
built yet, are listed in `signoff/pending`, which CI prints at the end of
every run.

The full-scale conversion in `cm_drift` reads 2044, 2045, 2046 and 2045.

![Integrator outputs over one +0.7 V conversion](doc/plots/conversion.png)

The integrator outputs of one +0.7 V conversion at tt on the extracted
core, from `make plots` (the trace bench of `runs/hosic_design.toml`, run
on 2026-12-20 on the circuit of commit 2c4c747). The first two cycles are
reset after the supply ramp, the 128 incremental cycles follow, and the
last five are cyclic.

That CI run took 41.5 minutes of wall time and 228 minutes of user CPU time
(13,671 s) on 8 cores, with one other simulation beside it for its first
25 minutes and five for its last three. Both configurations gave their
verdicts: SIGNOFF OPEN for `signoff/hosic.toml`, with every failed item on
the pending list, and SIGNOFF PASS for `signoff/hosic_integrator.toml`.
The 15 whole conversions on the extracted core (convert, linearity and the
two-conversion decks of `cm_drift`) take almost all of the CPU time, and
the `cm_drift` decks are the longest path. On a 2-core machine the CPU time
alone would need about 114 minutes, so CI would reach the 120 minutes
there; the design-time runs of `runs/hosic_design.toml` stay out of CI.

## Integrator layout

`make layout` runs `layout/hosic_integrator.tcl` in Magic, which draws
hosic_integrator with the kit's device generators and writes
`build/gds/hosic_integrator.gds`. Nothing drawn is committed. The
capacitor array is on top: C1, C2 and C3 of 75 fF units, C_H of 100 fF
units and C_M of 25 fF units, for both halves, in one common-centroid core
with a ring of dummies, mirrored about the centre line. Each amplifier's
Miller capacitor and output load stand beside the array as columns of
12.1 µm units. Below them one channel of m3 tracks joins everything. Under
the channel are the 28 transmission gates in two banks with the
summing-node switches between them, and at the bottom the two amplifier
halves, mirrored. The N half's nets run below a VSS track of the channel and
the P half's above it, and the phase lines take the bottom of the channel,
away from the summing nodes. The gate wiring of each half is shielded from
the plates that follow its output, and C_H has its top plate on the gate.
The amplifier is drawn from the device table at the top of the script, so
you change its sizes there.

![hosic_integrator](doc/plots/hosic_integrator_layout.png)

`signoff run signoff/hosic_integrator.toml` signs off the drawn core alone
(DRC in KLayout and Magic, LVS, extraction, the reset-loop margin of the
extracted core, and the planted layout fault). `signoff/hosic.toml` lists
the core with its layout, so every row of the converter simulates the
extracted core (capacitance only) together with the schematics of the other
blocks. The run record is `doc/runs/hosic_integrator_layout.txt`.

## Set-up and use

HOSIC needs the tools of this kind of machine: ngspice 45, xschem, Magic,
Tcl with tcllib, GNU make, the sky130A kit under `PDK_ROOT`, and `signoff`, the
project's sign-off command. `make layout-plot` also needs KLayout, and
`make plots` gnuplot (Debian's gnuplot-nox), which CI does not install
because it draws no plot. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | netlists the leaf cells and runs one +0.7 V transistor conversion at tt, then prints its code and its error from the ideal code |
| `make test` | runs the tcltest suites of the project's scripts, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs the Debian packages that the scripts use and runs
`make test`. Other targets: `make pilot` (the ten-cycle pilot),
`make switch-ron` (the switch on-resistance sweep), `make crossed` (the
shortest bench of every block at the crossed corners), `make input-cm` (a
conversion with the input common mode 10 mV above VCM), `make unit` (the
tcltest suites alone), `make layout` (draws the integrator core with Magic
into `build/gds/hosic_integrator.gds`), `make layout-plot` (redraws
`doc/plots/hosic_integrator_layout.png` with KLayout) and `make plots`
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
| PHI2 | in | CMOS | charge transfer and DAC |
| PHIC | in | CMOS | comparator strobe |
| MODE | in | CMOS | high from the start of cycle 0 to the end of cycle 129 (incremental), low in cycles 130 to 134 (cyclic) |
| CMPHI, CMPLO | out | CMOS | latched decisions, Vd > +Vref/4 and Vd > −Vref/4 |

Reset clears the CMPHI latch and sets the CMPLO latch, so the digit that
cycle 2 applies is 0. Every reset also clears C3, whatever the level of MODE.

## Files

| Folder | Holds |
|---|---|
| `xschem/` | leaf schematics and symbols: hosic_amp, hosic_bias, hosic_switch, hosic_ladder, hosic_comparator |
| `spice/` | hosic_integrator, hosic_logic and hosic_adc |
| `benches/` | ngspice testbenches and the linearity command |
| `tools/` | code reconstruction and loop-gain scripts (Tcl) |
| `layout/` | the Magic script that draws hosic_integrator, and the KLayout script of its picture |
| `signoff/` | the sign-off configurations, the copied limits and the pending list |
| `runs/` | the configuration of the design-time runs, with the crossed corners |
| `tests/` | tcltest suites, `cases/` (inputs written here) and `faults/` |
| `doc/` | design review table, design notes, run records, plots |
