Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked
failing cases through it by hand. Each finding below was fixed in the plan
and is now covered by a row, a testbench or a recorded run. The second table
holds the cases of a later reading of the plan, and the third the cases
found when the first converter was run again. The fourth holds the cases
of the review of the complete converter, whose integrator core was drawn.
Rows are the rows of ``signoff/hosic.toml``, and recorded runs are in
``doc/runs``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A non-inverting half makes every loop around it positive, so reset
       latches the half at a rail and every code reads 1024.
     - high
     - Stage 1 is a tail-less telescopic cascode with the input on the diode
       side of the PMOS mirror. The PMOS second stage inverts, so the
       differential and common-mode loops of each half are negative.
     - ``doc/runs/amp_op.txt`` (gate tied to output at every corner), the
       low-frequency loop phase printed by ``stability``, rows
       ``pm_reset``, ``pm_differential``, ``pm_common_mode``.
   * - 2
     - Standard-device transmission gates do not conduct near 0.9 V at
       ss_cold, so no width meets Ron·C1 of 3 ns.
     - high
     - lvt transmission gates (L 0.35 µm) for every level above 0.6 V. The
       summing nodes rest at VSUM = 0.5 V and use lvt NMOS alone.
     - ``doc/runs/switch_ron.txt`` (0.4 to 1.4 V at ss_cold and tt), row
       ``code_at_corners`` at ss_cold.
   * - 3
     - Cyclic mode multiplied the output common mode by 1.71 a step, so the
       end-of-conversion error reached about 100 mV at ff_hot.
     - high
     - The C1 top plates of both halves are tied while they sample. Common
       mode is rejected at the input and decays by 0.86 a cyclic step.
     - Row ``cm_error`` at every corner. ``doc/runs/input_common_mode.txt``
       (both inputs 10 mV above VCM at tt: output common mode moved by
       0.5 uV, code unchanged).
   * - 4
     - Three conversions in one deck overran the run limit and CI took about
       40 minutes.
     - high
     - The three typical conversions run side by side in the ``linearity``
       command, and the offset testbench is reset plus four cycles. Each
       testbench's time limit follows the ten-cycle pilot.
     - ``doc/runs/pilot.txt``, CI wall time in the README.
   * - 5
     - Which strobes feed the incremental sum and which feed c0 was
       ambiguous, so a reading that counts c0 twice gave 1928 and 120.
     - medium
     - A strobe-to-digit table: reset leaves digit 0, no strobe fires in
       reset, and the strobe after cycle 134 is dropped.
     - ``tests/reconstruct.test`` with ideal records at -0.7, 0, +0.7 and
       +0.8 V (128, 1024, 1920, 2047).
   * - 6
     - A comparator-offset row that allowed 1 LSB would pass a broken c4
       weight.
     - medium
     - The row counts changed codes on a ramp through the centre of every
       code, with each comparator 100 mV off, and allows none.
     - Row ``comparator_offset_tolerance`` of the model bench at every
       corner, on the centres of the model's own codes with the noise off,
       and ``tests/model.test``. The planted circuit fault
       ``tests/faults/lo_taps_swapped.patch`` must fail row
       ``threshold_lo``.
   * - 7
     - Nothing forced the drawn core through DRC, LVS and extraction.
     - medium
     - ``signoff/hosic_integrator.toml`` of kind analog draws the core and
       holds it to DRC, LVS, extraction and one row on the core alone. The
       core has its layout key in ``signoff/hosic.toml``, so rows 2 to 5
       are figures of the extracted core.
     - A whole ``signoff run`` of both configurations, and the planted
       layout fault ``tests/faults/swapped_gate_enable.patch``, which LVS
       must catch.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - Case
     - State
     - Fix and cover
   * - 1
     - The noise sampled on C_H when the gate short opens stays for the whole
       conversion, so it is not divided by the square root of 128.
     - fixed
     - ``benches/noise.sp`` adds the reset sample undivided and the
       sampling and transfer noise averaged over 128 cycles. The model draws
       the reset sample once a conversion and the others every cycle;
       ``tests/model.test`` holds 2 LSB of reset noise to a spread of 1.6 to
       2.4 LSB and 2 LSB a cycle to less than 0.6 LSB.
   * - 2
     - C3 could carry the previous conversion's residue if mode were low in
       reset, and no testbench ran two conversions.
     - fixed
     - C3's reset switches are driven by PHIR alone, so every reset clears
       it whatever the mode. ``cm_drift`` converts -0.7 V right after a
       full-scale conversion and row ``lag_code`` holds that code to 4 LSB.
       The testbench sources hold MODE high from cycle 0 to 129.
   * - 3
     - With only PHIR, the gate short and the summing-node release race, and
       the stored offset is lost.
     - fixed
     - Port PHIRE drives the gate short and falls one slot (25 ns) before
       PHIR, in the converter sources, in the offset testbench and in
       ``hosic_seq``, whose bench checks it in every conversion and catches
       the planted fault ``tests/faults/sequencer_phire_late.patch``. The
       offset testbench
       was run once more on a copy with PHIRE falling one slot after PHIR
       (30 mismatch samples at tt): the 3-sigma offset rose from 1.21 mV to
       37.9 mV. With both edges at once it stayed at 1.21 mV, because this
       amplifier rests within 15 mV of VCM in reset.
   * - 4
     - Clearing both latches gives digit -1, not 0, in cycle 2.
     - fixed
     - Reset clears the CMPHI latch and sets the CMPLO latch, so the pair 0,
       1 (digit 0) is applied in cycle 2. The reconstruction counts it as d1.
       The model clears its pair to 0, 1 in reset (``tests/model.test``),
       and ``hosic_seq`` counts the pair as digit 0.

