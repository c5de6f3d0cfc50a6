# Design notes

Each entry is a failure met while building the converter, with its cause and its fix. Open items
are at the end of each section. The figures in the entries come from block benches run on the
schematic while the block was built, at the corner named; the sign-off figures are in the README.

## ota_fc and bias

- Cause: the kit's `mult` on a MOS only scales its mismatch, so a device written as `mult=24` carried
  the current of one. Fix: every device is written with its total width and `nf` fingers.
- Cause: with every p mirror at L = 2 um on one reference diode, the gate node carried about 16 pF and
  settled with a 240 ns time constant, so the output common modes were still off when the precharge
  ended. Fix: mirrors at L = 1 um and the tail on its own diode fed from `vbn`.
- Cause: a 5 uA divider with 2 pF on `vicm` (72 kOhm source) needed over 1 us to recharge the summing
  nodes reset to it in the precharge, and a bench that started with every plate uncharged pulled it
  to -0.3 V. Fix: a 3 uA divider buffered by a unity-gain amplifier with 2 pF, and an nMOS follower a
  Vgs above the tap that pulls `vicm` up only when it is well below it.
- Cause: the nMOS switch that holds the CMFB control node at `vbn` in the precharge injected about
  2 mV when it opened, 7 mV at the outputs. Fix: a half-size dummy on `pre_b`, and 0.2 pF refresh
  capacitors so that each clock removes a fifth of what is left.
- Cause: the unboosted cascodes ran out of headroom at the ends of the +-0.4 V swing, and the DC gain
  fell from 70 dB at zero output to 63.6 dB at ss_cold and 61.4 dB at ff_hot. Fix: a booster
  amplifier on each cascode, the fold and top nodes regulated to kit-resistor references, and
  low-Vt cascodes.
- Cause: the p cascode booster had a regular-Vt mirror and could not pull below 0.72 V at ss_cold.
  Fix: a low-Vt mirror and a narrow long nMOS pair, and p cascodes in their own wells.
- Cause: with a sixth of the bottom current on the CMFB control, the control voltage that the OTA
  needs moved up to 15 mV from the precharge value `vbn` with the corner, and the output common mode
  started 20 to 40 mV off after wake. Fix in part: half of the bottom current on the control.
- Cause: the control voltage that balances the fold nodes differs from `vbn` by a few mV that move
  with the corner, because the mirrors see different drain voltages. With the precharge and the
  refresh both referred to `vbn`, the output common modes started 10 to 40 mV off after wake and
  start-up took 997 ns at ss_cold, 1397 ns at tt and 1597 ns at ff_hot. Fix: a replica of one fold
  node at a fifth of a side (its tail share, input fingers on both inputs, fingers of each bottom
  half, both cascodes on the booster outputs, its top source) with its control gate tied to its own
  output; the precharge holds the control node at the replica's level and the refresh charges
  against it. Start-up is then 797 ns at every corner; its waveforms were read at ss_cold and tt,
  not yet at ff_hot. The replica costs about 10 uA an OTA, which
  puts the x2 OTA at 267 uA at ff_hot and the S&H OTA at 160 uA at tt, above the plan's 260 and
  150 uA; the binding power row (1.0 mW at tt) keeps its margin.
- Cause: a replica at a tenth of a side charged the control node's 2 pF of sense and refresh
  capacitance from 2 uA in the S&H OTA, whose n cascode boosters stayed off until 900 ns after wake
  at ss_cold (1797 ns). Fix: a fifth of a side.
- Cause: the nMOS of this kit carry about three times the channel noise of the pMOS for the same gm
  (an effective gamma of 2.3 for `nfet_01v8` against 0.72 for `pfet_01v8_lvt`, single devices at
  10 MHz, tt). The bottom sources of the folded cascode (1.3 mS a side against the input pair's
  1.0 mS) made 4.4 times the input pair's noise power and the nMOS mirrors of the n cascode boosters
  1.6 times, so the OTA made about eight times the noise of its input pair (T3 configuration of the
  noise bench, tt). Fix: 1.7 kOhm of kit poly under each bottom source (0.1 V) and 50 kOhm under each
  booster mirror nMOS; the noise estimate at tt fell from 560 to 489 uV (both at 265 kHz, no Cer).
- Cause: bottom sources at half the W/L, for a lower gm without resistors, cut their own noise but
  raised the boosters' twice as much (613 uV at tt against 560). Fix: the degeneration above.
- Cause: the degenerated diode moved vbn up by 0.1 V, and the tail, reference and booster mirrors on
  vbn took the extra current; the OTA settled with its fold nodes at the supply and its cascodes off.
  Fix: the bottom sources and the replica's bottom halves on their own degenerated diode, `vbd`.
- Cause: with 0.1 V across the degeneration, the bottom sources of the S&H OTA (fold nodes at 0.19 V)
  sat at the edge of saturation at ff_hot, and the estimate there stayed at 719 uV. Fix: bottom
  sources at L = 1 um and the fold-node reference 10 % higher, and the estimate there fell to 566 uV
  (no Cer). With the later 180 uA tail the bottoms keep 15 mV (the S&H OTA's control half) to 80 mV
  above their saturation voltage at ff_hot.
- Cause: with Cer on the summing nodes, P1 runs at a feedback factor near 0.076, and the x2 output
  settled with a 29 ns time constant at ss_cold and 85 C, about 0.65 % short at the end of P1; the loop
  gain reached 2.0043. Fix: a 180 uA tail (from 145 uA) with the bottom fingers at 6 uA, and smaller
  refresh switches in the CMFB (0.42 and 0.84 um), whose opening 3 ns before the end of each phase in
  `x2gain` kicked the S&H output by 0.3 mV; the kick is now 0.12 mV.
- Cause: an input pair at L = 0.35 um and 100 kOhm under the booster mirrors left the S&H hold loop
  57.9 deg of phase margin at ff_hot. Fix: the input pair back at L = 0.5 um and 50 kOhm (62.3 deg).
- Cause: the stability bench's 10 GOhm servo dropped about 0.25 V to leakage at ff_hot, below the
  control voltage that the degenerated bottom sources need, and the x2 OTA sat with its outputs at
  the supply (loop gain 2 to 11 dB). Fix: 100 MOhm, as in the noise bench.
- Cause: the CMFB's sense capacitors (0.25 pF a side) and refresh capacitors (0.2 pF, on the outputs
  in the first half of each phase) made about a third of the x2 output's load in P1, where the loop
  runs at a feedback factor of 0.051. Fix: 0.15 pF each (P1 settling, in the x2 and S&H section).
