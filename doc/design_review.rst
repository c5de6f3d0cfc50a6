Design review
=============

One review of the plan was held before any circuit existed. Each finding below gives the failing case,
its severity (high: a binding row fails or the converter does not work; medium: a stretch row, a
product claim or CI time), the fix now in the design, and the bench, test or run that covers it with
its result. Results name their run; "not yet built" means the part that covers the finding does not
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - Error capacitors sized for a two-capacitor node: loop gain 0.16 to 0.25 % low with a 60 dB OTA.
     - high
     - In P4 and T3 the node holds only Cx, Cz (Cr in T3), Cex and parasitics; Cr leaves the node in
       P3 and P4; Cex = 2Cx.
     - ``x2gain`` prints the corrected and uncorrected gain. RESULT_R1
   * - R2
     - Noise budget counted one sampling event; 0.60 to 0.77 mV input-referred at 0.5 pF.
     - high
     - Unit capacitor 0.75 pF; every event budgeted from ``.noise`` of its own configuration.
     - Noise bench and model: not yet built.
   * - R3
     - The dummy half cycle reused the bit-cycle requests, so X0 missed its correction.
     - high
     - Own requests and rows T0 to T3 (``ph_trk``, ``ph_xi``, ``ph_hi``, ``ph_in``), decoded into their
       own switch lines.
     - ``x2gain`` prints the T3 input-transfer gain; ``convert`` and ``sweep`` reach 0.7 and 0.75 V.
       RESULT_R3
   * - R4
     - Error capacitors returned to vcm moved the summing-node common mode by 0.16 to 0.22 V.
     - high
     - Every summing-side plate resets and returns to vicm.
     - ``x2gain`` prints the summing-node common-mode excursion in P4 and T3. RESULT_R4
   * - R5
     - Regular-Vt transmission gates did not conduct near 0.9 V at ss_cold.
     - high
     - Summing nodes at vicm with regular-Vt nMOS switches; signal-side gates of low-Vt devices with
       L of at least 0.35 um.
     - ``switch`` bench over 0.4 to 1.4 V at ss_cold. RESULT_R5
   * - R6
     - Cr and parasitic shares left uncorrected, 0.3 % low at 60 dB.
     - high
     - OTA gain of at least 70 dB over the full swing at ss_cold.
     - ``ota_gain`` bench over +-0.4 V a side at ss_cold; ``x2gain``. RESULT_R6
   * - R7
     - Gain estimate cannot reach 0.02 % in a few conversions; reversed streams could pass.
     - medium
     - Inputs chosen for least sigma, repeated; rejection rules in the loop-gain routine.
     - Loop-gain routine and its tests: not yet built.
   * - R8
     - Comparator thresholds near the RSD limit at ss_cold.
     - high
     - Two equal input pairs at the residue common mode; threshold pair from a kit-resistor ladder at
       1.0 and 0.8 V.
     - ``cmp_th`` bench at ss_cold and ff_hot with mismatch samples. RESULT_R8
   * - R9
     - The switched-capacitor CMFB could not settle within the wake time after a long sleep.
     - high
     - In ``ph_rst`` the outputs are held at vcm and each CMFB sense capacitor is precharged; refresh
       every clock.
     - ``startup`` and ``wake`` start from the sleep operating point. RESULT_R9
   * - R10
     - P1 settles slowest (beta about 0.09).
     - high
     - gm sized on P1.
     - ``x2gain`` prints the P1 settling error. RESULT_R10
   * - R11
     - Sleep current with the clock running, 3 to 6 uA.
     - high
     - The clock is gated by pd at the phase generator's first gate.
     - ``sleep`` bench with the clock running at ff_hot. RESULT_R11
   * - R12
     - Noise with correction capacitors puts 59 dB out of reach.
     - medium
     - As R2; the stretch row stays printed.
     - Noise bench and model: not yet built.
   * - R13
     - CI time did not add up (260 core-minutes).
     - medium
     - Sweep of five conversions; CPU table per bench; planted circuit faults aimed at block benches.
     - CPU table in the README. RESULT_R13
