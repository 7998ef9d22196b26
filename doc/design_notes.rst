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
   gives 72 degrees. The gate therefore rested near 0.9 V in reset, until
   the quiet amplifier below replaced that input device.

Mirror pole from an oversized cascode
   A 32/1 um PMOS cascode put a pole near 125 MHz and cut the ff_hot reset
   margin to 47 degrees. It was 24/0.75 um in the first amplifier.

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

Weak input that slewed too slowly
   A 96/0.5 um input in weak inversion at 12.5 uA, with 2.1 pF of Cc, brought
   the estimate to 0.30 LSB at tt, but the first transfer after reset left
   19 mV on the summing node at tt. The kick at the start of phase 2 drove the
   input far past its linear range, stage1 rose to the supply, and the output
   then came back at I1/Cc, about 6 V/us. The first stage now runs 20 uA, and
   the input is 48/1 um.

First transfer that ran away at ss_cold
   With 25 uA in the first stage, 2.4 pF of Cc, a 50 uA sink and nothing else
   on the output, the first transfer settled at tt and left 25 mV at ss_cold.
   The N summing node rose 0.33 V, the input current grew, and stage1 passed
   the cut-off of M9. With M9 off, the surge reached OUT through Cc and the
   nulling resistor, lifted it by 0.47 V and, through C2 and C3, lifted the
   gate again. OUT then fell to 0.14 V and slewed back at I1/Cc. A 0.9 pF MIM
   capacitor from OUT to VSS takes the surge, and the sink runs 75 uA. With a
   65 uA sink the transfer ran away again and left 18 mV at ss_cold.