Cases of the review of the first converter
------------------------------------------

The landed converter was read as netlists and run again. These cases were
found there, and each is now covered as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The noise frozen on C_H when the gate short opens was 1.05 to 1.54
       LSB rms. It enters every code undivided, so a model that carries it
       reads about 8.6 bits against the 10.2 of the ENOB row.
     - high
     - A quiet amplifier: a 48/1 µm lvt input in weak inversion carries the
       noise, the reference, mirror and sink devices are long and weak, VBN
       is filtered, Cc is 2.1 pF and C_H 0.8 pF. The estimate is 0.24 to
       0.32 LSB on the schematic, and 0.21 to 0.29 LSB on the extracted
       core at the four locked and the seven crossed corners, within the
       0.35 LSB that the ENOB row needs.
     - Row ``input_noise`` at every corner, on the extracted core, and row
       ``enob`` of the model, which carries that noise.
   * - 2
     - A low-noise amplifier failed to settle in the whole converter, and no
       testbench showed settling alone.
     - high
     - First-stage current raised to 20 µA, a 0.9 pF output capacitor takes
       the kick of the first transfer, and the sink runs 75 µA. Supply power
       at tt stays under 0.6 mW.
     - Testbench ``settling`` and its row ``settling`` (0.195 mV, a quarter
       LSB at the input) at every corner; rows ``code_at_corners`` and
       ``supply_power``.
   * - 3
     - No testbench characterised the comparator, whose thresholds the
       model needs.
     - medium
     - A comparator testbench with the ladder, the strobe buffer and the
       latch gates of the converter.
     - Rows ``threshold_hi`` and ``threshold_lo`` (each within 100 mV of
       ±Vref/4) at every corner and over 30 mismatch samples at tt, row
       ``decision_time`` at ss_cold, and the planted fault
       ``tests/faults/ladder_taps_exchanged.patch``.
   * - 4
     - The run of finding 3 with the input common mode 10 mV off VCM was
       never made.
     - medium
     - The run was made with the first amplifier on the schematic, and
       again with the quiet amplifier on the extracted core (code 1916,
       output common-mode error +0.012 mV).
     - ``doc/runs/input_common_mode.txt`` (``make input-cm``).
   * - 5
     - A clean-clone CI run took 54 minutes, and the work to come adds more.
     - medium
     - Whole-converter and offset transients may take steps of up to 5 ns
       between edges, where the 1 ns print step had bound every point. The
       codes and offsets agree with the 1 ns runs.
     - ``doc/runs/pilot.txt``, and the real and user time of CI in the
       README.

Cases of the review of the complete converter
---------------------------------------------

