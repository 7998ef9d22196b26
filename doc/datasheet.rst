HOSIC datasheet
===============

HOSIC is an 11-bit analog-to-digital converter for one channel of an X-ray
line-scan readout chip, on SKY130 at 1.62 to 1.98 V and -40 to 85 °C. It
converts a ±0.8 V differential input in 135 cycles of a 2.5 MHz clock
(54 µs) with an incremental sigma-delta stage followed by a cyclic stage
that reuses the same integrator. A new code is ready about 54 µs after
each start, and you can start a conversion at any time.

The converter has two parts that you place together:

* ``hosic_adc``, the analog macro: a pseudo-differential switched-capacitor
  integrator, two StrongARM comparators with a resistor ladder, two decision
  latches and the DAC switches.
* ``hosic_seq``, the sequencer in standard cells: it makes the phases from a
  40 MHz clock, reads the decisions once a cycle and builds the code.

Operation
---------

A conversion starts with two reset cycles, in which the amplifier offset is
stored on C_H and both decision latches are cleared. In each of the 128
incremental cycles that follow, C1 samples the input in phase 1 and moves
its charge, less that of the DAC level, onto C2 + C3 in phase 2, with a
gain of 0.5. The comparators then decide whether the differential output
lies above +Vref/4, below -Vref/4 or between, and that digit sets the DAC
level of the next cycle. In the five cyclic cycles C3 is switched out and
C1 samples the integrator's own output, so each cycle doubles the residue
less the DAC level and gives one more digit.

The sequencer rebuilds the code from the 135 recorded decisions:

.. code-block:: text

   x = 1024 + 8·(d1 + … + d128) + 8·c0 + 4·c1 + 2·c2 + c3 + c4/2
   code = clip(floor(x), 0, 2047)

where each digit is +1, 0 or -1. The ideal code of an input Vin is
floor((Vin + Vref)/LSB), with LSB = 2·Vref/2048 = 0.781 mV at Vref = 0.8 V.
Because each digit has an overlap of one level, an offset of up to 100 mV on
either comparator leaves a code unchanged when the input is at its centre.

Ports
-----

``hosic_adc``:

========================= ====== ============================ ==========================================
Port                      Dir    Level                        Use
========================= ====== ============================ ==========================================
VDD, VSS                  supply 1.62 to 1.98 V               analog and logic supply
VINP, VINN                in     0.9 V ± 0.4 V                differential input, tested through 500 Ω
VREFP, VREFN, VCM         in     1.3, 0.5, 0.9 V              references, Vref = VREFP - VREFN
VSUM                      in     0.5 V                        summing-node rest level
IBIAS                     in     10 µA into a diode           bias current
PHIR, PHIRE               in     CMOS                         reset, and offset storage on C_H
PHI1, PHI1E               in     CMOS                         sampling, and the early end of the C1 tie
PHI2                      in     CMOS                         charge transfer and DAC
PHI2E                     in     CMOS                         summing-node and C_M switches, open one slot before PHI2 falls
PHIC                      in     CMOS                         comparator strobe
MODE                      in     CMOS                         high for incremental, low for cyclic
CMPHI, CMPLO              out    CMOS                         latched decisions, Vd > +Vref/4 and Vd > -Vref/4
========================= ====== ============================ ==========================================

``hosic_seq``:

============ ====== ====================================================================
Port         Dir    Use
============ ====== ====================================================================
clk          in     40 MHz master clock
rst_n        in     asynchronous reset, active low; released two clock edges after it rises
start        in     starts a conversion; a start during a conversion restarts it
cmphi, cmplo in     decisions from ``hosic_adc``
phir … mode  out    the eight phases, each straight from a flip-flop
code[10:0]   out    code of the last complete conversion
done         out    one clock period high when code changes
============ ====== ====================================================================

The decision pair (cmphi, cmplo) reads (1, 1) for +1, (0, 1) for 0 and
(0, 0) for -1. The pair (1, 0) cannot come from ordered thresholds and is
taken as 0.

Timing
------

One cycle is 16 slots of the 40 MHz clock (25 ns each). While idle the
sequencer holds PHIR, PHIRE and MODE high and the other phases low, so the
converter rests in reset with its latches cleared. The first two cycles of
a conversion are reset, and PHIRE falls one slot before PHIR so that C_H is
isolated before the summing node leaves VSUM. MODE stays high from the
start of cycle 0 to the end of cycle 129.

.. code-block:: text

   slot        0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15
               |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
   PHI1        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾_____________________________
   PHI1E       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________________
   PHI2        ________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾_____
   PHI2E       ________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________
   PHIC        _____________________________________________‾‾‾
   decision read by hosic_seq at the end of slot 15 ------------^

   cycle       0       1       2      ...    129    130 ... 134
   PHIR        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________________________
   PHIRE       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|______________________________________   (falls at slot 15 of cycle 1)
   MODE        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________
   PHI1 … PHIC                 cycles 2 to 134 as above