Nulling resistor that spread the noise
   A nulling resistor well above 1/gm of M9 leaves the loop gain flat at
   about gm1 times the excess resistance above its zero. In reset this
   spreads the amplifier's noise to about 100 MHz and puts the resistor's
   own noise on OUT. With 4.7 kOhm the estimate was 0.53 LSB at tt, with
   2.9 kOhm 0.40 LSB. R1 was 2.2 kOhm, near 1/gm of M9, and is now 2.0 kOhm
   (Settling at the crossed corner ff_hot_rc_high). (With the final
   amplifier 3.2 kOhm gave 0.283 and 0.322 LSB at tt and ff_hot on the
   schematic, against 0.280 and 0.322, but cost settling; see "Gate short
   as a T".)

Switch noise on the gate
   Once the amplifier was quiet, a large part of the gate noise came from the
   gate short and the summing-node switches above 300 MHz, where C_H ties the
   gate to the summing node and only small parasitic capacitance limits the
   bandwidth. In the final amplifier that band holds 94 uV of the 151 uV on
   the gate at tt. The gate capacitance of the input device lowers it, which
   is one reason M1 is 48/1 um. C_H is 0.8 pF now, so that the feedback
   factor stays near 0.45 with that gate capacitance. Note that this part
   moves the gate and the summing node together and is not frozen on C_H.
   Read across C_H, the same noise run gives 115 uV (0.21 LSB in place of
   0.28 LSB), so the estimate, which reads the gate alone, is pessimistic by
   that part.

PMOS cascode at the edge of triode at ff_hot
   With 11.2/0.5 um cascodes, M5 had 12 mV above its Vdsat at ff_hot, because
   the Vdsat of M7 (0.37 V) and that of the cascode (0.22 V) must both fit in
   the 0.68 V Vsg of M7. The cascodes are 24/0.5 um, M7 and M8 7/1 um, and the
   VBPC resistor 51 kOhm. The least margin is now 57 mV, on M5 at ff_hot.

Reference NMOS at the edge at ss_cold
   With 1/4 um bias units, M2 had 36 mV above its Vdsat at ss_cold, where
   stage1 sits at 0.45 V. The units are 1.5/4 um, which leave 87 mV.

Loop phase of -11 to -21 degrees at 100 Hz
   The quiet amplifier has 87 to 95 dB of gain, so every loop has its
   dominant pole between about 200 and 800 Hz, and the stability testbench,
   which starts at 100 Hz, reads -11 to -21 degrees there. At ss_cold the
   reset loop reads -21 degrees at 100 Hz, -75 at 1 kHz and -89 at 10 kHz,
   which is a single negative pole and not a positive loop.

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
   1 pF, so a 20 fC kick moves it about 20 mV. With the 9.95 kOhm units of
   the first ladder it settled in 19 ns. The lengthened units below make
   the tap resistance five times higher, which a 400 ns cycle still covers.

Ladder current lowered the DAC levels
   The threshold ladder drew 10 uA from the reference pins, and the DAC
   takes its levels from the same pins, so the 50 Ohm in each reference lead
   of the testbenches put the pins 1.0 mV closer together than Vref. The
   transfer deck read both DAC levels 0.124 % of Vref low on the schematic
   at tt, about 1.1 LSB of gain error at +0.7 V, and 0.003 % high with ideal
   references. The ladder units are now 0.35 by 50 um (50.8 kOhm, 2 uA in
   all), and the levels read -0.023 %. Units of 100 um would leave
   -0.011 %, but the 2 pF on each tap then settles from the supply ramp so
   slowly that the tap midpoint is still 47 mV low at the first strobe at
   ss_cold (doc/runs/dac_level.txt).

DAC switches released before the summing node
   At the end of phase 2, P2_EN and the DAC enables fell from one edge of
   PHI2 through two gates each. On the extracted core P2_EN was the slower
   line, so the DAC switches opened while C1 still reached the summing
   node, and their channel charge, which depends on the level they pass,
   was integrated with the DAC level. The transfer deck read the DAC levels
   0.322 % high and 0.309 % low of Vref, and +0.7 V converted 4 LSB low at
   tt and ff_hot. The summing-node and C_M switches now follow PHI2E, which
   falls one slot before PHI2. Ending phase 2 of the summing node one slot
   earlier instead left 0.48 mV of settling error at ss_hot against the
   0.195 mV allowed, so phase 2 moved one slot earlier into the slot that
   sampling gave up (PHI1 now lasts 175 ns). The transfer bench now reads
   the levels within 0.05 % of Vref, and +0.7 V converts to 1920 at tt and
   ff_hot before the ladder change and 1919 at tt after it.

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

Latches metastable in the static testbenches
   The noise estimate of the extracted core read 0.374 LSB at ss_cold,
   with 0.31 LSB from the transfer phase against 0.06 LSB on the schematic.
   Its output spectrum fell as 1/f below 100 kHz, and the largest
   contributions were the flicker noise of the NMOS in the CMPHI and CMPLO
   latch gates (590 and 513 uV at the output) and of the DAC enable gates.
   The fixture tied all four comparator outputs high, so in an operating
   point the latches had no state of their own: at ss_cold the solver left
   both at 0.676 V, with both DAC enables of a side half on. The fixture
   now holds HIP and LON low, the levels that keep the reset digit, and the
   same run reads 0.209 LSB at ss_cold, 0.052 LSB of it from the cycles.
   The amplifier, gain, margin, offset and settling benches share that
   fixture and were rerun in the next CI run.

Gain beyond the resolution of the gain testbench
   With 87 to 95 dB of gain the gate moves by about 1 uV across a 100 mV
   step of the output, and at ss_hot one step read no change at all, so the
   gain testbench divided by zero. Each gate step is now floored at 1 uV,
   about the resolution of its reltol of 1e-6 at the gate level, so that a
   step it can't resolve reads 100 dB.

Layout
------

Notches along the switch bars
   The m2 bars that join the transmission-gate strips were 0.26 um tall and
   the via2 pads on them 0.38 um, which left 0.01 um notches that Magic
   reported as m2 spacing errors. The bars are now as tall as the pads.

Via pads below the minimum area
   A via stack from m2 to m4 leaves a lone m3 pad of 0.42 by 0.33 um, under
   the 0.24 um2 of met3.6. Every passing m3 pad is 0.42 by 0.6 um.

Stubs crossing in the centre gap of the array
   The units right of the axis are mirrored, so both columns beside the
   centre gap bring their bottom plates in at the same height, and two via
   stacks landed 0.5 um apart (m3 and m4 spacing). The centre gap now holds
   the tracks of the left column, then VSS, then those of the right column.

Via pads near other capacitors
   capm.11 keeps unrelated m3 1.34 um from a MIM cap, and the first gap
   tracks were 0.7 um from the units. Each gap now leaves 1.4 um between its
   tracks and the units on either side.

Miller capacitor in the switch row
   The height of the amplifier half was taken from its PMOS rings, so its
   12.1 um Cc reached up into the switch row. The height now includes the
   capacitor.

N-wells of the two amplifier halves
   Each half's n-well stopped 0.6 um short of the axis, 1.2 um from its
   mirror image, under the 1.27 um of nwell.2a. One n-well now runs across
   the axis.

Rail gaps between switch cells
   The kit's guard ring stops its m1 0.025 um short of the ring's centre
   line, so abutted switch cells left 0.05 um gaps in the VSS and VDD rails
   (met1.2). A continuous m1 rail is drawn along each row.

Wire-load capacitors in the LVS schematic
   LVS refused the integrator netlist while it held the ideal wire-load
   capacitors cwsp to cwon. They are removed, since extraction now gives
   those loads.

Undrawn blocks in the drawn-core row
   The first drawn-core row ran on the stability testbench, whose fixture
   holds hosic_bias, the ladder and the comparators, and kind analog judged
   it on the schematic because those blocks are not drawn. The row now runs
   on core_loops.sp, where bench currents into the kit devices of hosic_bias
   set the bias and 48 fF a side stands for the two comparator inputs.

Summing nodes of the two halves side by side
   The first track order ran tp, tn, sp, sn, gp and gn next to each other,
   in the main channel and in the array gaps, and extraction gave 8 to 14 fF
   between the halves on each pair. A differential signal sees twice that,
   so with the first amplifier the differential loop crossed over at 12.3 to
   13.9 MHz against the 12 MHz budget (20.8 MHz on the schematic at tt). The
   N nets now run below a VSS track and the P nets above it, with the
   summing-side nodes farthest from it, and that crossover rose to 14.3 to
   15.9 MHz.

Capacitor columns too close to each other
   The low-noise amplifier's Cc and load came as columns of 12.1 um units
   in its PMOS row, 0.8 um apart, which broke capm.11 between neighbouring
   columns. They also made the amplifier 40 um taller and left the space
   above its transistors empty, so the two columns of each half now stand
   beside the array and reach the amplifier through two more trunks.

Via pads at the foot of a capacitor column
   The via stacks that take a column's spines down to m2 sat 0.2 um below
   its lowest unit, which broke met3.2, the 0.4 um spacing of wide m3 and
   capm.11. The spines now end 2 um below the lowest unit.

Amplifier gate coupled to the outputs
   The first extracted core read 1904 for +0.7 V, against 1920 ideal and 1921
   on the schematic. The gate was the bottom plate of C_H, and its tracks ran
   beside the outer plates of C2 and C3 in the array gaps, beside VOUTP in
   the channel and beside the zero node in the corridor. gp coupled by 8.9 fF
   to x2p, 8.7 fF to x3p, 3.9 fF to VOUTP and 3.9 fF to the zero node, and gn
   had other neighbours (ombn, oman, VOUTN and the zero node), so the halves
   did not match. Because the amplifier holds its gate still, the summing
   node took -21.5/857 of every output step (4.4 mV as VOUTP rose 167 mV),
   much as with a gain of 40, and each cycle left that charge on C1.
   The gate is now the top plate of C_H, over the summing node's bottom
   plate. Each half's C_H stands on its own side of the array in two columns
   whose gate plates face one gap, between rows of dummies, and in that gap
   the gate track runs between two VSS tracks. Below the array the gate runs
   on m1 under an m2 cover of VSS, down through the channel and along a band
   above the amplifier between m1 guards, and drops onto M1 between M7 and
   M5, where only bias and internal amplifier nodes cross it. The offset
   switch joins it under the cover, and a VSS wall on m2 and m3 parts that
   switch from the next one. Each gate now couples by 1.27 fF to nets that
   follow an output and by 1.32 fF to RE_EN and RE_ENB, and the halves are
   mirror images. The wiring gives only 0.10 and 0.28 fF of that, and the
   rest lies between the offset switch's own terminals.

Offset switch's own capacitance on the gate
   With the gate shielded, the +0.7 V conversion reads 1916 (-4 LSB), within
   the row but not yet at the schematic's 1921. A run of the same deck that
   also saved the summing nodes and gates shows where it comes from. Each
   large output step (0.35 V differential) still moves the summing nodes
   apart by 0.64 mV at the end of phase 2, 0.58 mV of it across C_H, which
   is 1.4 fF a side against the 857 fF at the gate. Before the fix it was
   6.4 mV, and on the schematic 0.02 mV. Most of that 1.4 fF is the 1.17 fF
   between the strips and bars of the offset switch itself (xshp, xshn),
   which no routing removes. Near this code a fF from gate to output costs
   about 3 LSB, well above the 0.8 LSB that the first layout suggested, so
   the next step is an offset switch with less capacitance across it.

Gate short as a T
   To remove the offset switch's own capacitance from the gate, the gate
   short was tried as two switch cells in series, with a third that ties
   their middle node to a reference when PHIR falls, one slot after PHIRE
   has opened the pair. Drawn and extracted, the gate's coupling to VOUTP
   fell from 1.21 fF to 0.015 fF, but the +0.7 V conversion at tt only
   moved from 1916 to 1917, so most of the gap to the schematic's 1921 is
   not gate coupling. The extra series resistance in the reset loop took
   its margin at ff_hot from 59.1 to 52.8 deg on the extracted core (the
   row asks 55). A nulling resistor of 3.2 kOhm (2.2 um) bought it back
   (64.1 deg), but at the crossed corners with high res and cap its
   lower zero left a slow tail: settling read 0.215 mV at tt_rc_high and
   0.366 mV at ff_hot_rc_high against 0.195 mV. On the schematic, with
   the middle node at VSUM, R1 of 1.2, 1.6 and 2.2 um gave a reset margin
   of 52.1, 56.9 and 63.4 deg at ff_hot_lv and a settling error of 0.040,
   0.067 and 0.125 mV at
   ff_hot_rc_high, and the extracted core loses about 2.7 deg of the
   margin and settles about three times worse, so no length served both.
   With the middle node at VCM the gain testbench also read 67.6 dB at
   ff_hot_lv, because that bench sweeps VCM and the middle node carried
   the sweep to the gate through the off switch's leakage; at VSUM, within
   60 mV of the gate, it read 86.7 dB. The single offset switch and the
   2.2 kOhm resistor stay, and the code rows keep their figures of the
   single switch.

Code error of the extracted core
   The +0.7 V conversion at tt reads 1916 on the extracted core and 1921
   on the schematic. Runs of the same deck with classes of the extracted
   capacitors deleted from the core's netlist (made by hand from one run
   folder of signoff sim signoff/hosic.toml convert --corner tt, not a
   project script) read: all deleted +1 LSB, every coupling between two
   signal nets deleted 0, every capacitor to VSS or VDD deleted -5, those
   on the summing nodes and C1 top plates deleted -6, on the gates -3, on
   the outputs -3, on the plates of C2 and C3 -4. A second set of such
   runs split the couplings between signal nets: those with a phase or
   enable line deleted -1, those with a DAC enable alone -3, those between
   the other (analog) nets -5, those between the two halves -4, and those
   on the C1 bottom plates -5. About three codes come from the phase and
   enable lines, one of them from the DAC enables, and the analog
   couplings pull the other way by about one. Which lines and which
   nodes carry it was not traced further.

