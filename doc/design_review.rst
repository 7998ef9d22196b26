Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked
failing cases through it by hand. Each finding below was fixed in the plan
and is now covered by a row, a testbench or a recorded run. The second table
holds the cases of a later reading of the plan, and the third the cases
found when the first converter was run again. Rows are the rows of
``signoff/hosic.toml``, and recorded runs are in ``doc/runs``.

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
       ``tests/faults/lo_latch_swapped.patch`` must fail row ``enob``.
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