PHI1 spans slots 0 to 6 and PHI1E slots 0 to 5, slot 7 keeps the phases
apart, PHI2 spans slots 8 to 14 and PHI2E slots 8 to 13. PHI2E opens the
summing-node and C_M switches one slot before PHI2 releases the C1 bottom
plates from their DAC level, so the charge of the DAC switches, which
depends on the level they pass, never reaches the summing node. PHI2 falls
on the edge that raises PHIC, and a new decision reaches the DAC decode
only after the summing node is already open. A decision latched in slot 15
of cycle k sets the DAC in phase 2 of cycle k + 1. The sequencer samples the latches at the clock edge that ends slot
15 of every cycle, 135 samples a conversion, and drops the last one. The
code and a one-period done pulse follow at the end of cycle 134.

When ``hosic_adc`` is driven from outside, feed each phase through about
1 kΩ with edges of 1 ns or faster, as the testbenches do, and hold the
input, references and bias steady through a conversion.

Using the converter
-------------------

#. Supply 1.62 to 1.98 V, the references VREFP = 1.3 V, VREFN = 0.5 V,
   VCM = 0.9 V and VSUM = 0.5 V, and 10 µA into IBIAS.
#. Connect the eight phases of ``hosic_seq`` to ``hosic_adc`` and the two
   decisions back, and clock ``hosic_seq`` at 40 MHz.
#. Release rst_n, wait two clock periods, and raise start for one clock
   period. Hold start high, or raise it again at done, to convert back to
   back.
#. Read code when done is high.

Inputs beyond ±Vref clip: +1.0 V reads 2047 and -1.0 V reads 0, and the
next conversion is correct because every conversion starts with reset.

Performance
-----------

Every figure below comes from one run of ``.ci/run`` on a clean clone of
commit 2c9e05e on 2026-12-21 (``signoff run`` on ``signoff/hosic.toml``,
``signoff/hosic_decision.toml`` and ``signoff/hosic_integrator.toml``, all
three SIGNOFF PASS). Source says where a figure was measured: on the
transistor converter with the integrator core and the decision block
extracted from their layouts (capacitance only) and the bias block and
logic from their schematics, on one extracted block (the core's own
testbenches load it with the extracted decision block), on the real-number model with
parameters from block runs of those netlists at the same corner, or on the
sequencer's RTL and its sky130hd layout. Figures at four corners are listed
as tt, ss_cold, ss_hot, ff_hot: tt is typical at 1.8 V and 27 °C, ss_cold
and ss_hot are slow at 1.62 V and -40 or 85 °C with high resistors and
capacitors, and ff_hot is fast at 1.98 V and 85 °C with low ones.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 10 14

   * - Parameter
     - Limit
     - Result
     - Bench
     - Source
   * - Resolution
     - 
     - 11 bits, codes 0 to 2047
     - 
     - 
   * - Conversion time
     - 
     - 135 cycles of 400 ns (54 µs)
     - 
     - 
   * - ENOB, sine 0.45 dB below full scale
     - 10.2 bit min
     - 10.51, 10.60, 10.48, 10.40 bit
     - model
     - model
   * - INL, noise off
     - 1 LSB (goal)
     - 0.12, 0.12, 0.12, 0.11 LSB
     - model
     - model
   * - DNL, noise off
     - 
     - 0.125 LSB at every corner, one step of the ramp's 1/8 LSB
     - model
     - model
   * - Codes that move with either comparator 100 mV off
     - 0
     - 0 at every corner
     - model
     - model
   * - +0.7 V code against the ideal 1920
     - ±4 LSB
     - 0 LSB at every corner (1920)
     - convert
     - extracted blocks
   * - Code at 0 V against the line through -0.7 V and +0.7 V, tt
     - ±2 LSB
     - 0 LSB (codes 128, 1024, 1920)
     - linearity
     - extracted blocks
   * - Model codes against transistor codes, tt
     - 1.5 LSB
     - 0 LSB (128, 1024, 1920)
     - linearity
     - model
   * - -0.7 V code right after a +0.8 V conversion
     - ±4 LSB
     - 0 LSB at every corner (128)
     - cm_drift
     - extracted blocks
   * - Input noise (estimate)
     - 0.4 LSB (goal)
     - 0.254, 0.211, 0.265, 0.296 LSB rms
     - noise
     - extracted core
   * - Supply power, tt
     - 0.6 mW
     - 0.458 mW
     - linearity
     - extracted blocks
   * - Amplifier DC gain over 0.5 to 1.3 V
     - 72 dB min
     - 91.4, 94.9, 86.7, 89.4 dB
     - amp_gain
     - extracted core
   * - Phase margin: differential, common-mode, reset loop
     - 55° min
     - 83.0°, 81.5°, 58.2° at worst (ff_hot)
     - stability
     - extracted core
   * - Integrator offset after storage, tt, 30 samples
     - ±1.5 mV 3σ
     - 0.57 mV 3σ about 0.04 mV
     - offset
     - extracted core
   * - Output common-mode error after a full-scale conversion
     - ±60 mV
     - -35.5, -16.5, -19.7, -35.2 mV
     - cm_drift
     - extracted blocks
   * - Settling error at the end of phase 2
     - 0.195 mV
     - 0.047, 0.047, 0.159, 0.048 mV
     - settling
     - extracted core
   * - DAC level error of digits +1 and -1
     - ±0.2 % of Vref
     - -0.029, -0.031, -0.036, -0.034 %
     - transfer
     - extracted core
   * - Incremental gain λ, within 0.5 % of the schematic's 0.5000
     - 0.4975 to 0.5025
     - 0.4993, 0.4992, 0.4993, 0.4996
     - transfer
     - extracted core
   * - Cyclic gain, within 0.5 % of the schematic's 1.9996
     - 1.9896 to 2.0096
     - 1.9964, 1.9920, 1.9913, 1.9973
     - transfer
     - extracted core
   * - Summing node open before any DAC enable moves, phase inputs ±1 ns, ss_cold, ss_hot, ff_hot
     - 10 ns min
     - 23.23, 23.12, 23.46 ns
     - race
     - extracted core
   * - Comparator trip points
     - ±100 to ±300 mV
     - HI 187.6 to 190.0 mV, LO -195.7 to -197.1 mV; HI 173.4 to 204.0 mV and LO -213.0 to -182.1 mV over 30 samples at tt
     - comparator
     - extracted decision block
   * - Comparator decision at 1 mV overdrive, ss_cold
     - 25 ns
     - 7.23 ns
     - comparator
     - extracted decision block
   * - +0.35 V code of hosic_seq driving the transistor converter, tt
     - equal to the strobe record, ±4 LSB
     - 1472 from both (0 LSB)
     - cosim
     - RTL and extracted blocks
   * - Sequencer bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     - sequencer
     - RTL
   * - hosic_seq in the stock flow: routing violations, setup and hold slack
     - 0, 0 ns, 0 ns
     - 0, 13.957 ns, 0.128 ns (slow and fast corners, 5 % derate)
     - flow
     - sky130hd