Channel order bent the transfer gains
   The first drawn core read λ = 0.4884 and a cyclic gain of 1.9647 at tt
   against 0.5000 and 1.9996 on the schematic, and its halves differed by
   0.3 % in gain. Its channel router stacked every N-half track below VSS
   and every P-half track above it, so a net and its twin had other
   neighbours (sp to bp 3.51 fF against sn to bn 4.18 fF), and the outer
   plates of C2 and C3 coupled onto the summing nodes, which adds to those
   capacitors and not to C1. A second cause was the offset switch: its
   1.13 fF from VOUTP onto gp acts as feedback capacitance, and moving only
   that coupling to VSS in the old netlist raised λ from 0.4884 to 0.4912.
   The core is now drawn as one half mirrored, each unit sends its
   summing-side and driven plates to different gaps, and a 3.5 by 3.55 um
   plate from the other output over each gate gives the same 1.12 fF of
   the opposite sign, so the differential feedback through the gate
   cancels. λ reads 0.4992 to 0.4996 and the cyclic gain 1.9912 to 1.9972
   at the four corners.

Settling margin of the redrawn core
   The old channel coupled about 12 fF a side from the outer plates of C2
   and C3 onto the summing nodes, which sped the loop while it bent λ.
   Without it the differential crossover at tt fell from 8.99 to 8.44 MHz,
   and settling at ss_hot reads 0.167 mV against 0.125 mV on the old core
   (row 0.195 mV). With those couplings moved to VSS in both netlists the
   redrawn core crosses over at 7.67 MHz and the old one at 7.27 MHz, so
   neither the gate plates nor the new switch straps cause the drop.