The converter with its drawn core was read as netlists, layout and model,
and short block runs were made on the extracted core. Cases 3, 4 and 6
were closed by redrawing the core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Phase 2 released the DAC switches and the summing-node switches on
       one edge. On the extracted core the summing-node enable was the
       slower line, so the level-dependent charge of the DAC switches was
       integrated: the DAC levels read +0.322 % and -0.309 % of Vref, and
       +0.7 V converted 4 LSB low at tt and ff_hot.
     - high
     - A new phase, PHI2E, drives the summing-node and C_M switches and
       falls one slot before PHI2. Phase 2 starts one slot earlier, so the
       summing node still has 150 ns to settle.
     - Row ``dac_level`` of the ``transfer`` testbench (±0.2 % of Vref) at
       every corner, and ``code_at_corners``.
   * - 2
     - The strobe rose on the edge that ended phase 2, so a skew of half a
       nanosecond between phase inputs let a new decision reach a DAC
       switch while the summing node was still joined.
     - medium
     - The fix of case 1. A new decision reaches the DAC decode at the
       earliest a slot after the summing node opened. The converter
       testbenches drive every phase edge on a slot boundary as
       ``hosic_seq`` does, so PHI2 falls as PHIC rises.
     - Testbench ``race`` and row ``race_margin`` (at least 10 ns from the
       summing node opening to any DAC enable moving, with each phase
       input 1 ns early and 1 ns late, at ss_cold, ss_hot and ff_hot).
   * - 3
     - The drawn core bends its capacitor ratios: λ reads 0.4884 and the
       cyclic gain 1.9647 at tt against 0.5000 and 1.9996 on the
       schematic, because the routing channel gives a net and its twin
       different neighbours.
     - high
     - The core is redrawn as one half mirrored, so each net and its twin
       sit at mirror places with the same neighbours, and each capacitor
       unit sends its two plates to different gaps. A plate from the other
       output over each amplifier gate cancels the offset switch's own
       coupling from the gate's output. λ reads 0.4992 to 0.4996 and the
       cyclic gain 1.9912 to 1.9972 over the four corners.
     - Rows ``lambda`` and ``cyclic_gain`` (within 0.5 % of the schematic)
       at every corner, and ``doc/runs/coupling.txt``, where every P/N pair
       of couplings onto sp, sn, tp, tn, gp and gn agrees within 0.05 fF.
   * - 4
     - The summing nodes and C1 top plates cross every enable track
       unshielded, 0.425 fF from each DAC enable onto a summing node.
     - medium
     - The DAC and input enables run at the bottom of the channel, below a
       VSS track, and never pass a summing-node switch or a summing-side
       track.
     - ``doc/runs/coupling.txt``: no DAC enable couples onto sp, sn, tp or
       tn, and the largest DAC-enable coupling onto any of the six nets is
       0.045 fF (DZ_EN onto gp, under its VSS cover).
   * - 5
     - The model computed λ and the cyclic gain from capacitor values, so a
       broken cyclic stage moved no model row. Its output limits were
       fixed above the supply at ss, and its noise test passed a factor of
       2.
     - high
     - The model takes λ, the cyclic gain and the DAC levels from the
       transfer run and its output limits from the gain run, where the
       gain has fallen 20 dB. C_M is reset in phase 1, so the model lets it
       load the summing node alone. The noise test holds ±20 %.
     - The planted fault ``tests/faults/c3_in_cyclic.patch``, which keeps C3
       in cyclic mode and must fail row ``cyclic_gain`` (it failed ``enob``
       until the redrawn core met the gain rows), and ``tests/model.test``.
   * - 6
     - The layout script had grown into a generator with a channel router,
       a row placer and a track-ordering solver, whose list order caused
       case 3.
     - medium
     - One half is drawn from tables of columns, gap tracks, channel tracks
       and switches with explicit coordinates, and mirrored once. The
       script has 741 lines against 1,276 before.
     - ``layout/hosic_integrator.tcl`` and ``doc/runs/coupling.txt``.
   * - 7
     - A clean-clone CI run took 62.3 minutes and 373 CPU-minutes on 8
       cores, too much for a 2-core machine.
     - medium
     - KLU in every transient testbench, the extracted core simulated with
       its parallel fingers merged, the model bench without a settling run
       of its own, and planted faults aimed at short testbenches. Open: the
       last clean-clone run, of the redrawn core and the drawn decision
       block, took 35.2 minutes and 238 CPU-minutes.
     - ``doc/runs/ci_time.txt``, and the real and user time of CI in the
       README.
   * - 8
     - A planted fault that stops the model bench is no catch, and the LO
       latch fault did.
     - medium
     - The model bench reads whatever levels the DAC applies and converts
       with them, and a clipped record still gives an ENOB. It stops only
       when a run cannot be made or read.
     - The planted fault ``tests/faults/lo_latch_swapped.patch``, caught by
       row ``dac_level``.