The input noise is an estimate from .noise runs of three static phases
(reset, sampling and transfer), since ngspice has no periodic noise
analysis: the sample that C_H freezes in reset enters every code
undivided, and the sampling and transfer noise are averaged over the 128
incremental cycles. The model draws the same three parts in the time
domain, so its ENOB carries the estimate.

Plots
-----

.. figure:: plots/conversion.png

   Integrator outputs over one +0.7 V conversion at tt, from the transistor
   converter with the extracted blocks (``make plots``, the trace bench of
   ``runs/hosic_design.toml``, run on 2026-12-21 on the circuit of commit
   2c9e05e). Two reset cycles after the supply ramp, 128 incremental
   cycles and five cyclic ones.

.. figure:: plots/model_linearity.png

   INL and DNL of the model at tt and at ff_hot, the corner of the lowest
   ENOB, from a slow ramp of eight conversions a code with the noise off
   (``make model-plots`` on 2026-12-21, commit 2c9e05e, parameters
   from the block runs of the extracted blocks). The steps of 1/8 LSB are the
   ramp's resolution.

.. figure:: plots/model_spectrum.png

   Spectrum of 4096 model conversions of a sine 0.45 dB below full scale,
   127 cycles in the record, noise on, at tt (same run).

.. figure:: plots/hosic_integrator_layout.png

   The drawn integrator core, 183.1 by 185.6 µm, one half drawn and
   mirrored about the centre line (``make layout-plot``).

.. figure:: plots/hosic_decision_layout.png

   The drawn decision block, 135.7 by 78.9 µm: the ladder on the centre
   line, the HI and LO comparators mirrored beside it (``make layout-plot``).

Known limits
------------

* The cyclic gain of the drawn core at ss_cold and ss_hot lies within
  0.0024 of the lower end of its row (1.9896).
* At the crossed corners of ``make crossed`` the settling error at
  ff_hot_rc_high (0.193 mV against 0.195 mV) and the reset-loop margin at
  ff_hot_lv (56.25 deg against 55) are the least margins, and the nulling
  resistor trades one against the other.
* The decision block is extracted as Magic writes it, one device a finger,
  and the bias block and the logic are simulated from their schematics.
* With the model's noise on, a 100 mV comparator offset moves a few hundred
  of the 2040 code centres (267, 174, 329 and 359), because a noise draw moves
  a conversion off its centre. With the noise off it moves none.
* The model carries no common-mode state; the output common mode is judged
  on transistors.
* The least hold slack of ``hosic_seq`` over the slow and fast corners is
  0.128 ns, close to the flow's hold margin of 0.1 ns.