Settling at the crossed corner ff_hot_rc_high
   On the redrawn core the settling row read 0.204 mV at ff_hot_rc_high,
   where high resistors lengthen R1 and move the compensation zero down,
   so a slow doublet tail remains at the end of phase 2. A shorter R1 (1.0
   in place of 1.2 um) settled in 0.170 mV but left 54.1 deg of reset
   margin at ff_hot_lv, and a lighter output load (0.6 in place of 0.9 pF)
   raised that margin to 58.9 deg but settled worse (0.230 mV). Both
   together read 0.193 mV and 56.3 deg, and stay (doc/attempts, settling-1
   to -3). The lighter load still takes the first transfer after reset
   inside phase 2 at ss_cold (0.047 mV).

Cyclic gain at the slow corners
   The schematic core reads a cyclic gain of 1.9781 at ss_cold and 1.9814
   at ss_hot, below the 1.9896 that the cyclic_gain row allows, and the
   drawn core reads 1.9919 and 1.9912 there, so the layout meets the row
   with 0.0016 to 0.0023 to spare where the schematic would miss it. Why
   the schematic loses that much gain at the slow corners was not traced.

Decision block drawn in table order
   The first drawing of hosic_decision placed each comparator's devices in
   one row from the block's axis outwards, every net on a track of its own.
   It passed DRC and LVS, but STROBE coupled 2.15 fF onto one latch node and
   1.09 fF onto the other, and the HI trip point read 101 to 121 mV, at the
   edge of its row. Each comparator is now drawn as two mirror halves about
   its degeneration resistors, and the HI trip point reads 187.6 to 190.1 mV.