- Cause: the cascode boosters ran at 2 uA, and by estimate the n boosters' unity gain lay near
  20 MHz, below the S&H hold loop's 33 MHz. With CMFB capacitors of 0.1 pF the hold loop had
  58.95 deg of phase margin at ff_hot (`stability`, ff_hot, schematic). Fix: n booster tails at 6 uA,
  p booster tails kept at 2 uA with a wider pair (w = 4, l = 1 um, from w = 1, l = 2 um), the same
  16 uA an OTA as both tails at 4 uA. `stability` holds the refresh capacitors on the outputs; in
  the second half of each phase they are off, and the hold loop has less load. Hold phase margin at
  ff_hot, schematic, with the refresh capacitors on the outputs (the bench) and off them (the same
  deck with the refresh lines swapped):

  | boosters | CMFB capacitors | on | off |
  |---|---|---|---|
  | 2 uA (commit a2770ea) | 0.25 and 0.2 pF | 62.3 deg | 58.7 deg |
  | wider p pair | 0.1 pF | 58.6 deg | |
  | n and p at 4 uA, wider p pair | 0.1 pF | 60.2 deg | |
  | n and p at 4 uA, wider p pair | 0.15 pF | 62.7 deg | 58.3 deg |
  | n at 6 uA, p at 2 uA, wider p pair | 0.15 pF | 67.7 deg | 63.0 deg |

  The boosters' share of the power is 16 uA in the x2 OTA and 10 uA in the S&H OTA, 13 uA more than
  before.
- Cause: start-up at ss_cold took 997 ns, one clock from the 1000 ns limit, against 797 ns before the
  degenerated bottom sources; the S&H output common mode was the last node to settle. A control half
  with half the resistance, and the replica's alike, made it worse (1397 ns, the x2 output common
  mode). Fix: with the CMFB capacitors of 0.15 pF and the faster boosters, `startup` gives 797 ns at
  tt, ss_cold and ff_hot (schematic, commit 0eb3d00); the change that moved it was not isolated.

## x2 and S&H

- Cause: Cr's top closed to vicm again in T1 and T2 while its bottom floated, so the charge that
  `x_in` injected into the bottom when it opened ended up on Cr, and the T3 transfer gained 0.9 %.
  Fix: `x_cri` stays open in T1 and T2 and Cr floats on both plates until T3 (T3 gain 1.0003 at tt).
- Cause: the OTA's CMFB refresh capacitors left its outputs on the rising clock edge, 1 ns before the
  summing side opened, and kicked the x2 output by about 0.33 % just as the S&H sampled it (loop gain
  2.011). Fix: `x2` and `sh` drive the OTA's refresh phase from the clock-high line, so the refresh
  capacitors leave the outputs at mid-phase and the kick settles before the phase ends.
- Cause: with the first OTA (0.51 pF input capacitance a side, 61 to 64 dB at the ends of the swing)
  the parasitic on each summing node was about 0.7 Cx, above the 0.1 Cx that Cex = 2Cx leaves
  uncorrected, and the loop gain missed 0.1 % at ff_hot. Fix: the second OTA (smaller input pair,
  82 dB or more over the swing).
- Cause: P1 did not settle. At ss_cold and 85 C, with the phase generator's 15 ns gap, the summing
  node difference was still 0.09 mV beyond its final value at the end of P1 in the third bit cycle
  (a 0.38 to 0.72 V output step), which Cex, Cer and Cz keep with a weight of 8 Cx; `x2gain` gave
  2.0008 and 2.0023 at -20 and 85 C (ss_cold, schematic, commit a2770ea). The x2 output settled
  linearly with a 28 ns time constant: the summing node error stayed below 14 mV, and the S&H output
  was within 0.15 mV of its end value 60 ns before the end of P1. The CMFB capacitors, 0.25 pF of sense
  and 0.2 pF of refresh a side, were about a third of the x2 output's load. Fix: sense and refresh
  capacitors of 0.15 pF in both OTAs, and n boosters at 6 uA for the hold phase margin (ota_fc and
  bias). `x2gain` (schematic, commit 0eb3d00) then gives 1.9999 and 2.0002 at tt, 2.0004 and 2.0013 at
  ss_cold, 1.9997 and 1.9998 at ff_hot (-20 and 85 C), with `settle_p1` 0.07 % at tt, 0.06 and
  0.21 % at ss_cold, 0.11 and 0.16 % at ff_hot. `power` is 0.970 mW at tt, `noise.input_uv`
  391 uV at ss_cold, 454 uV at tt and 566 uV at ff_hot. Attempts, loop gain at ss_cold and 85 C
  (`x2gain` deck cut to its first two conversions, schematic):

  | change | gain | hold phase margin at ff_hot |
  |---|---|---|
  | none | 2.00230 | 62.3 deg |
  | CMFB capacitors of 0.1 pF | 2.00098 | 58.95 deg |
  | same, S&H OTA on 4 of 13 bias fingers, x2 OTA on 9 (5 and 8 before) | 2.00144 | |
  | 0.1 pF and boosters at 4 uA | 2.00098 | 60.2 deg |
  | 0.15 pF and boosters at 4 uA | 2.00133 | 62.7 deg |
  | 0.15 pF, n boosters at 6 uA, p at 2 uA (this design) | 2.00125 | 67.7 deg |

  The S&H OTA on less current held X later in P1 and P2, and the boosters changed the gain by less
  than 1e-5: P1 is set by the x2 output's load, not by a booster doublet. Earlier attempts, before
  the 15 ns gap: a 180 uA tail with the input pair at L = 0.35 um gave 2.0011 at ss_cold but 57.9 deg
  of hold phase margin at ff_hot; smaller CMFB refresh switches took the kick that the bench's
  refresh lines put into its last sample from 0.31 to 0.12 mV.
- Cause: the whole-converter offset with mismatch reached 4.75 LSB at ff_hot (limit 4). In P2, Cz
  corrects only Cx's share of the transfer error, and the reset in P3 leaves Cp's share to P4, so
  about (Cr + Cp)/Cx of the OTA offset reached each residue. Fix: the P2 error capacitor Cer of 4
  units a side, across both summing nodes in P1 and on its own node in P2. With 5 mV forced into the
  x2 OTA, `x2gain` finds 0.45 mV of offset in the bit cycles with correction on against 22.1 mV with
  it off at tt and -20 C (ratio 49), and a ratio of 18 or more at every corner and both temperatures;
  without Cer the same bench gives 7.1 mV against 22.1 mV (ratio 3.1). The `offset` bench with 8
  samples gives -1.31 to 1.06 LSB at tt (sigma 0.91 LSB), against -3.37 to 3.90 LSB (sigma 3.0 LSB)
  on commit 0945b34 without Cer, -2.11 to 1.29 LSB at ff_hot and -0.92 to 0.85 LSB at ss_cold
  (schematic, commit a684331).
