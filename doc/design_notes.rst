Design notes
============

Each failure met while the first converter was built, with its cause and the
fix taken. Figures are from schematic runs.

Amplifier and bias
------------------

lvt second stage starves the mirror at ff_hot
   With an lvt PMOS common-source stage, its Vsg at ff_hot was only 0.31 to
   0.41 V, which left no headroom for the cascoded PMOS mirror, and the gain
   fell to about 60 dB. The second stage is now a standard-Vt pfet_01v8,
   whose 0.87 to 1.15 V of Vsg is the mirror's headroom.

Standard PMOS mirror too low at ss_cold
   With pfet_01v8 in the mirror (|Vth| 1.0 to 1.12 V) the mirror gate and
   the first-stage node sat near 0.43 V at ss_cold, and the NMOS cascodes
   were 0.13 V from triode. The mirror and its cascodes are lvt, and the
   reference-side NMOS cascode is standard-Vt to lower its source.

PMOS cascode bias did not track
   A plain PMOS diode for VBPC put the mirror devices into triode at some
   corners. VBPC now comes from a replica of the mirror device with an IR drop
   in series, so the mirror's Vsd follows the replica at every corner.

NMOS cascode bias too low
   At 0.75 V on VBNC the input and reference devices ran in triode. A long,
   weak lvt diode now sets VBNC 0.35 to 0.53 V above the cascode's Vgs.

Reset loop margin of 43 degrees
   An input device of 1/0.5 um gave 110 uS and a reset-loop margin of 43
   degrees at tt. It is now 0.8/1 um with a 13.9 kOhm nulling resistor, which
   gives 72 degrees. The gate therefore rests near 0.9 V in reset.

Mirror pole from an oversized cascode
   A 32/1 um PMOS cascode put a pole near 125 MHz and cut the ff_hot reset
   margin to 47 degrees. It is 24/0.75 um now.

Reset noise of 1.0 to 1.5 LSB
   The noise estimate gives 1.05 to 1.54 LSB against the 0.4 LSB stretch
   row, almost all of it the sample that C_H freezes when the gate short
   opens. The input device is not the main term. The reference NMOS (30
   percent of the noise power at tt) and the bias diode, whose noise reaches
   the gate through VBN (27 percent), have large gm beside an input of
   65 uS, and all of it is integrated against a 0.3 pF Cc. In unity feedback
   the frozen noise falls roughly as kT/Cc, so the cure needs a larger Cc
   and the current to slew it.

Low-noise amplifier that did not settle
   A trial amplifier with a 32/0.5 um input in weak inversion, long 1/2 um
   reference and sink units, Cc of 2.2 pF with a 4.4 kOhm nulling resistor,
   0.9 pF on the output and an RC filter on VBN brought the estimate to 0.32
   to 0.40 LSB and met gain, margin and offset at every corner. In the whole
   converter it failed. The +0.7 V conversion read 1931 at tt, 11 LSB high.
   In the first charge transfer the N output was kicked up through the
   feedback capacitors, then slewed down at about 30 uA into 3 pF, rang down
   to 0.2 V and had not settled when phase 2 ended, so the summing node was
   still 70 mV off VSUM and its charge stayed behind on C1. The first
   amplifier was kept. A low-noise version needs its current scaled with Cc.

IBIAS and VBN on one net
   A stacked lvt diode that gave IBIAS its own net raised IBIAS to 1.53 V at
   ss_cold by body effect. A 6 kOhm res_high_po now separates the two nets.

Comparator
----------

Ladder taps collapsed at the strobe
   With nothing but the ladder's 20 kOhm on each tap, the channel charge of
   the threshold devices pulled a tap down by 0.5 V, and HI decided on the
   sign of VOUTP minus VOUTN alone. Each comparator now holds 0.5 pF on
   THP and THN, and CLK-side dummies take back the channel charge.

Threshold 22 percent high from input kickback
   The integrator outputs dipped more than the decoupled taps, so the input
   pair lost gain and HI tripped at 244 mV at tt. lvt dummies, gate on the
   input and source and drain on CLK, at two thirds of the input area, cancel
   most of that charge. Full input area over-cancelled.

Threshold followed the common mode
   With one shared tail, the pair at the higher common mode took the tail
   current, and a 100 mV common-mode shift moved the trip by more than
   100 mV. Each input device now has a 10 kOhm res_high_po under it, with one
   strong tail switch. A 100 mV shift still moves the thresholds by +42 and
   -22 mV at ss_cold, inside the 100 mV redundancy with the 25 mV 3-sigma
   offset.

Trip point found on the first strobe
   Bisecting the trip point on the first strobe after the operating point
   gave a threshold about 2 mV off the clocked value, because the source
   nodes settle in the operating point to levels that 375 ns of reset never
   reaches. The trip point is found on the second strobe after a known
   decision.

Switches and ladder
-------------------

Switch on-resistance near its limit
   With equal 2 um devices the worst on-resistance was 9.7 kOhm at 0.9 V and
   ss_cold, within 3 percent of the budget, because the lvt PMOS is the
   weaker side at mid-supply. The PMOS is 3 um now (7.25 kOhm).

Ladder decoupling far too large
   Sizing the tap capacitors for a 1 mV kick gave 23.6 pF a tap, which no
   kick needs, since the thresholds have 100 mV of redundancy. Each tap has
   1 pF, so a 20 fC kick moves it about 20 mV and settles in 19 ns.

res_high_po pin order
   xschem writes res_high_po as M, P, B, so the head resistance of the model
   lands on the lower pin. Every ladder unit is placed the same way, so the
   ratio holds.

Testbenches
-----------

Loop phase of -180 degrees below 1 kHz
   The first stability testbench held each gate at its output through 1 GH
   taken from the amplifier side of the loop break. That path closed a second
   loop around the amplifier, which the injection did not break, and at
   100 Hz it turned the measured loop positive. The DC path now starts on the
   load side of the break, through 1 TH, and the loop phase at 100 Hz is
   within 1 degree of zero.

Vectors lost between analyses
   A value kept with let in the plot of one analysis is not seen in the next
   one, so the stability and noise testbenches read the corner's supply into
   control variables before they change phase.

Noise runs need an AC source
   .noise stops when its input source has no AC value. The noise testbench
   names a source of its own, since only output noise is read.

Comparator testbench ten times too slow
   The first comparator testbench took about 50 s a transient. Each slice
   held a whole hosic_logic, whose phase buffers and DAC decode outnumber
   the comparator devices, and a 0.2 ns step bound every point. Each slice
   now holds only the strobe buffer and the four latch gates that load the
   comparators, and the step may grow to 5 ns between edges. All 14
   transients of a run take about 20 s.

Trip point moved by the tolerance
   With the default reltol the bisected trip point lay 1 mV from the one
   found with a 0.05 ns step, enough to flip a decision at 1 mV overdrive.
   The comparator testbench sets reltol to 1e-4, which agrees with the fine
   step within 0.1 mV.

Both comparator outputs dip near the trip point
   A few millivolts from the trip point both latch nodes fall before the
   latch regenerates, and the losing output dipped to 0.08 V before it
   recovered. Timing the first output to cross mid-supply would time that
   glitch, so a decision ends when the winning output has crossed
   mid-supply for the last time and the losing one is back above it. The
   NAND latches still end in the right state, because the losing input
   releases while the winning one is held low.