Model
-----

Decision read before the transfer
   The strobe rises on the clock edge that ends phase 2, so in the first
   model the comparators and the charge transfer woke on the same event.
   Icarus happened to move the charge first, Verilator decided first on the
   old output, and 1625 of the 2048 code centres came out wrong in
   Verilator. The comparators now read the output 1 ns after the strobe
   edge and latch 1 ns later, as the StrongARM does, and both simulators
   give the ideal code at every centre.

First transfer after reset
   Read from the first transfer after reset, the DAC looked 2.6 % stronger
   than the input (0.5015 against 0.4889 per volt at tt). In reset the C1
   bottom plates rest at VCM, so the first phase 2 also moves the charge of
   their couplings to the summing node, which later cycles take back in
   phase 1. The model's block run reads the second transfer, which gives
   the DAC 0.3 % above the input.

DAC cases at the edge of the swing
   Two transfers of a digit with no input carry the outputs to 0.5 V and
   1.3 V. The DAC levels read there put the model's -0.7 V code 2 LSB from
   the transistor code. Each DAC case now takes +0.7 V or -0.7 V in, which
   leaves about 50 mV a transfer, and the difference is 1 LSB
   (doc/attempts/model_agreement-1.txt and -2.txt).

Offset tolerance and code centres
   The model's codes lie about 3 LSB above the ideal ones at tt, so the
   ideal centre of a code is not the centre of the model's code, and a
   100 mV comparator offset moved hundreds of them. The bench now takes
   each code's centre from a slow ramp of the model itself, and tests only
   codes whose neighbours the ramp also reached, since the ramp's ends cut
   the outermost codes short. With the noise on, and the same draws in
   every run, a draw that moves a conversion off the centre lets the offset
   move a transition across it, so that count is printed apart as
   offset_code_changes_noisy (doc/attempts/comparator_offset_tolerance-1.txt
   to -3).