- Cause: Cer over-corrected the loop gain where P1 had not settled. At the end of P1 the x2 output is
  still about 0.4 % short of its final value and the summing node some 50 uV beyond its own
  (tt, 85 C, third bit cycle of `x2gain`, a 0.36 to 0.72 V step), and each error capacitor keeps that
  excess: it weighs 2(Cex + Cer) + Cz + Cp, 24 units with Cer against 16 without, and Cer loads P1
  with 16 more units a side (four times its value, as Cex loads it with 24). `x2gain` at ss_cold and
  85 C gave 2.0044 with 4 units, 2.0029 with 2 and 2.0020 with 1, against 2.0011 before Cer (the sign-off run of commit 0ab4d80) and a limit of 2.002.
  Any Cer that cancels the offset costs the same weight, so the fix is a P1 that settles (P1
  settling, above). With it the corrected gain is closer to 2 than the uncorrected at tt and ff_hot
  (`gain_error_ratio` 1.7 to 3.6), but not at ss_cold, where the uncorrected gain is within 0.0005 of
  2 (ratio 0.42 and 0.35 at -20 and 85 C, schematic, commit 0eb3d00).
  Fix: Cf keeps its bottom plate on the x2 output in T3 and P4, with its top at vicm, and carries
  that output into P1; Cdx drops from 6 to 3 units, since Cf holding X gives the other -X of the
  dry run. Before, Cf came into P1 empty, pulled the output towards zero, and left about
  2X - d·VR to settle; now the output starts P1 where P4 left it and moves by X - d·VR, and the P1
  node loses 3 units. `x2gain` at ss_cold then gives 2.0000 and 1.99981 at -20 and 85 C against
  1.99984 and 1.99955 uncorrected (`gain_error_ratio` 5.3 and 2.3, schematic, `signoff sim` of commit
  57038e7), and the extracted core 1.99942 to 1.99967 over the three corners and both temperatures
  (`signoff run signoff/x2_core.toml` of that commit), where it gave 2.00248 at ss_cold and 85 C
  before. Runs of the `x2gain` deck of commit 19a473f at ss_cold and 85 C, on copies changed one
  way at a time, gave the loop gain below (uncorrected 1.99955 on the schematic, 1.99973 extracted):

  | change | schematic | extracted |
  |---|---|---|
  | none | 2.00107 | 2.00248 |
  | x2 OTA currents 10 % higher (0.5 uA more into its reference) | 2.00073 | |
  | CMFB sense and refresh capacitors of 0.1 pF | 2.00078 | 2.00197 |
  | same, 0.075 pF | 2.00064 | 2.00172 |
  | S&H OTA currents 30 % higher | 2.00097 | |
  | x2 OTA on 9 bias fingers, S&H OTA on 4, CMFB capacitors 0.1 pF | | 2.00151 |
  | input pair 300 um wide (offset ratio 20.9 against 58.2) | 2.00051 | |
  | Cf holds the output into P1, Cdx of 3 units (this design) | 1.99981 | 1.99978 |

  Every other change costs power at tt, hold phase margin at ff_hot (above) or offset correction.

