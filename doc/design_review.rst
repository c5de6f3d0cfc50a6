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
     - ``x2gain`` prints the corrected and uncorrected gain. Corrected 1.9995 to 2.0011, uncorrected 1.9987 to 1.9996, over tt, ss_cold and ff_hot at -20 and 85 C; the row is met (schematic; sign-off run of commit 0ab4d80 in a clean clone). With the present OTA (74 to 85 dB) the uncorrected gain also meets 0.1 %; the correction matters for the stretch row and the offset.
   * - R2
     - Noise budget counted one sampling event; 0.60 to 0.77 mV input-referred at 0.5 pF.
     - high
     - Unit capacitor 0.75 pF; every event budgeted from ``.noise`` of its own configuration.
     - ``noise`` bench (an estimate from ``.noise``): 577 uV at tt, 422 uV at ss_cold, 744 uV at ff_hot against 0.71 mV (schematic; sign-off run of commit 0ab4d80 in a clean clone); missed at ff_hot. The model is not yet built.
   * - R3
     - The dummy half cycle reused the bit-cycle requests, so X0 missed its correction.
     - high
     - Own requests and rows T0 to T3 (``ph_trk``, ``ph_xi``, ``ph_hi``, ``ph_in``), decoded into their
       own switch lines.
     - ``x2gain`` prints the T3 input-transfer gain; ``convert`` and ``sweep`` reach 0.7 and 0.75 V.
       T3 transfer gain 0.99988 to 1.00042; ``convert`` within 1 LSB at every corner, ``sweep`` within 1 LSB at tt from -0.74 to +0.745 V (schematic; sign-off run of commit 0ab4d80 in a clean clone).
   * - R4
     - Error capacitors returned to vcm moved the summing-node common mode by 0.16 to 0.22 V.
     - high
     - Every summing-side plate resets and returns to vicm.
     - ``x2gain`` prints the summing-node common-mode excursion in P4 and T3. Largest excursion 20.3 mV in P4 and 21.1 mV in T3, at ss_cold (schematic; sign-off run of commit 0ab4d80 in a clean clone).
   * - R5
     - Regular-Vt transmission gates did not conduct near 0.9 V at ss_cold.
     - high
     - Summing nodes at vicm with regular-Vt nMOS switches; signal-side gates of low-Vt devices with
       L of at least 0.35 um.
     - ``switch`` bench over 0.4 to 1.4 V at ss_cold. Largest Ron 3.74 kOhm at ss_cold (limit 10 kOhm), 5.08 kOhm for the vicm switch (schematic; sign-off run of commit 0ab4d80 in a clean clone).
   * - R6
     - Cr and parasitic shares left uncorrected, 0.3 % low at 60 dB.
     - high
     - OTA gain of at least 70 dB over the full swing at ss_cold.
     - ``ota_gain`` bench over +-0.4 V a side at ss_cold; ``x2gain``. Least gain over the swing 80.0 dB at ss_cold, 73.5 dB at ff_hot (the S&H OTA) (schematic; sign-off run of commit 0ab4d80 in a clean clone).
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
     - ``cmp_th`` bench at ss_cold and ff_hot with mismatch samples. Worst threshold error 11.9 mV over 8 mismatch samples at each of tt, ss_cold and ff_hot (budget 100 mV) (schematic; sign-off run of commit 0ab4d80 in a clean clone).
   * - R9
     - The switched-capacitor CMFB could not settle within the wake time after a long sleep.
     - high
     - In ``ph_rst`` the outputs are held at vcm and each CMFB sense capacitor is precharged; refresh
       every clock.
     - ``startup`` and ``wake`` start from the sleep operating point. ``startup`` 797 ns at every corner (limit 1000 ns); ``wake`` first minus third conversion -0.25 to 0 LSB (schematic; sign-off run of commit 0ab4d80 in a clean clone).
   * - R10
     - P1 settles slowest (beta about 0.09).
     - high
     - gm sized on P1.
     - ``x2gain`` prints the P1 settling error. P1 is left 0.12 to 0.44 % short at its end, above the 0.1 % budget; the loop gain is still met, worst 2.0011 at ss_cold and 85 C (over-corrected) (schematic; sign-off run of commit 0ab4d80 in a clean clone). Open.
   * - R11
     - Sleep current with the clock running, 3 to 6 uA.
     - high
     - The clock is gated by pd at the phase generator's first gate.
     - ``sleep`` bench with the clock running at ff_hot. 0.71 uA at ff_hot with the clock running (limit 2 uA); the phase generator alone 0.46 uA (schematic; sign-off run of commit 0ab4d80 in a clean clone).
   * - R12
     - Noise with correction capacitors puts 59 dB out of reach.
     - medium
     - As R2; the stretch row stays printed.
     - The same bench: the 0.39 mV of the stretch row is out of reach at 0.25 pF units (estimate). The model is not yet built.
   * - R13
     - CI time did not add up (260 core-minutes).
     - medium
     - Sweep of five conversions; CPU table per bench; planted circuit faults aimed at block benches.
     - CPU table in the README. ``bash .ci/run`` on a clean clone took 38 minutes on 8 cores (197 CPU-minutes), against an aim of 30; the README gives each bench's run times. The sweep is five conversions. After the second round of cuts (``ota_gain``, ``noise``, ``offset``, ``wake``, ``cmp_th``, ``x2gain``) the clean-clone run of commit dc25d89, with the extracted core's configuration added, took 38.1 minutes and 223 CPU-minutes on another machine; its estimate of about 86 CPU-minutes on the first machine's scale rested on a bench timed under a whole CI run's load and did not hold. Measured on one machine the same day, the clean-clone run of commit 8bd1004 took 40.1 minutes and 212 CPU-minutes and that of commit ab39bb3 (``x2gain_core``, ``offset`` and ``wake`` on one bit cycle) 23.9 minutes and 144 CPU-minutes, about 133 on the old run's scale by a bench of commit 8bd1004 run beside it: 63 %, where half is the aim. With 10 ns steps between edges and reltol 2e-3 on the code, wake and power benches, the run of commit 1d215de took 138 CPU-minutes, 43 to 53 % of the old run on the scales that a bench of each run gives. The model, ``agree`` and the second circuit fault then brought the run of commit 75aa06b to 34.2 minutes and 204 CPU-minutes (176 at commit 3d33461 under less load), above the aim of a fifth over the run of commit 1d215de. Open.