Gain from a DC sweep
   A DC sweep of the gate's level shift with the tolerances needed for
   microvolt gate steps fell back to gmin stepping at almost every point
   and had not finished after three minutes. The model's gain run now finds
   the operating point at each of nine output levels and reads the gain
   from an AC run at 0.1 Hz, in about 50 s. It reads 99.0 to 100.9 dB at tt
   (100 Hz already lies above the amplifier's first pole), higher than the
   91.4 dB least gain of the amp_gain bench, which reads gate steps during a
   slow charge ramp. Why the two differ was not traced. The leak that
   either figure gives moves a code by far less than an LSB.

Digit sources on the comparator outputs
   When the core fixture first held the latches at a chosen digit, its
   voltage sources drove the nets hip, hin, lop and lon, which are also the
   outputs of the idle comparators that load the integrator. The sources
   held the comparators' reset devices against the rails in every core
   testbench of one CI run. The sources now drive nets of their own, and
   the idle comparators keep their outputs.

A latch fault that stops the model bench
   With the LO latch taking its comparator outputs the other way round, the
   transfer block runs read the charge of the wrong digits, the model's
   sine clipped and the model bench stopped, which sign-off does not count
   as a catch. The bench now reads whatever levels the DAC applies, fits the
   sine to a clipped record as to any other, and counts every code that its
   ramp never reaches as a code that moves. One run of the model bench at
   tt on a copy with that fault planted printed an ENOB of 0.907 bit, an
   INL of 814 LSB, a DAC level of -199.88 % of Vref for digit -1 and 2046
   moved codes. The fault is aimed at the dac_level row of the short
   transfer bench, which reads the same -199.88 %. The comparator bench
   instantiates ``hosic_decision``, the ladder and comparators of
   ``hosic_adc``, so the thresholds that the model takes follow the
   product's wiring. A planted LO comparator wired to the ladder taps the
   other way round reads a LO threshold near 0 V in the comparator bench,
   because its search stops at 0 V, and is caught by threshold_lo.

Capacitor ratios in the model
   The model computed λ and the cyclic gain from the capacitor values of the
   netlist, so a copy with C3 left in during cyclic mode (cyclic gain 1.5)
   moved its codes by up to 4 LSB but no model row, since the transfer run
   that measured the broken gain was only printed. The model now takes
   both gains from that run, and the planted C3 fault reads an ENOB of 8.9
   bits at every corner. Read per half, the gains of the schematic's equal
   halves differ by 1.1 %, because each half's output also carries the
   common-mode response, so the model takes the differential gains. The
   settling deck is no longer one of the model's block runs, because the
   transfer run at the converter's own timing already carries the settling
   error, and reading it again counted it twice.