- Cause: the offset spread. Over 30 mismatch samples three standard deviations about the mean
  reached 5.55 LSB at ff_hot and 4.14 LSB at tt (limit 4; 3.23 at ss_cold), while each of the
  eight samples that the `offset` row holds passed. With 2 mV in series with one OTA input and no
  mismatch, the x2 OTA's offset reached the input at 1.14 times and the S&H OTA's at 1.04 times
  (`offset` deck at ff_hot, x2_core extracted), against a standard deviation of 1.65 and 1.53 mV
  for the OTAs themselves (100 samples at ff_hot, each amplifier in the `ota_gain` deck's servo
  loop). Of the x2 share, T3 left Cp·Ue on the first residue (about +0.75) and each bit cycle
  (Cr + Cp - Cer)·Ue (+0.39), and the two add at the input; the S&H hold left its node parasitic,
  2·Cp/Cs of the S&H OTA's offset. The drawn summing node (Cp near 2.2 units) made both shares larger
  than the schematic had. Fix: Cer takes the node error across the nodes in T1 beside Cex, floats in
  T2 and returns it in T3, which leaves (Cp - Cer)·Ue on the first residue (x2 share -0.23), and Cey
  of 4 units with the S&H node's wire load estimate at 0.1 pF (S&H share 0.63). Three standard
  deviations about the mean of 30 samples are then 1.90, 1.99 and 2.55 LSB at tt, ss_cold and
  ff_hot (standard deviation 0.63, 0.64 and 0.80 LSB). The noise estimate rose from 533 to 576 uV
  at ff_hot (T1 from 160 to 206 uV) and `loopgain_error` from 0.0181 to 0.0196 % there (limit
  0.02 %), and the T3 transfer gain rose by up to 0.2 % (ss_cold, 85 C), since T1 holds 16 more units
  a side and Cer keeps what T1 has not settled. Attempts, `signoff sim` of the `offset` bench with 30
  samples at ff_hot, x2_core extracted, on copies of commit 109eddb changed as listed:

  | change | standard deviation | mean - 3 sigma, mean + 3 sigma | other rows |
  |---|---|---|---|
  | none | 1.70 LSB | -4.63, 5.55 LSB | |
  | input pair of regular-Vt pMOS (the kit's 5.9 mV um against 10.9 for low Vt) | 1.57 LSB | -4.99, 4.44 LSB | x2 OTA offset 1.0 mV, but the x2 summing node 536 fF against 389 fF and `offset_ratio` 10.4 at ss_cold |
  | Cer in T3, Cey of 5 units, S&H wire load 0.1 pF | 0.24 LSB | -0.77, 0.64 LSB | `gain_ratio` 0.92 at ss_cold and -20 C: the S&H dry run's unsettled error, returned with 2·Cey, raised the corrected gain to 2.0002 |
  | Cer in T3, Cey of 4 units, S&H wire load 0.1 pF (this design) | 0.80 LSB | -2.24, 2.55 LSB | `gain_ratio` 1.39 at ss_cold and -20 C |

- Cause: with correction off the decode kept every error capacitor off the summing nodes. In the S&H
  dry run (T2, P3) Csd was then alone around the OTA with the node's parasitic, and the loop had
  2.2 deg of phase margin at ss_cold, 10.2 at tt and 15.6 at ff_hot; the S&H hold with correction off
  had 25.5 deg in P2 and the x2 OTA in T1 49.2 deg, both at ss_cold (`stability` over every decoded
  configuration, commit b1a2e1e). Fix: with correction off the error capacitors load the nodes as
  with it on and return no charge. Cex and Cer are across the x2 nodes in T1 and go to vicm on both
  plates in T2, Cer takes Cer·u1 on one plate in P1 and gives back Cer·u2 in P2, and Cey is across
  the S&H nodes in the dry run and on the node in the hold, with its plate a at vicm between. The
  least differential margin is then 87.8 deg (S&H dry run, ff_hot). The uncorrected loop gain lies
  1.9e-4 to 3.1e-4 further below 2 (1.99905 at ff_hot and 85 C, from 1.99935), as the loaded nodes
  add their share, and `gain_ratio` rises to 2.18 or more.
- Cause: the S&H OTA's common-mode loop crossed unity near 40 MHz with 39.3 deg at ff_hot wherever
  its outputs carried only the CMFB capacitors: in the phases that short them (T0, T1, T3, P4) and
  in the dry run. Above 20 MHz the loop loses some 40 deg, near the cascode boosters' doublet,
  which sits lower in the S&H OTA at 5/8 of the current. Fix: four units of 0.25 pF from each S&H
  output to vssa. The least common-mode margin is then 54.1 deg, the x2 OTA's in its reset phases
  at ff_hot. The load slows the S&H's dry run, whose unsettled error Cey returns: the corrected loop
  gain at ss_cold and 85 C rose from 2.00009 to 2.00024. Attempts, `stability` at ff_hot on copies of
  commit 3db51ae's cells without the load (T0, T2 and P1 in both modes), least S&H common-mode margin, and `x2gain`
  at ss_cold and 85 C:

  | change | margin | corrected gain |
  |---|---|---|
  | none | 39.3 deg | 2.00009 |
  | 0.15, 0.3 or 0.5 pF from the CMFB control node to vssa | 40.0, 40.2, 41.5 deg | |
  | one unit on each output | 39.2 deg | 2.00012 |
  | two units | 44.4 deg | 2.00014 |
  | three units | 51.6 deg | 2.00018 |
  | four units (this design) | above 54.8 deg | 2.00024 |

- Open: `x2gain`'s CMFB refresh lines end 2 ns before its summing-side lines open, and the refresh
  switches kick the S&H output by about 0.14 mV (tt, 85 C) just before Cx samples it; in the phase
  generator both edges follow the rising clock edge within a gate delay. The bench's gain figure
  carries that kick.
- The hold droop of `x2gain` is printed in two parts: `droop_settle_lsb`, five times the S&H output's
  motion over the last 40 ns of P2, is settling (0.5 to 1.1 LSB), and `droop_leak_lsb`, the floating
  plates of Cz, Cex and Cey, is below 1e-4 LSB at every corner, at the simulator's voltage tolerance.
  On the extracted core the same figure is 0.4 to 1.4 LSB. There the voltage across a floating plate
  moves when neighbouring tracks switch while its charge stays, so the figure reads that coupling and
  not leakage; the schematic, without the coupling, shows no loss of charge.

- Cause: at the crossing of ff, 1.9 V and 85 C with resistors and capacitors high the corrected
  loop gain is 2.00048 against 1.99969 uncorrected, so `gain_ratio` is 0.66 and the stretch row
  (0.02 %) is missed (`BENCHES=x2gain make crossings`, commit f428c8a). The OTA's gain is highest
  there (87.6 dB), so the uncorrected error is small. On a copy of the `x2gain` deck with every time
  doubled, a 2.5 MHz clock, the corrected gain there is 2.00001 at both temperatures (`gain_ratio` 61
  at 85 C) and the T3 gain 0.99992, so the over-correction is what the 200 ns phases leave unsettled
  and the error capacitors return. `settle_p1`, the x2 output's remaining error in P1, is 2.5e-4 there
  against 7.1e-4 at ff_hot and 2.7e-4 with the longer phases, so it is not the x2 P1; the S&H dry
  run, which the S&H output load and Cey's weight move (below), is the likelier source. Commit
  8561523 gave 2.00031 against 1.99979 there (0.67; 0.79 at -20 C), so the miss is older than Cer
  in T1 and T3. Attempts, `x2gain` at that crossing and 85 C on copies of commit f428c8a:

  | change | corrected, uncorrected gain | `gain_ratio` | cost |
  |---|---|---|---|
  | none | 2.00048, 1.99969 | 0.66 | |
  | no S&H output load | 2.00035, 1.99967 | 0.95 | S&H common-mode margin 39.3 deg at ff_hot (table above) |
  | two units of S&H output load | 2.00040, 1.99967 | 0.83 | S&H common-mode margin 44.4 deg at ff_hot (table above) |
  | Cey of 3 units | 2.00033, 1.99970 | 0.92 | the S&H OTA's offset reaches the input as 2·(Cs + Cp - Cey)/Cs, about 1.3 times, not 0.6 |

  None reaches 1. A faster S&H needs OTA current, and `power` is 0.979 of 1 mW, so the crossing stays
  a pending item.

## cmp_sa and phasegen

- Cause: the first comparator fed its NAND latch straight from the latch nodes, whose gate load then
  depended on the held state, and the comparator stuck (0.1 V gave q = 1 against a 0.2 V threshold).
  Fix: equal inverters between the regenerative core and the NOR latch.
- Cause: with 10 kOhm on the threshold taps and no capacitance, kickback pulled the threshold below
  50 mV, and with 100 Ohm it rose above 250 mV. Fix: a 0.5 pF MIM capacitor on each threshold input.
- Cause: the first gap RC was driven from the weak long-L early-delay inverter, and the signal lines
  opened 10 ns after the clock. Fix: the gap RC is driven from the clock inverter.
- Cause: an hvt pMOS in the early-delay inverter put its trip point near 0.45 V and the signal-side
  blank 2.1 ns after the clock. Fix: a regular-Vt pMOS keeps the trip point near mid-rail.
- Cause: at ff_hot with low resistors and capacitors, summing lines opened only 0.97 ns before
  signal lines. Fix: the early-delay capacitor grown from 5 to 6 um a side.

## Sequencer and integration

- Cause: the phase generator's signal-side blank rises 1.5 to 2.4 ns after the clock, and a request
  that changes earlier can close a new signal-side line while the old one is still closed. The
  sequencer's flow could not hold its outputs inside a window of 2.5 to 5 ns after the clock across
  the slow and fast Liberty corners (hold slack -1.7 ns). Fix: the sequencer runs on the phase
  generator's request clock, the clock delayed past both blanks, and the gap grew to about 10 ns;
  the flow then only holds the requests to 6 ns after that clock.
- Cause: the request clock toggles in sleep, and its first RC of 0.13 pF drew 1.2 uA with the clock
  running. Fix: a long resistor and a 25 fF capacitor for the same delay (0.46 uA for the whole phase
  generator at ff_hot).
- Cause: with XSPICE devices present ngspice sets trtol to 1, and the trapezoidal integration then
  gave the whole converter 0.5 % excess input-transfer gain (codes 2 to 3 LSB high near full scale).
  Fix: the whole-converter benches use gear integration with `xtrtol=7`, which matches a run at
  reltol 1e-4 within 0.05 LSB at half its cost.
- Cause: in a routed build with the test mode, the decision registers' enable (`ph_in | ph_rt`)
  shared a buffered net of fanout 19 with the request decode, and the latest request change at the
  slow Liberty corner rose to 5.13 ns. Fix: the decision registers take their enable from a flip-flop
  of their own, and the phases are flip-flops decoded one clock ahead (4.26 ns).
- Cause: the three test-mode frames of `make testmode` at tt give a loop gain of 2.00034, 0.035 %
  above `x2gain_core`'s 1.99963. A least-squares fit to the converter's own S&H residues in the same
  run gives 1.99995, so the block bench's behavioural line drivers account for 0.016 % and the
  estimator for the rest: with G, R and c free, three noise-free frames fix the three unknowns
  exactly, and the loop's departure from the linear recursion (the d = 0 cycles fit 1.99992, the
  d = ±1 cycles 2.00000) goes whole into G. Not mended: the estimate stays listed.