After the first build
---------------------

A second reading of the plan and the first clean-clone run added these findings. Each is carried by
the part that fixes it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - R14
     - OTA offset is not cancelled in P2: Cz returns only Cx's share of the transfer error, and Cr's
       share, Ue times Cr, carries the offset in Ue. Each bit cycle adds about (Cr + Cp)/Cx of the
       offset; the offset row missed at 4.75 LSB, about 3 LSB rms over the seeds.
     - high
     - The P2 error capacitor Cer of 4 units a side, across both summing nodes in P1 and returned on
       its own node in P2, with its own lines; correction off turns it off (the switching reference,
       section Charge addition).
     - ``x2gain`` with 5 mV forced into the x2 OTA: ``offset_ratio`` 20.7 to 658 over the corners and
       temperatures (row: 10 or more), 3.1 without Cer; ``offset`` with 8 samples -2.15 to 1.18 LSB
       at ff_hot, -1.63 to 1.04 at tt, -1.31 to 0.90 at ss_cold (limit 4). Schematic, clean-clone
       run of commit 42bc251.
   * - R15
     - A request that changes after the non-overlap gap reopens the old phase; the benches' 1 ns
       co-simulation delay could not show it and the slack rows do not bound it.
     - high
     - The flow reports the latest request change after ``rck`` at the slow and fast Liberty corners;
       the benches delay the sequencer's requests by the slow figure at every corner;
       ``phasegen_tb`` takes its requests from the sequencer and measures the window from ``rck`` to
       the end of the gap and the requests' slack in it.
     - ``request_delay`` 5.37 ns at the slow Liberty corner (1.71 ns fast; row: at most the 5.4 ns
       that the benches apply); window from ``rck`` to the end of the gap 12.5 ns at ss_cold, 8.1 ns
       at ff_hot; ``request_slack`` 2.37 ns or more (row: 1 ns); ``convert`` within 1 LSB at every
       corner with the delay. Schematic and routed logic, clean-clone run of commit 42bc251.

   * - R19
     - The loop-gain estimate needs tens to hundreds of conversions, not a few, to reach 0.02 % with
       G, R and c free and 0.5 to 0.63 mV of noise (about 0.1 % from three conversions).
     - medium
     - The routine must state the number of conversions that "a few" means, tie R to G through the
       shared Cr where the circuit allows, and hold its error with the worst corner's noise at
       0.02 % as a row; a shortfall stays listed with its figure.
     - ``arrcyc/loopgain.py`` takes "a few conversions" as 150, 50 at each of -0.385, +0.385 and
       +0.9 VR, with G, R and c free: tying R to G through Cr gains about 8 %, and holding R at 1
       halves the spread but biases G by up to 0.028 % over the measured spread of the T3 transfer.
       The project row ``loopgain_error`` holds the spread of G at that count, from the model with each
       corner's noise estimate, at 0.02 %: 0.0181 % at ff_hot (model bench, commit 3d33461; 0.13 % at
       three conversions). On transistors, three noise-free test frames at tt give G 0.035 % from
       ``x2gain_core`` (``make testmode``, listed as pending).
   * - R20
     - With correction off an ordinary 3 mV x2 OTA offset adds about 12 mV a cycle, beyond the
       corrected offset limit, and a 0.99 VR input saturates the loop, so the estimator refuses good
       parts or fits a saturated loop.
     - medium
     - Correction-off frames get their own offset limit from the uncorrected OTA mismatch, and the
       known inputs stay inside VR by that offset.
     - ``arrcyc/loopgain.py`` limits the offset to 6.25 mV with correction on and 50 mV with it off
       (``x2gain`` shows 22.1 mV of uncorrected bit-cycle offset for 5 mV forced), and refuses known
       inputs beyond 0.98 VR less that limit; its tests accept correction-off frames of the model with
       about 30 mV of offset and reject the same frames flagged as corrected (``make test``).
   * - R21
     - en low clears the code register, so a column read during the sleep between rows gets the reset
       value, and neither the sequencer's bench nor its reset test reads the code after en falls.
     - medium
     - Hold the code while en is low and clear it on the first clock after en is seen high; the pin
       table says so, ``seq_tb`` reads the code in sleep and ``seq_reset`` checks after that clock.
     - ``seq_tb`` reads the code 60 times in sleep (held) and after each rise of en (cleared): 0
       failures in 240 conversions; ``seq_reset`` checks every output, the code from the first clock
       with en high, 0 unknown outputs (logic, commit 2e0bbe7). The code is unknown from power-up to
       that clock, as the pin table says.

