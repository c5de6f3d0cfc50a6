## ota_fc and bias

- Cause: the kit's `mult` on a MOS only scales its mismatch, so a device written as `mult=24` carried the current of one. Fix: every device is written with its total width and `nf` fingers.
- Cause: with all p mirrors at L = 2 um on the one reference diode at `ib`, the gate node carried about 16 pF and settled with a 240 ns time constant at 5 uA, so the output common modes were still off when the precharge ended. Fix: mirrors at L = 1 um and the tail on its own diode (`vtp`) fed from `vbn`.
- Cause: a 5 uA divider with 2 pF on `vicm` (72 kohm source) needed over 1 us to recharge the summing nodes that connect to it in the precharge. Fix: `vicm` is a 3 uA divider buffered by a unity-gain OTA (15 uA tail, 2 pF decoupling) with an nMOS follower a Vgs above the tap that pulls `vicm` up only when it is well below it. `vicm` settles within 5 mV about 800 ns after wake in the startup bench, and is 0.43 V (ss_cold), 0.49 V (tt), 0.55 V (ff_hot).
- Cause: the nMOS switch that holds the control node at `vbn` in the precharge injects about 2 mV when it opens, 7 mV at the outputs. Fix: half-size dummy on `pre_b`, and refresh capacitors of 0.2 pF so that each clock removes a fifth of what is left.
- Cause: the unboosted cascodes ran out of headroom at the ends of the +-0.4 V swing, so the DC gain fell from 70 dB at zero output to 63.6 dB (ss_cold) and 61.4 dB (ff_hot). Fix: each cascode has its own booster amplifier, and the fold and top nodes are regulated to kit-resistor references (`refn`, `refp`).
- Cause: the p cascode booster had a regular-Vt pMOS mirror and an nMOS pair near `vdda`, so at ss_cold its output could not go below 0.72 V and the top nodes sat 0.1 V under `refp`. Fix: low-Vt mirror, narrow long nMOS pair (larger Vgs, lower tail node), and p cascodes in their own wells.
- Cause: with a sixth of the bottom current on the control node, the mirror ratios shift with the corner, so the working control voltage sat up to 15 mV below `vbn` (ss_cold) while the precharge holds it at `vbn`; the output common mode then starts 20 to 40 mV off and the refresh removes it slowly. Fix in part: half of the bottom current on the control node, which leaves -6.5 mV (ss_cold), -2.6 mV (tt) and +1.6 mV (ff_hot).
- Cause: the fold and top references are kit-resistor drops of a current scaled from `ib`, so the sample-and-hold OTA (5/8 of the current) runs its fold nodes at about 0.2 V and gets about 9 dB less gain than the x2 OTA. The gain still exceeds 73 dB over the swing.
- Open: the output common modes still need about 1.4 us after enable at ss_cold to come within 5 mV, because of the control-voltage offset above. A precharge value taken from a replica of the balance, instead of `vbn`, is the next step. Larger refresh capacitors (0.5 pF) gained one clock and cost 10 degrees of common-mode phase margin.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| DC gain over +-0.4 V a side, x2 OTA (dB) | 85.0 | 82.2 | 85.2 | ota_gain |
| DC gain over +-0.4 V a side, S&H OTA (dB) | 75.7 | 73.5 | 75.4 | ota_gain |
| input pair gm, x2 OTA (mS) | 0.96 | 1.01 | 0.91 | operating point |
| x2 OTA supply current (uA) | 223 | 209 | 236 | operating point |
| bias supply current from vdda (uA) | 19.5 | 18.3 | 20.5 | operating point |
| phase margin, worst configuration (deg) | 73.4 | 76.5 | 71.1 | stability |
| common-mode phase margin, worst configuration (deg) | 59.0 | 57.2 | 58.2 | stability |
| startup settle (ns) | 797 | 1597 | 797 | startup |

## x2 and S&H