## Loop-gain routine

- Cause: a fit of each conversion on its own let G trade against the spread that the noise leaves
  (+0.0095 % of bias at 30 conversions an input, +0.026 % at 1 mV). Fix: the fit takes the mean of each
  input's block.
- Cause: a residue bound of 3 sigma a conversion rejected 8 of 200 good streams of the model. Fix: the
  bound is 6 sigma times G^k.
- Cause: a 0.99 VR input leaves no room for the offset with correction off (about 4.4 times the x2
  OTA offset). Fix: the known inputs stay within 0.98 VR less the offset limit.
- Cause: frames were found by their start bits alone, so a frame two bits short whose parity was
  even took the two idle zeros after it for its last pair and its parity and was read as whole.
  Fix: frames are found by the spacing of their start bits, 90 bits, one frame a test conversion;
  a one where the idle must be, or a start bit off that spacing, fails the stream.
- Cause: a single frame in reversed decision order inside a good stream passed at 4 of 1200
  positions and moved G by up to 0.005 % (model at the tt parameters of the `model` bench of commit
  856a93f, eight seeded streams of 150 conversions, each frame reversed in turn). The residue check
  already bounds every residue of every frame on its own; each reversal that passed is itself a
  conversion of a value within 6 sigma of its input, every decision on the right side of the model's
  thresholds, so no check of the frame can tell it from a good one. Not mended: the parity does not
  see the order of the bits, and a check word that does would change the frame.

## Model

- Cause: the loop-gain circuit fed the references through 50 Ohm with no decoupling, where the
  converter's benches use 100 Ohm and 10 nF, so the ladder current and each step's droop lowered VR
  differently; the transistor codes ran 0.6 LSB above the model at +0.75 V and `agree` gave 1 LSB at
  tt and ss_cold. Fix: the model's loop deck decouples and feeds the references as the converter's
  bench does (reference scale 0.99849 at tt, from 0.99928).