Review of the P2 error capacitor
--------------------------------

Cer changed the architecture, so the change was reviewed on its own: a reviewer with the
specification, the switching reference and the changed netlists worked it through T0 to P4 with
correction on and off at ss_cold and ff_hot, with short simulations of its own decks (schematic,
commit 45856a3), and reported three faults.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - R16
     - Cer over-corrects the loop gain through what P1 leaves unsettled: the error capacitors keep
       P1's excess with a weight of about 8 Cx, and Cer loads P1 further. At ss, 1.7 V, -20 C with the
       phase generator's gap the gain was 2.00161 with Cer against 2.00013 with its lines held off,
       and correction on ended farther from 2 than correction off.
     - medium
     - P1 settles faster (the OTA, section ota_fc of the design notes); the ``gain_ratio`` row holds
       the corrected gain closer to 2 than the uncorrected.
     - ``x2gain`` at every corner at -20 and 85 C: smaller CMFB capacitors and faster boosters in
       the OTA bring the gain to 2.0004 and 2.0013 at ss_cold (schematic, 2.0023 before); it meets
       ``residue_gain`` everywhere on the schematic, but ``gain_ratio`` stays under 1 at ss_cold
       (0.35, 0.34) and the extracted core misses at ss_cold and 85 C (2.0026) (clean-clone run of
       commit 42bc251). Then Cf holds the output from T3 and P4 into P1 (R22 below): ``x2gain``
       gives 2.0000 and 1.99981 at ss_cold (``gain_ratio`` 5.3 and 2.3, schematic), and the extracted
       core 1.99942 to 1.99967 at every corner and temperature, ``gain_ratio`` 1.13 or more
       (``signoff sim`` and ``signoff run signoff/x2_core.toml`` of commit 57038e7).
   * - R17
     - The switching reference put Cer's load on P1 at 8 units a side; a capacitor across both
       nodes loads each node with twice its value from each side, 16 units, so P1's feedback factor
       is 0.051, not 0.058.
     - medium
     - Corrected in the switching reference, section Charge addition.
     - Reading; the P1 settling figures of ``x2gain`` follow the corrected factor.
   * - R18
     - ``x2gain`` blanked its lines for about 8 ns where the phase generator blanks for 13.8 ns at
       ss_cold (14.9 ns with Cer's lines), so the bench gave P1 more time than the converter does and
       read the gain 3.7e-4 low.
     - medium
     - ``x2gain`` blanks every phase for 15 ns at every corner, the longest gap that ``phasegen_tb``
       measures.
     - ``x2gain`` at every corner; with the 15 ns gap the gain at ss_cold and 85 C read 2.0023
       before the OTA's settling work (schematic, commit cc58929 with the OTA of 203247b).

Review of the dry run with Cf holding the output
------------------------------------------------

The P1 dry run changed: Cf keeps its bottom plate on the x2 output in T3 and P4 and carries that
output into P1, and Cdx is 3 units instead of 6. A reviewer with the specification, the switching
reference and the changed netlists worked the change through T0 to P4, the first and last bit cycles,
a conversion after wake and correction off, at ss_cold and ff_hot, by hand and with short simulations
of its own decks (schematic, the netlists of commit 57038e7). It found no fault in the switching
itself and reported four items; the last three are text only (severity low).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - R22
     - A bench that writes the switch lines itself and still closes ``x_df_o`` only in T1 and P1
       would run the 3-unit Cdx with an empty Cf: the dry-run output then misses o2 by X, and the
       residue error grows with X (about -3.2e-4 of X at ss, -20 C), so the bench would judge a
       circuit that the sequencer does not make.
     - medium
     - ``x2gain`` and the noise bench close ``x_df_o`` in T1, T3, P1 and P4 as the sequencer does;
       ``phasegen_tb`` and the whole-converter benches take their lines from the sequencer.
     - ``convert`` at tt: the x2 output at the end of P1 is within 0.8 mV of that at the end of P2
       in every bit cycle of the 0.7 V conversion, and the summing node within 3.4 uV (extracted
       core, ``signoff sim`` of commit 57038e7).
   * - R23
     - The switching reference said that Cf holding the output makes the P1 step smaller; the step
       X - d·VR can be larger than 2X - d·VR (-0.59 V against -0.38 V at X = 0.21 V, d = +1).
     - low
     - Reworded: the part of the step that grows with X, which sets the gain error, is halved.
     - Reading.
   * - R24
     - Feedback factors out of date: 0.076 in the OTA's comment and 0.054 in the switching
       reference for P1 (3/56.3 = 0.053), and 0.23 for P4 and T3 holds only with correction on.
     - low
     - Corrected in both, with 0.41 for correction off.
     - Reading.
   * - R25
     - The new comments in the x2 core joined their parts with semicolons.
     - low
     - Rephrased as labels.
     - Reading.


Check of the measurement code
-----------------------------

The loop-gain routine and the SNDR, INL and code arithmetic were checked against frames and figures
of a recursion of their own. The check found three faults.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - R26
     - A frame two bits short whose parity is even is read as whole: the two idle zeros after it
       fill its last pair and its parity slot.
     - medium
     - Frames are found by the spacing of their start bits, 90 bits, one frame a test conversion; a
       one where the idle must be, or a start bit off that spacing, fails the stream.
     - ``test_frame_two_bits_short_with_even_parity_fails`` and ``test_broken_spacing_fails`` of the
       loop-gain routine and ``test_missing_clock_fails`` of the tdo reader fail on commit 856a93f and
       pass with the fix; a record of three frames sampled as the test-mode run samples them still
       gives G within 1e-4 of the model's (``make test``).
   * - R27
     - A single frame in reversed decision order inside a good stream passes at a few positions in a
       thousand and moves G: 4 of 1200 positions, up to 0.005 % (model at the tt parameters of the
       ``model`` bench of commit 856a93f, eight seeded streams of 150 conversions).
     - medium
     - None in the routine: the residue check already bounds every residue of every frame, and each
       reversal that passes is itself a conversion of a value within 6 sigma of its input. The parity
       does not see the order of the bits; a check word that does would change the frame.
     - ``test_one_reversed_frame_rejected_anywhere``: a reversal that is not such a conversion is
       refused at every position of a noise-free stream (``make test``; it passed on commit 856a93f
       as well). Open.
   * - R28
     - The SNDR gives a figure for a record that is not coherent at the bin it is told: -90.9 dB for
       a coherent record told bin 69, 34.8 dB for 67.01 cycles told 67.
     - medium
     - The SNDR fails unless the largest bin is the one told and each bin beside it stands less than
       13 dB above the mean of the noise bins.
     - ``test_wrong_bin_fails`` (bins 65 and 69) and ``test_leakage_beside_the_sine_fails`` (66.99 and
       67.01 cycles) fail on commit 856a93f and pass with the fix. The ``model`` bench at tt prints
       the same figures on commit 856a93f and with the fix: SNDR 58.75 dB, INL 0.08189 LSB, loop-gain
       error 0.0146 % (model; ``signoff sim signoff/arrcyc.toml model --corner tt``).


Review of the margins
---------------------

A review of the margins under the binding rows, before the OTA and the S&H are drawn, read every
cell and the main benches, traced the drawn core's connectivity, centroids and extracted
parasitics, and checked the measurement code (R26 to R28 above). Its findings on the x2 core:

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - R29
     - The drawn core's placement is not checked: one Cx unit of side p swapped with one of side n
       moved the Cx centroids 37 um apart and DRC and LVS still passed. gn carried 5.8 fF more than
       gp, the Cex units of side n lay against the dummy ring, and the switch rows mirrored 5.1 um
       off the array's centre column.
     - high
     - The core drawn again from a written matrix as its own mirror image, with shielded summing-side
       tracks and mirrored bus rows (design notes, x2_core layout); a project test traces each unit of
       the built GDS to its nets and fails on a count unlike the netlist's or p and n centroids more
       than 1 um apart.
     - ``test_layout`` passes on the built core and fails at 38.8 um on its planted case, a copy of
       the script with one Cx unit of each side swapped, whose layout passes DRC and LVS (``make
       test``). Extracted p and n totals within 1.1 fF, gp and gn within 0.24 fF (``signoff run
       signoff/x2_core.toml``, commit ad4f3bf).
   * - R30
     - The T3 transfer bows by 1.06e-3 per volt at ss_cold against about 1e-5 at tt and ff_hot, and
       biases the loop-gain estimate by 0.053 %.
     - medium
     - Traced to the p/n asymmetry of the drawn core's parasitics (averaging each coupling with its
       mirror image took the bow to 1.4e-5); mended by the symmetric core of R29.
     - ``model`` bench: bow 2.6e-5 per volt at ss_cold, ``loopgain_error`` 0.0127 % there and
       0.0181 % at ff_hot (model, x2_core extracted, commit ad4f3bf).
   * - R31
     - Offset held by eight samples only: three standard deviations of 30 reach 5.55 LSB at ff_hot.
     - high
     - Cer returns the x2 node error in T3; Cey of 4 units.
     - ``offset_3sigma``: 2.34 LSB at ff_hot (clean-clone run of commit f428c8a).
   * - R32
     - Stability held four lumped configurations: with correction off the S&H dry run had 2.2 deg.
     - high
     - Error capacitors load the nodes with correction off; 1 pF S&H output load.
     - ``stability`` over every decoded phase: 86.99, 54.02 deg (clean-clone run of commit f428c8a).
   * - R33
     - At ff, 1.9 V, 85 C with R and C high the corrected loop gain, 2.00048, lies further from 2 than the uncorrected.
     - medium
     - Not fixed: the phases leave it unsettled (2.00001 at half the clock); a faster S&H needs current.
     - ``x2gain`` at the crossing, ``gain_ratio`` 0.66 (``make crossings``, commit f428c8a); pending item.