`x2_core` and `sh_core` hold the capacitors and switches of the two blocks, and `x2` and `sh` add one `ota_fc` each. Every capacitor is built from 0.25 pF `cap_mim_m3_1` units (w = l = 11.03 um, which the kit's 0.15 um edge growth brings to 0.25 pF), one instance per unit. Units are named after their capacitor, side and number (`xcx_p1` to `xcx_p3`), so that the common-centroid array maps onto them. The top plate (c0) faces the summing side. On the error capacitors plate a is the top plate, so the bottom plate of Cex and Cey sits on the other summing node only while it takes Ue1 and at vicm otherwise.

| capacitor | units a side | block |
|---|---|---|
| Cr, Cx, Cz | 3 each | x2 |
| Cex | 6 | x2 |
| Cf, Cd1, Cd2 | 3 each | x2 |
| Cdx | 6 | x2 |
| Cs, Cey, Csd | 3 each | S&H |

| switch | devices | Ron at ss, 1.7 V, -20 C |
|---|---|---|
| summing side to a summing node | `nfet_01v8` w = 1, l = 0.15 | about 2 kOhm at 0.5 V |
| summing side to vicm | `nfet_01v8` w = 0.5, l = 0.15 | 5.1 kOhm |
| signal side | `nfet_01v8_lvt` w = 2 and `pfet_01v8_lvt` w = 4, l = 0.35 | 3.7 kOhm worst over 0.4 to 1.4 V |

The floating storage nodes (Cz top in P3, Cex and Cey plate a while they hold, the S&H summing node) touch only regular-Vt nMOS. Wire loads are estimated at 20 fF on each x2 summing node and 40 fF on each x2 output, 15 fF and 30 fF in the S&H. In `x2` and `sh` the OTA's refresh phase is driven from `cma` and its charging phase from `cmb`, the reverse of the pin names, for the reason given below.

### Benches

`tb/switch.spice` sweeps the output short `x_osh` from 0.4 to 1.4 V and holds `x_rst` at vicm, and prints the largest on-resistance of each in kOhm.

`tb/x2gain.spice` drives `x2`, `sh` and `bias` with the switch lines through 1 kOhm, 1 ns edges, a 5 ns gap after each clock edge and the summing side opening 2 ns before the signal side. It runs three conversions of 24 clocks (four reset clocks, T0 to T3, four bit cycles): +90 mV and -90 mV with correction, then +90 mV without. Cycles 1 to 3 run at d = 0 (0.09 to 0.72 V), cycle 4 at d = +1 or -1. The residue X_k is the mean of the S&H output at the ends of P1 and P2, where the x2 samples it. The figures are:

| figure | definition |
|---|---|
| `gain` | least-squares slope of X_{k+1} on X_k with a common offset, six d = 0 pairs of the two corrected conversions |
| `gain_uncorr` | the same over the three pairs of the uncorrected conversion |
| `t3_gain` | (X_0(+) - X_0(-)) / (vin(+) - vin(-)) |
| `cm_p4_mv`, `cm_t3_mv` | largest summing-node common mode from vicm, from the closing of the lines to the opening of the summing side |
| `settle_p1` | error left at the end of P1, extrapolated from three samples 20 ns apart, relative to the step |
| `droop_lsb` | largest of Cz and Cex plate a over P3, Cey plate a over P4 and five times the S&H output change over the last 40 ns of P2, referred to the output |

One corner takes about 2 minutes on one thread.

### Results

Schematic, with `ota_fc` and `bias` as they stood in `cells/`, kit corners ss and ff without the res and cap skews.

| corner | gain | gain_uncorr | t3_gain | cm_p4_mv | cm_t3_mv | settle_p1 | droop_lsb | ron_max_kohm |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.99971 | 1.99398 | 1.00034 | 15.1 | 16.6 | 0.0086 | 0.035 | 2.07 |
| ss, 1.7 V, -20 C | 1.99944 | 1.99379 | 1.00005 | 17.9 | 18.6 | 0.0079 | 0.046 | 3.74 |
| ss, 1.7 V, 85 C | 2.00102 | 1.99115 | 1.00092 | 14.0 | 15.9 | 0.0172 | 0.074 | |
| ff, 1.9 V, -20 C | 1.99892 | 1.99513 | 1.00000 | 14.1 | 15.2 | 0.0042 | 0.062 | |
| ff, 1.9 V, 85 C | 2.00050 | 1.99381 | 1.00072 | 11.6 | 14.0 | 0.0109 | 0.039 | 1.59 |

The same deck run through `signoff sim` at the configuration's corners, which add the res and cap skews:

| corner | temp | gain | gain_uncorr | t3_gain | settle_p1 | droop_lsb |
|---|---|---|---|---|---|---|
| tt | -20 C | 1.9988 | 1.9952 | 0.9999 | 0.0042 | 0.047 |
| tt | 85 C | 2.0001 | 1.9935 | 1.0005 | 0.0102 | 0.030 |
| ss_cold | -20 C | 2.0007 | 1.9955 | 1.0006 | 0.0096 | 0.071 |
| ss_cold | 85 C | 2.0032 | 1.9930 | 1.0021 | 0.0226 | 0.143 |
| ff_hot | -20 C | 1.9978 | 1.9942 | 0.9994 | 0.0018 | 0.054 |
| ff_hot | 85 C | 1.9978 | 1.9920 | 0.9994 | 0.0048 | 0.009 |

The specification's 0.1 % is met at tt and at ss_cold and -20 C, and missed at ss_cold and 85 C (+0.16 %) and at ff_hot (-0.11 %). The 0.02 % stretch is met only at tt and 85 C. The summing-node common mode stays within 20 mV of vicm at every corner.

### Failures

- Cause: Cr's top closed to vicm again in T1 and T2 while its bottom floated, so the charge that `x_in` injected into the bottom when it opened ended up on Cr, and T3 gained 0.9 %. Fix: `x_cri` stays open in T1 and T2 (switching table), and Cr floats on both plates until T3. T3 gain went from 1.0089 to 1.0003 at tt.
- Cause: the OTA's refresh capacitors left its outputs on the clock edge, 1 ns before the summing side opened. The refresh gates kicked the x2 output by about 0.33 % of its value just as the S&H sampled it, and the loop gain read 2.011. Fix: `x2` and `sh` drive the refresh phase from the clock-high lines, so the refresh capacitors leave the outputs at mid-phase and the kick settles before the phase ends. The loop gain went to 1.9997 at tt.
- Cause: the first bench started with every line open, so the operating point left every top plate at 0 V, and the first reset pulled vicm to -0.3 V, from which the 45 kOhm `vicm` of `bias` needed microseconds to recover. Fix: the bench's phase windows start open, so the operating point is the reset state. A wake from sleep puts the same load on `vicm` (see the notes on `bias`).

### Open

- Over-correction at ss and 85 C. P1 is left 0.2 % to 2.3 % short at its end, against a budget of 0.1 %. It settles with beta near 0.075 (Cex across the inputs) and follows an S&H output that is itself still settling, so the OTA input still carries a dynamic error when Cex and Cz take Ue1. The error grows with the settling left in P1 and is worst where P1 is slowest.
- Under-correction at ff_hot. The OTA input capacitance is 0.51 pF a side (AC at tt with the outputs held), so Cp is about 0.7 Cx against the 0.1 Cx that Cex = 2Cx leaves uncorrected, and Cr's share in P2 is not corrected either. Both residues scale with 1/A and are largest where the OTA gain falls at the ends of the swing (61 dB at ff_hot). A smaller input pair or a higher OTA gain, or a P2 error capacitor of Cr + Cp charged in P1 (new lines), would remove them.
- The S&H output moves by about 4e-4 of X between the ends of P1 and P2 at tt, because in P1 it settles Cx and Cdx (2.25 pF a side).

## cmp_sa and phasegen

### Comparator

`cmp_sa` is a StrongARM latch with two equal nMOS pairs on one tail (W/L = 4/0.5 each). Side a carries inp and refn, side b carries inn and refp, so the decision q = 1 is taken when inp - inn > refp - refn. At the threshold both sides see the same pair of gate voltages (1.0 V and 0.8 V), so the threshold is 0.2 V whatever the pair's nonlinearity, and only mismatch and kickback move it. The strobe is gated by pd inside the cell. Two equal inverters buffer oa and ob into a NOR latch that holds q and qb through precharge, and pd forces q low and qb high. Each threshold input carries its own 0.5 pF MIM capacitor to vssa.

| figure | ss, 1.7 V, -20 C | tt, 1.8 V, 27 C | ff, 1.9 V, 85 C |
|---|---|---|---|
| threshold, nominal (mV) | 201.0 | 199.8 | 199.3 |
| threshold, mismatch seeds 1 to 4 (mV) | 196.7, 197.0, 194.8, 211.1 | | 209.3, 193.5, 201.3, 201.2 |
| hysteresis, up and down ramp (mV) | 3.0 | 3.9 | 3.4 |
| supply charge per decision (fC) | 91 | 97 | 111 |
| both comparators, strobe every clock (uA) | 0.91 | 0.97 | 1.11 |

The figures come from `tb/cmp_th.spice` (schematic, kit `ss_mm` and `ff_mm` sections for the seeds). The threshold error is below 12 mV against the 100 mV budget. With pd high and the strobe running, both comparators draw 1.1 nA at ff, 1.9 V, 85 C.

### Phase generator

`phasegen` gates clk with pd in its first gate, a NOR2 whose output c1 is high while clk is low. Two enables follow from c1. The summing-side enable falls straight after the rising clk. The signal-side enable falls after an RC delay of about 1.2 ns (kit `res_high_po` and MIM). Both rise together one gap later, timed by a second RC (about 75 kOhm and 0.17 pF) on the inverted clock. Every line is a NAND2 of its request and its enable followed by an inverter. Signal-side lines take `_b` from the NAND output and the line from the inverter. `stb` is `stb_r` ANDed with c1. `cma` and `cmb` come from a NOR pair cross-coupled through their output inverters. With pd high, c1 and the delay nodes are static and every enable is low, so every line is low, every `_b` is high and `cma` and `cmb` are both low. The cell has 352 MOS devices, two resistors and two capacitors.

| figure | ss, 1.7 V, -20 C | tt, 1.8 V, 27 C | ff, 1.9 V, 85 C | ff, 1.9 V, -20 C | ss, 1.7 V, 85 C |
|---|---|---|---|---|---|
| non-overlap gap (ns) | 5.42 | 5.01 | 5.11 | 4.79 | 5.51 |
| summing before signal lines (ns) | 1.38 | 1.26 | 1.14 | 1.22 | 1.28 |
| signal-side blank after rising clk (ns) | 1.98 | 1.68 | 1.48 | 1.50 | 1.81 |
| request edge after that blank (ns) | 0.15 | 0.44 | 0.61 | 0.58 | 0.32 |
| stb rise after falling clk (ns) | 0.78 | 0.48 | 0.34 | 0.36 | 0.66 |
| stb fall after rising clk (ns) | 0.46 | 0.37 | 0.28 | 0.28 | 0.48 |
| operating current (uA) | 10.3 | 11.2 | 13.6 | 12.8 | 10.5 |
| sleep current, clock running (uA) | 0.0002 | 0.0007 | 0.003 | 0.0006 | 0.002 |

The figures come from `tb/phasegen_tb.spice` (schematic). The bench drives the requests through `sky130_fd_sc_hd__buf_1` with edges 2.0 ns after the rising clk, runs R, T0 to T3 and two bit cycles (rp, then rn), and loads each line with eight switch gates. A switch counts as closed from 0.3 vdd on its nMOS gate (or 0.7 vdd on its pMOS gate), which makes the gap a conservative figure. For the early-before-late margin a transmission gate counts as opening at the first of its two gates to cross mid-rail. No line showed a runt above 1 mV during any gap, at any corner.

### Timing that the integrator must keep

- Requests must change after the signal-side blank, which is 2.0 ns after the rising clk at ss, 1.7 V, -20 C. The bench's 2.0 ns edges leave only 0.15 ns there. A later request edge (the sequencer's own clock-to-output delay is larger at ss) is safer, and an earlier one lets a signal-side line close during the gap.
- pd must come from a register on the rising clk like the requests. Because pd rises about 2 ns after that edge, `cma` shows one pulse of about 1.5 ns as the converter enters sleep.
- The comparator inputs need capacitance at the strobe. With inp and inn driven through 1 kOhm and no capacitor, kickback moves the threshold above 250 mV. The bench loads them with 0.75 pF a side (the S&H sampling capacitor in P4 and T3). The threshold taps are held by the cell's own 0.5 pF capacitors, so the threshold stays within 10 mV for a ladder impedance of 1 to 30 kOhm. The ladder must charge 1 pF per tap at wake, which takes about 10 ns at 10 kOhm.
- In a plain ngspice run, `.param MC_MM_SWITCH=1` placed before `.lib ... ss` is overwritten by the section's own `.param MC_MM_SWITCH=0`, and the result then equals the nominal one. The mismatch checks above use the kit's `ss_mm` and `ff_mm` sections.

### Design failures

- The first comparator fed the NAND latch straight from oa and ob. The gate capacitance that each node saw depended on the latch state, and the state it held made the comparator sticky (a 0.1 V input gave q = 1 against a 0.2 V threshold). Equal inverters were placed between the latch core and the SR latch to fix it.
- With 10 kOhm on the threshold taps and no capacitance, kickback pulled the threshold below 50 mV, and with 100 Ohm it rose above 250 mV. A 0.5 pF MIM capacitor on each threshold input of the cell was added to fix it.
- The first gap RC was driven from the early-delay inverter, a weak long-L device, so that node became slow too and the signal lines opened 10 ns after the clk. The gap RC is now driven from the clock inverter `ck`.
- The first early-delay inverter used an hvt pMOS, whose trip point near 0.45 V put the signal-side blank 2.1 ns after the clk. A regular-Vt pMOS now keeps the trip point near mid-rail, and R1 was shortened.