- Cause: the T3 transfer, measured at +-90 mV alone, missed its bow of about 0.6 mV at +-0.75 V at
  ss_cold (`agree` 32 against the model's 31). Fix: a deck of its own runs T3 at -0.75, 0 and +0.75 V,
  and the model takes x0 = gi vin + bi vin^2 + ci. The bow sets the INL at ss_cold (0.47 LSB).
- Cause: the inputs were read at the pins behind the 1 kOhm at the end of T0, 1.2 mV off the source at
  ff_hot, and the thresholds at the latch's edge, which holds the strobe's kickback. Fix: inputs are
  read at the source, thresholds 1 ns before the strobe, less half a 2 mV step.
- Cause: under the planted reference fault the loop-gain routine refused every trial (R of 0.5), the
  model bench exited with an error, and the fault check found no SNDR figure to fail. Fix: a loop that
  the routine refuses leaves its own row without a figure and the model's rows still print.
- Cause: the routine's fit takes the input as linear, so the T3 bow at ss_cold (1.06e-3 per volt)
  goes into G and biases the estimate by 0.053 %, against a spread of 0.013 %. Not mended: the row
  `loopgain_error` holds the rms of bias and spread and stays listed; a fourth known input, or the
  bow fitted as a fourth unknown, could take it out (not tried).
- Cause: the SNDR took the bin it was told as the sine and every other bin as noise, so a coherent
  record told bin 69 gave -90.9 dB and a sine of 67.01 cycles told 67 gave 34.8 dB (the ideal
  quantiser's -0.5 dBFS sine of 4096 samples, `measure.sndr_db` of commit 856a93f). Fix: the SNDR
  fails unless the largest bin is the one told and each bin beside it stands less than 13 dB above
  the mean of the noise bins; the record is a power of two long, for the FFT. The `model` bench at tt
  prints the same figures on commit 856a93f and with the fix (SNDR 58.75 dB, model;
  `signoff sim signoff/arrcyc.toml model --corner tt`).

## Noise estimate

- Cause: with 1 TOhm from each summing node, as in the stability bench, switch leakage pulled the
  nodes to 35 to 180 mV. Fix: 1 GOhm, noiseless.
- Cause: a 10 GOhm servo on the CMFB control node dropped about 0.3 V to leakage. Fix: 100 MOhm,
  noiseless.
- Cause: with only capacitive feedback the amplifiers are open at DC, gmin and source stepping
  failed, and ngspice fell back to a transient operating point in each of the nine analyses. Fix:
  100 GOhm, noiseless, across each amplifier and a gentler servo.
- Cause: a noise analysis whose input source has no AC value stops with "ac input not found". Fix:
  the reference source carries `ac 1`.
- Cause: each of the nine noise analyses solved the operating point of the whole deck again, by gmin
  stepping, about a minute each (9.7 min at tt); at ss_cold one configuration fell back on a
  transient operating point. Fix: the configurations share no device, so one analysis of the sum of
  their probes, each weighted by its input-referred share, gives the whole variance, and two more
  give the T1 and P1 samples; operating points by source stepping. About 1.6 min a corner.
- Cause: source stepping with 100 GOhm across each amplifier fell back on a transient operating
  point at ss_cold in all four analyses. Fix: 1 GOhm, which moves the feedback's pole to about
  100 Hz, far below the 265 kHz where the integration starts.
- Cause: nodesets on each amplifier's fold nodes, cascode gates, tail, top and bias nodes started
  Newton's direct iteration only with the exact values of one corner; with rounded values every
  configuration but T0 still went to gmin stepping. Fix: source stepping with 1 GOhm across the
  amplifiers, as below, and no nodesets.
- Cause: the estimate counted a predictive sample and its correction as independent, flicker noise
  included, and erred high. Fix: each configuration integrated from 265 kHz, where the weight
  |1 - exp(-jωT)|^2 of a pair 600 ns apart reaches 1.
- Cause: Cer takes twice the x2 OTA's input noise in P1 and returns it in P2, as Cex does in P4. Fix:
  Cer in the P1 and P2 configurations, its P1 charge in the P1 probe at 4/3 of Cx.

## x2_core layout

The layout is drawn by `layout/x2_core.py` (`make layout`); the figures below are `signoff extract`
and `signoff run signoff/x2_core.toml --only drc,lvs,pex` results on commit 236c139, and `convert` at tt
with the extracted core in `signoff/arrcyc.toml`.

- Cause: the MOS function drew the diffusion and contacts but no gate poly, so Magic found no
  transistor and the extraction merged the nets of every switch. Fix: the gate is drawn with the
  diffusion; `signoff extract` then matched in seconds.
- Cause: on wide devices the mcon column (0.36 um pitch) ran past the li strip drawn for the licon
  column (0.34 um pitch), 172 times (ct.4). Fix: the li strip covers both columns.
- Cause: via2 stacks carried the 0.52 um met3 pad of a via3 stack, and pads on neighbouring tracks
  and trunks came 0.29 um apart (m3.2). Fix: pads sized for each stack.
- Cause: a gate line that drives one switch had a trunk of 0.16 um2 (m3.6). Fix: trunks at least
  0.8 um long.
- Cause: in a trial with larger units and a P2 error capacitor, a via3 pad and a via2 pad on the same
  trunk left a 0.22 um notch (Magic met3.2). Fix: trunks 0.4 um wide and vias on them without pads.
- Cause: the schematic's estimated wire loads are ideal capacitors, which LVS refuses. Fix: removed
  once the layout existed; the extracted netlist carries the wiring.
- Cause: the first layout placed each side-p switch beside its side-n twin in one translated order,
  so the two summing nodes met different neighbours in the summing-side channel: gn took 0.86 fF
  from `x_cxg` against 0.47 fF on gp, and about 0.4 fF more from each other closing line. With that
  core extracted, `convert` at tt gave codes 4 to 6 LSB high (966, 164, 530 against 960, 160, 524;
  limit 4 LSB); the same run with every parasitic capacitor of the core removed gave 1 LSB. Fix:
  side n's switches are the mirror image of side p's about the array's axis, and a net shares its
  trunk row with its mirror where their pins lie on either side, so each line now loads gp and gn
  alike; `convert` at tt then gave 961, 159 and 525 (1 LSB), as did a run of it with every parasitic
  capacitor averaged with its mirror image. The array and the channel under it stay asymmetric (up
  to 25 fF between mirror top-plate nets), as the common centroid needs each side on both halves of
  the array; the run without averaging shows that this costs no code.
- Cause: in that second layout the summing-side switches still sat under the array, so the top
  plates' tracks ran beside and across the bottom plates' tracks and trunks (Cr's top plate took
  2.07 fF from Cx's bottom plate, Cex's plate a 1.84 fF from Cr's bottom plate), and charge coupled
  onto plates that float between phases moved the loop gain: `x2gain` at tt gave 2.00264 at -20 C
  and 2.00317 at 85 C (limit 2.002), against 1.99976 at -20 C with the core's parasitic capacitors
  removed. The first layout, with another track order, had given 1.99904 and 1.99956 there. Fix:
  the summing-side switches are drawn upside down above the array with their own bus, each column's
  bottom-plate tracks lie nearest its plates with a vssa track between them and the top plates'
  tracks, and top-plate tracks run up while bottom-plate tracks run down. No top plate then keeps
  more than 0.5 fF to a signal-side net, and `x2gain` at tt gave 1.99996 at -20 C and 2.00042 at
  85 C.
- Cer (four units a side, plate a on the summing side, four summing-side switches a side like
  Cex's) took one more row of the capacitor table; the array grew to 7 by 11 cells inside the ring.
  With it the extracted core over-corrects the loop gain and corrects less of the OTA's offset.
  `x2gain` on the first layout with Cer gave 2.00134 and 2.00321 at tt (-20 and 85 C), 2.00374 and
  2.00762 at ss_cold, and an offset ratio of 9.92 and 8.64 at tt, against 2.00013, 2.00112 and
  73.0, 32.7 on the schematic at tt (commit 236c139, without estimated wire loads). The summing node
  carried 289 fF of wiring in P2 (gp with the top plates of Cx, Cr, Cz and Cer, to every other net),
  where the schematic estimated 23 fF; 213 fF of it was coupling to other top plates along
  neighbouring tracks and trunks. Fix in part: top-plate tracks 1.2 um apart and their
  trunks 1.6 um apart (232 fF): 2.00121 and an offset ratio of 12.3 at tt and -20 C, 2.00306 and
  10.35 at tt and 85 C. `convert` at tt with this core gave 960, 159 and 524 (1 LSB).
- Cause: in `signoff run signoff/x2_core.toml` of commit 236c139 the extracted loop gain with Cer is
  2.00121 and 2.00306 at tt, 2.00351 and 2.00736 at ss_cold, 2.00038 and 2.0011 at ff_hot (-20
  and 85 C; limit 1.998 to 2.002), and the offset ratio 9.92 and 8.57 at ff_hot (the models
  configuration asks 10). The layout carries the summing node's wiring that the error capacitors
  must now be sized for.
  Fix: P1 made to settle, the layout unchanged (Cf holds the output into P1, see x2 and S&H); the
  extracted loop gain is then 1.99942 to 1.99967 and the offset ratio 11.3 or more (`signoff run
  signoff/x2_core.toml` of commit 57038e7), and the models configuration simulates the extracted core.
- Cause: the planted fault `uncrossed_cx_p2`, with the models configuration simulating the extracted
  core, is built by `make layout`, and the script refused its netlist ("switch between cxp_b and shp
  is not one nMOS or one gate"): it grouped a switch's devices by their two terminals, so Cx's P2
  switch wired to shp fell together with Cx's P1 switch to shp, and it paired each side-p switch only with one whose
  both terminals mirror its own. The landing CI of commit a915a87 failed on it. Fix: devices are
  grouped by terminals and control line, and a plate switch whose far end is not mirrored faces the
  switch of the mirrored plate on the same line. The clean netlist draws the same shapes (KLayout's
  LayoutDiff), and `signoff run signoff/arrcyc.toml --only faults` catches the fault at 0.99736.

- Cause: the T3 transfer bowed by 1.06e-3 per volt at ss_cold (about 1e-5 at tt and ff_hot), which
  biased the loop-gain estimate by 0.053 % there (`loopgain_error` 0.0548 %). The bow came from the
  p/n asymmetry of the drawn core's parasitic capacitors, not from the circuit: the `model_input`
  deck at ss_cold on the extraction of commit 856a93f gave 1.06e-3 per volt as it was, 1.4e-5 with
  every coupling averaged with its mirror image, 1.1e-5 with none, -1.9e-4 with only the couplings
  of the summing-side top plates averaged, 6e-4 with only those of the dummies' top plates, and
  1.1e-3 and 0.9e-3 with only those of gp and gn or of the signal-side nets (ngspice runs of the
  sign-off's own deck on edited copies of the extracted netlist). Fix: the core drawn again as its
  own mirror image, below. The bow at ss_cold is then 2.6e-5 per volt and `loopgain_error` 0.0127,
  0.0146 and 0.0181 % at ss_cold, tt and ff_hot (`model` bench, commit ad4f3bf).
- The core is now placed by a written matrix of group letters, 7 by 11 units inside the ring, side
  n the mirror image of side p about a centre column of dummies. Every 3-unit group has one unit in
  each of the three columns next to the centre, Cex and Cer fill the next two, every group's p and
  n centroids lie on the centre cell, and no Cx unit lies next to a Cz unit of its side. The right
  half of the array, its channels and both switch rows are drawn as the mirror image of the left.
  gp and gn run in rows of their own with vssa between them and vicm, and every p/n pair of a bus
  lies in mirrored rows. The extracted p and n totals of every summing-side net agree within
  0.5 fF except Cz's top plate (1.07 fF), gp and gn within 0.24 fF, and `x2gain` gives 2.0000 to
  2.0001 at every corner and temperature (the stretch row met), `gain_ratio` 1.73 or more and an
  offset ratio of 11.4 to 25.4 (commit ad4f3bf). The failures met while it was drawn:
  - Cause: couplings between the top plates of Cx and Cz of one side, side by side in a column's
    channel, raised the corrected gain to 2.0010 at tt (about 5e-5 per fF). Fix: a vssa shield
    between them, and the matrix keeps their units apart.
  - Cause: a vssa shield beside every summing-side track took the coupling out but loaded the
    summing node in P2 with 479 fF against 332 fF on the earlier core, and the offset ratio fell to
    8.6 at ff_hot and 85 C. Halving the capacitance to vssa of any group of plates moves neither gain
    by more than 3e-5 but raises the offset ratio, so the load to vssa sets the offset correction.
    Fix: shields only across the sides, between the dummies' and the working plates (their
    couplings also weaken the offset correction: offset ratio 9.1 with them, 11.2 without), and
    between Cx and Cz; summing-side tracks at 1.0 um pitch; each side's summing-side tracks in
    their bus next to one another.
  - Cause: with Cz, Cr and Cx side by side in one bus block, the corrected gain ended 0.8e-4 to
    2.5e-4 above 2, while at -20 C the uncorrected one lay within 0.4e-4 to 1.5e-4 of it, and
    `gain_ratio` fell to 0.22 at tt. With every plate-to-plate coupling removed the same core gave
    1.99998 and 1.9998 at tt and -20 C, and with only those of Cr's top plate removed 1.99986 and
    1.99966: Cr's top plate, 5.4 fF to each of Cx's and Cz's, raised both gains by about 3e-4. Fix:
    Cx and Cr in bus blocks of their own, Cz with the error capacitors (`gain_ratio` 1.73 at tt and
    -20 C).
  - Cause: a bus with the p rows, a shield and the n rows mirrored loaded the n rows with up to 16 fF
    more, all of it crossings, because each net's pins cross the trunks between its row and its
    pins' side. Fix: the pins of a net and its mirror image run to the farther of their two rows.
  - Cause: the columns took the widths of their channels, so the matrix's centroids moved by
    0.4 um. Fix: every channel but the ring's has the widest one's width.
  - Cause: the planted fault's patch and the centroid test's planted case were written against the
    earlier script and no longer applied. Fix: both renewed on the present script.
  The core measures 331.0 by 253.7 um (251.0 by 227.3 before). The project test `test_layout`
  traces each capacitor unit of the built GDS to its labelled nets and fails when a group's count
  differs from the netlist's or its p and n centroids lie more than 1 um apart; a copy of the script
  with one Cx unit of each side swapped in the matrix draws a layout that passes DRC and LVS and
  fails the test at 38.8 um.

## Benches

- Cause: `phasegen_tb`, its requests now from the sequencer, raised en before the first request
  clock, so the sequencer's state stayed unknown and no phase ever opened. Fix: en is seen low at one
  request clock first, as in the whole-converter benches, which start from the sleep state.
- Cause: the planted logic fault's patch kept the context of the decode before Cer's lines, and in
  the clean-clone run of commit 42bc251 it no longer applied, which failed the sign-off's fault
  check. Fix: the patch renewed on the present decode; the sequencer's bench then reports 226
  failures in 240 conversions with it.
- Cause: `stability` held lumped copies of P1, P2, P4 and the S&H hold with correction on, each
  summing node with 0.1 pF of parasitic: no S&H dry run, no phase with its outputs shorted and no
  configuration with correction off, while the row holds every feedback configuration. Fix: the
  bench holds the real cores (x2_core extracted) with their switch lines at the sequencer's
  requests of each phase, t0 to p4 in both modes and both refresh states, which `arrcyc.lines`
  writes from the RTL into `tb/stability_lines.spice`. Each OTA's differential loop, where it has
  feedback, and its common-mode loop are broken between the cascodes and the loads by voltage and
  current injection, and `arrcyc.margins` combines the two; a missing record fails. On commit
  b1a2e1e it found 2.2 deg (S&H dry run with correction off, ss_cold) and 39.3 deg common mode (S&H,
  ff_hot). It takes about 9 minutes a corner, 200 operating points by source stepping, against
  under one for the lumped bench.
- Cause: in that bench the summing nodes and the CMFB control nodes took their operating point from
  servos behind 1 Gohm and 1 F, open over the sweep. Source stepping failed in 42 to 131 of the 232
  operating points a corner, and ngspice's transient fallback, 10 us long, left the summing nodes
  0.25 to 0.76 V from vicm and the output common modes up to 95 mV from vcm (tt). Fix: servos through
  1 Mohm and 10 Mohm with no filter, the common-mode one of 1 V/V about the replica's control level,
  a transient fallback of 200 us, and a check of each configuration's operating point in
  `arrcyc.margins` (output common modes within 10 mV of vcm, summing nodes within 20 mV of vicm).
  Every operating point then lies within 1.1 mV of its level (tt, ss_cold, ff_hot). A servo of
  8 V/V with the 10 us fallback left several points 100 to 200 mV off, and with the CMFB path it
  resonated near 56 kHz, where the unwrapped phase gave -75 deg for the x2 OTA's common-mode loop.
- Cause: `stability` held the CMFB refresh capacitors on the OTA outputs, the state of the first half
  of each phase only; with them off the outputs the S&H hold loop had 58.3 deg at ff_hot with 4 uA
  boosters, which no row saw. Fix: the bench measures both states, and the n boosters run at 6 uA
  (62.96 deg at ff_hot, schematic).
- Cause: `offset` read the whole conversion's code, in quarter-LSB steps, over 10.6 us a sample.
  Fix: it reads the decisions and the S&H residue after two bit cycles (now one, see below)
  and adds the later cycles' share from the last cycle's offset (the estimate and its tail are printed); `wake` reads its first
  and third conversions the same way.
- Cause: the clean-clone run of commit a390556 took 162 CPU-minutes, 76 % of the 212 that the run of
  commit 8bd1004 took on the same machine (`/usr/bin/time`, both from clean clones on the same day),
  against the aim of half. `x2gain` ran in full in both configurations (44 minutes of runs against
  12), and the whole-converter benches took 1.2 to 1.7 times their earlier time. Fix in part:
  `signoff/x2_core.toml` and the typical row run `x2gain_core`, which stops after the two
  conversions that the loop-gain fit reads (1.99963 at tt, as `x2gain` gives), and `offset` and
  `wake` stop after the first bit cycle, which moves no estimate of the 24 offset samples and 3 wake
  runs of commit a390556 by more than 0.006 LSB.
- Cause: looser tolerances for the whole-converter benches (trtol 20 and reltol 2e-3) stayed within
  0.06 LSB of a reltol 1e-4 run in `wake` at tt and cut its time by half, but in the clean-clone run
  of commit 62802fc `convert` at ff_hot gave 766 and 256 for 0.7 V and -0.55 V (960 and 160 ideal),
  `wake` at ff_hot moved by 0.13 LSB, `power` by 0.35 % and `sleep` by 4 %. With mismatch at ff_hot
  they had also moved `offset` samples by 0.26 LSB, against 0.02 LSB at trtol 7. Device bypass
  halved the load time but moved `x2gain`'s loop gain by 1.7e-4. Fix: the whole-converter benches
  keep gear at trtol 7 and the default reltol, and bypass stays off.
- Cause: the whole-converter benches ran at the 2 ns largest step that `.tran 2n` implies, which
  set two thirds of the 36,900 time points of `convert` at tt; the rest fall within 5 ns of a clock
  edge. Fix: steps of up to 10 ns (28,100 points), which moved no first-cycle residue by more than
  0.015 LSB, and reltol 2e-3 where a reltol 1e-4 run showed it harmless: `convert` and `sweep`, which
  read only codes (19,100 points at ff_hot, the same codes at every corner), `wake` (within 0.002 LSB
  of the reltol 1e-4 run at ff_hot) and `power` (0.01 %). `offset` keeps the default reltol: at ff_hot
  reltol 2e-3 moved samples by up to 0.076 LSB from a reltol 1e-4 run, against 0.017 LSB at the
  default. Steps of 10 ns moved `x2gain`'s loop gain by 4e-5, so that bench keeps 2 ns.
- The extracted core costs no time against the schematic one (`offset` at tt, sample 1, run side by
  side: 88 and 87 s), while the same deck took 69 to 107 s at other times of the day, so CPU-minutes
  compared across runs carry about a quarter of uncertainty.
- Cause: `offset` took 16,800 to 17,300 Newton iterations a sample at ff_hot, a quarter of its time
  steps rejected and a third of the iterations spent in the 1.3 us before the conversion, where the
  phase generator blanks every line at each clock edge of the wake as in a conversion. The wake can't
  be replaced by a settled start: the sequencer needs en low at one request clock, keeps pd high until
  the next and then counts five wake clocks, so the analog level sleeps until 300 ns whatever state it
  starts from. On variants of the deck of commit 856a93f, a charge tolerance (chgtol) of 1e-13 over
  the whole run halved the iterations but moved samples by up to 0.125 LSB at ff_hot, since the steps
  set how a switch's channel charge splits as it opens; chgtol 2e-14 or 3e-14 and trtol 10 still moved
  the most sensitive sample by 0.029 to 0.033 LSB and device bypass moved one by 0.038 LSB, while a
  largest step of 20 or 50 ns, itl4 30, abstol 1e-10, reltol 1e-2 in the loosened spans below, or
  saving only the vectors that the figure reads changed the iterations by 2 % or less. Fix: the deck
  runs the wake, to 1.25 us, and the held residue, from 2.95 us, at chgtol 1e-11, and T3 and the first
  bit cycle between at the default, by stop and resume in its control block. The iterations fell to
  two thirds at each corner (0.66 to 0.67), and every sample moved by at most 0.0010 LSB at ff_hot,
  0.0020 at tt and 0.0023 at ss_cold (schematic, x2_core extracted; `signoff sim signoff/arrcyc.toml
  offset --corner CORNER -j 2` on commits 856a93f and 7153559). Run side by side with the earlier deck
  on the same samples, under a load that varied, a sample took 0.63 CPU-minutes at ff_hot against
  0.79, 0.70 at tt against 1.01, and 0.82 at ss_cold against 1.12 (user and system time of each
  ngspice run of those decks). `wake`, whose shared deck now skips its `run` only where a deck has run
  the transient itself, gives -0.007801 LSB at tt on both commits.
