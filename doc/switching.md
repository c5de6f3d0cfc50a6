# Switching scheme

The converter's switched-capacitor loop is two fully differential blocks, the x2 block and the
sample-and-hold (S&H), each around one `ota_fc`. The sequencer decodes its one-hot phase requests into
the switch lines below, one request a line. The phase generator blanks every line for the non-overlap
gap after each rising clock edge (11.5 ns at tt, 9.1 ns at ff_hot, 14.9 ns at ss_cold), set by a kit
resistor and capacitor, and then opens the requested ones. Summing-side lines (nMOS switches at vicm,
one polarity) open at least 1 ns before signal-side lines (transmission gates, both polarities, the
complement named with a trailing `_b`).

A request must change inside the gap, after the signal-side blank has risen, or a new signal-side line
can close while the old one is still closed, and it must change before the gap ends, or the old phase
opens again. The sequencer is therefore clocked by the phase generator's request clock `rck`, the
clock delayed past both blanks (4.1 ns at tt, 2.9 ns at ff_hot, 5.9 ns at ss_cold); the window from
`rck` to the end of the gap is 9.8, 8.1 and 12.5 ns. `rck` is taken ahead of the pd gate, so the
sequencer sees `en` in sleep. The sequencer's flow holds its requests to 6 ns after `rck`, and the
routed sequencer's latest request change is 4.26 ns after `rck` at the slow Liberty corner and 1.21 ns
at the fast one (`make seq_flow` on the sequencer with the test mode, commit 2e0bbe7; 5.37 and 1.71 ns
before it). The benches delay every request by 5.4 ns, a bound on that figure, so the requests change
2.4 ns or more before the gap ends at every corner. The other times are schematic figures of
`phasegen_tb`, whose requests come from the sequencer, in the clean-clone run of commit 42bc251.

## Phases

| request | phase | x2 block | S&H |
|---|---|---|---|
| `ph_rst` | reset | every capacitor reset, output shorted, CMFB precharge | same |
| `ph_trk` | T0 | Cr and the dummy Cd1 track vin; node reset | reset |
| `ph_xi` | T1 | dry run of Cr to Cx on Cd1 and Cf; Cex and Cer take Ue1 | dummy Csd samples the x2 output |
| `ph_hi` | T2 | node reset; Cr, Cex and Cer hold | dry run of hold on Csd; Cey take Ue1 |
| `ph_in` | T3 | Cr to Cx in feedback, Cex and Cer add their charge; Cf takes the output | Cs samples the x2 output |
| `ph_xp` | P1 | dry run of P2 on Cdx, Cd1, Cd2 and Cf, which starts from the output it took; Cex and Cer take Ue1; Cz takes Ue1; Cx samples +X | holds X, Cey add their charge |
| `ph_db` | P2 | Cx bottom from +X to -X, Cr steps by -d VR, charge into Cz, Cer adds its charge | holds X; Csd samples the x2 output |
| `ph_hp` | P3 | node and Cx reset; Cz and Cex float; Cer reset | dry run of hold on Csd; Cey take Ue1 |
| `ph_rt` | P4 | Cx in feedback, Cz returns its charge, Cex add theirs; Cf takes the output | Cs samples the x2 output |

## Capacitors (each side)

| capacitor | units of 0.25 pF | role |
|---|---|---|
| Cr | 3 | input and reference |
| Cx | 3 | sampling and, in T3 and P4, feedback |
| Cz | 3 | P2 feedback, charge store |
| Cex | 6 | x2 error capacitor, plate a on the own node, plate b on the other node in T1 and P1 |
| Cer | 4 | P2 error capacitor for Cr and the summing-node parasitic Cp, and in T3 for Cp, plate a on the own node in T1, T3, P1 and P2, plate b on the other node in T1 and P1 |
| Cf | 3 | dummy feedback in T1 and P1; takes the output in T3 and P4 and keeps it into P1 |
| Cdx | 3 | dummy for the -X step of Cx in P1; Cf, holding X, gives the other -X |
| Cd1, Cd2 | 3 each | dummies for the reference step of Cr in P1 (Cd1 also holds vin for T1) |
| Cs | 3 | S&H sampling and flip-around |
| Cey | 4 | S&H error capacitor for Cs and most of the summing-node parasitic |
| Csd | 3 | S&H dummy |
| Cl | 4 | S&H output load, for the common-mode loop in the phases that leave the outputs light |

## Lines

Phases are written T0 to T3 and P1 to P4 as above, R for `ph_rst`; `corr`, `rp` (d = +1) and `rn`
(d = -1) come from the sequencer. Side p is given; side n is its mirror, with vinp, shp, vrefp and gp
swapped for vinn, shn, vrefn and gn.

| line | kind | closed in | switch (side p) |
|---|---|---|---|
| `x_rst` | summing | R T0 T2 P3 | gp to vicm |
| `x_cxg` | summing | T3 P2 P4 | Cx top to gp |
| `x_cxi` | summing | R T0 T1 T2 P1 P3 | Cx top to vicm |
| `x_crg` | summing | T3 P2 | Cr top to gp |
| `x_cri` | summing | R T0 P1 P3 P4 | Cr top to vicm |
| `x_czg` | summing | P1·corr P2 P4 | Cz top to gp |
| `x_czi` | summing | R T0 T1 T2 T3 P1·!corr | Cz top to vicm |
| `x_cea` | summing | T1 (T3 P1 P4)·corr | Cex plate a to gp |
| `x_ceai` | summing | R T0, not `x_cea`·!corr | Cex plate a to vicm |
| `x_cex` | summing | T1 P1·corr | Cex plate b to gn |
| `x_cebi` | summing | not `x_cex` | Cex plate b to vicm |
| `x_cera` | summing | T1 P1 P2 T3·corr | Cer plate a to gp |
| `x_cerai` | summing | not `x_cera` and not T2·corr | Cer plate a to vicm |
| `x_cerx` | summing | T1 P1·corr | Cer plate b to gn |
| `x_cerbi` | summing | not `x_cerx` | Cer plate b to vicm |
| `x_dfg` | summing | T1 P1 | Cf and Cd1 tops to gp |
| `x_dfi` | summing | not `x_dfg` | Cf and Cd1 tops to vicm |
| `x_dxg` | summing | P1 | Cdx and Cd2 tops to gp |
| `x_dxi` | summing | not `x_dxg` | Cdx and Cd2 tops to vicm |
| `x_cx_s` | signal | P1 | Cx bottom to shp; Cdx bottom to shn |
| `x_cx_n` | signal | P2 | Cx bottom to shn |
| `x_cx_o` | signal | T3 P4 | Cx bottom to op |
| `x_cx_c` | signal | R T0 T1 T2 P3 | Cx bottom to vcm |
| `x_in` | signal | T0 | Cr and Cd1 bottoms to vinp |
| `x_cr_c` | signal | R T3 P3 P4 (P1 P2)·!rp·!rn | Cr bottom to vcm |
| `x_cr_h` | signal | P1·rn P2·rp | Cr bottom to vrefp |
| `x_cr_l` | signal | P1·rp P2·rn | Cr bottom to vrefn |
| `x_cz_o` | signal | P2 | Cz bottom to op |
| `x_cz_c` | signal | R T0 T1 T2 T3 P1 P4 | Cz bottom to vcm |
| `x_df_o` | signal | T1 T3 P1 P4 | Cf bottom to op |
| `x_df_c` | signal | not `x_df_o` | Cf bottom to vcm |
| `x_dx_c` | signal | not P1 | Cdx bottom to vcm |
| `x_dr_h` | signal | P1·rp | Cd1, Cd2 bottoms to vrefp |
| `x_dr_l` | signal | P1·rn | Cd1, Cd2 bottoms to vrefn |
| `x_d1_c` | signal | not (T0 or P1·(rp or rn)) | Cd1 bottom to vcm |
| `x_d2_c` | signal | not P1·(rp or rn) | Cd2 bottom to vcm |
| `x_osh` | signal | R T0 T2 P3 | op to on |
| `s_rst` | summing | R T0 T1 T3 P4 | S&H node to vicm |
| `s_csg` | summing | P1 P2 | Cs top to node |
| `s_csi` | summing | not `s_csg` | Cs top to vicm |
| `s_dsg` | summing | T2 P3 | Csd top to node |
| `s_dsi` | summing | not `s_dsg` | Csd top to vicm |
| `s_cea` | summing | T2 P3 P1 P2 | Cey plate a to node |
| `s_ceai` | summing | R T0, not `s_cea`·!corr | Cey plate a to vicm |
| `s_cex` | summing | T2 P3 | Cey plate b to the other node |
| `s_cebi` | summing | not `s_cex` | Cey plate b to vicm |
| `s_cs_x` | signal | T3 P4 | Cs bottom to the x2 output |
| `s_cs_o` | signal | P1 P2 | Cs bottom to the S&H output |
| `s_cs_c` | signal | R T0 T1 T2 P3 | Cs bottom to vcm |
| `s_ds_x` | signal | T1 P2 | Csd bottom to the x2 output |
| `s_ds_o` | signal | T2 P3 | Csd bottom to the S&H output |
| `s_ds_c` | signal | R T0 T3 P1 P4 | Csd bottom to vcm |
| `s_osh` | signal | R T0 T1 T3 P4 | S&H outputs shorted |
| `pre` | signal | R | CMFB precharge in both OTAs |

The decode of the requests is written in the sequencer. Two benches write the lines again: `x2gain`
as behavioural sources through 1 kOhm and `phasegen_tb` as held request waveforms, and the noise bench
holds them for each configuration. `x2gain` keeps its sources because the sequencer turns correction
off only at a wake and times each conversion in whole clocks, so its five conversions would take about
26 us with the phase generator on transistors, which alone runs at about 12 s a microsecond
(`phasegen_tb`, ff_hot), against 3.6 minutes for the present 23.6 us.

The phase generator adds `stb` (comparator strobe, high from the falling clock edge to the next rising
edge in T3 and P4, requested on `stb`) and `cma`, `cmb` (CMFB refresh, clock high and clock low with a
gap at each edge, both polarities). With pd high every line is low and the clock is gated at the first
gate.

## Charge addition

The equations are written for side p and for the differential part, in which side n is the mirror of
side p. u is the summing-node voltage against vicm, which holds the OTA input offset and the error of
the finite gain (u = Vos - o/A for an output o); o is the x2 output and X the S&H output against vcm,
r the voltage of Cr's bottom plate against vcm, Cp the parasitic of the summing node. A number after
a symbol names the phase at whose end it is taken. Each equation is the charge on the plates that
are on gp in the later phase, which stays what it was at the end of the earlier one.

In P1 Cx samples X with its top at vicm, Cr's top is at vicm, Cz has its top on gp and its bottom at vcm,
and Cex and Cer are across gp and gn, so that each takes twice the node error. The dummies run P2 on
the OTA, so that u1 is close to the u of P2. Cf took the output o4 in P4 (o3 in T3) with its top at
vicm and keeps its bottom on op into P1; Cdx goes from vcm to -X and Cd1, Cd2 from vcm to rd, the
level that Cr takes in P2. Leaving out the terms in u,

    Cf·o1 = Cf·o4 + Cdx·X - (Cd1 + Cd2)·rd

and with o4 = X (the S&H took o4 as X), Cdx = Cf = Cz, Cd1 + Cd2 = 2·Cr and rd = (r2 - r1)/2 this is
the o2 of P2 below. The output starts P1 at o4 and moves by X - d·VR, where an empty Cf would first pull
it towards zero and leave about 2X - d·VR to settle, so the part of the P1 step that grows with X,
which sets the loop gain's error, is halved. The dry run needs o1 close to o2 only through
the finite gain: a difference of 1 % in o1 moves u1 by 1 % of o2/A. Cer's plate a stays on gp into P2
while its plate b goes to vicm; P2 is then

    Cx·(u2 + X) + Cr·(u2 - r2) + Cz·(u2 - o2) + Cer·u2 + Cp·u2
        = -Cx·X - Cr·r1 + Cz·u1 + 2·Cer·u1 + Cp·u1

    Cz·o2 = 2·Cx·X - Cr·(r2 - r1) + (Cx + Cr + Cz + Cer + Cp)·u2 - (Cz + 2·Cer + Cp)·u1

In P3 the node is reset and Cx with it; Cz floats with Cz·(u2 - o2) on its top plate and Cex's plate a
with 2·Cex·u1; Cer goes to vicm on both plates. In P4 Cx is in feedback, Cz's bottom is at vcm and
Cex's plate b at vicm:

    Cx·(u4 - o4) + Cz·u4 + Cex·u4 + Cp·u4 = Cz·(u2 - o2) + 2·Cex·u1

    Cx·o4 = Cz·o2 + (Cx + Cz + Cex + Cp)·u4 - Cz·u2 - 2·Cex·u1

With u1 = u2 = u4 = Ue the two give

    Cx·o4 = 2·Cx·X - Cr·(r2 - r1) + (2·Cx + Cr + Cp - Cex - Cer)·Ue

Cex = 2Cx cancels the shares of Cx and Cz, and Cer = Cr + Cp the share of Cr, which P2 leaves, and
that of Cp, which the reset in P3 leaves to P4. Without Cer the error of each bit cycle is
(Cr + Cp)·Ue, about (Cr + Cp)/Cx of the OTA offset in each residue. On the drawn core Cp is about 2.2
units, so the 4 units of Cer leave (Cr + Cp - Cer)·Ue, about 0.4 of the x2 OTA's offset, in each
cycle: with 5 mV forced into that OTA `x2gain` finds 24.5 mV of offset in the bit cycles with
correction off and 2.1 mV with it on (ff_hot, 85 C, x2_core extracted, clean-clone run of commit
f428c8a). With correction off a cycle leaves (2·Cx + Cr + Cz + Cp)·Ue (see below), so the two
figures put Cp at 2.7 and 2.3 units there. Cer's plate a goes to vicm
after P2 rather than floating as Cex's does: Cer has no charge to keep beyond P2, and a plate held
at vicm does not leak and starts every T1 and P1 from zero charge.

The cancellation holds for the parts of u that are equal in P1, P2 and P4, the offset and the error
of the finite gain. What P1 has not settled at its end stays in u1 and weighs 2·(Cex + Cer) + Cz + Cp
against Cx + Cr + Cer + Cp on u2 and Cx + Cz + Cex + Cp on u4, so it over-corrects the loop gain; Cer
raises that weight from 16 to 24 units. A capacitor across both nodes loads each node with twice its
value for a differential step, and each node carries one plate of each side's capacitor, so Cer loads
P1 with 4·Cer = 16 more units a side. The P1 node then holds Cf, Cz, Cd1, Cd2, Cdx, Cp and 4·Cex +
4·Cer, about 57.2 units with Cp of 2.2, and runs at a feedback factor of 3/57.2 = 0.052. What is
left unsettled at the end of P1 is in proportion to the step that the output takes there. In P4 and T3
Cf adds 0.75 pF to the output load, where the feedback factor in P4 is about 0.21 with correction on
and 0.37 with it off.

With correction off the error capacitors still load the nodes, so that each amplifier keeps the
feedback factor of the corrected phase, but return no charge. Cex and Cer are across the nodes in T1
and go to vicm on both plates in T2; in the bit cycles Cer's plate a is on gp in P1 and P2 with its
plate b at vicm, so that it takes Cer·u1 and gives back Cer·u2, and Cex stays at vicm. Cey is across
the S&H nodes in its dry run and on its node in the hold, and its plate a goes to vicm between the
two. Cz's top is at vicm in P1. The error of each bit cycle is then (2·Cx + Cr + Cz + Cp)·Ue, 4.6 to
4.9 times the x2 OTA's offset on the drawn core, and the S&H hold leaves (Cs + Cey + Cp)·Ue.

T0 to T3 are P4 with Cr in place of Cz: Cr tracks vin in T0 with its top at vicm, Cex and Cer take
2·Ue in T1, the node is reset in T2 while their plates a float, and T3 gives

    Cx·o3 = Cr·vin + (Cx + Cr + Cex + Cer + Cp)·u3 - 2·(Cex + Cer)·u1

which leaves (Cp - Cer)·Ue on the first residue. The first residue's error and the bit cycles' add
at the input, since the cycles' offset c reaches it as c·(1/2 + 1/4 + ...) = c. The x2 OTA's offset
therefore reaches the input as (Cp - Cer)/Cx + (Cr + Cp - Cer)/Cx of it, about -0.6 + 0.4 with Cp of
2.2 units. Without Cer in T3 the first term is Cp/Cx, about +0.7, and the two add to 1.1 instead of
cancelling in part.

In the S&H hold Cs is flipped around with its top on the node, Cey's plate a returns the charge it
took across the nodes in the dry run, and Cp is the node's parasitic, mostly the OTA's input:

    Cs·o = Cs·x + (Cs + Cey + Cp)·u - 2·Cey·u1

which leaves (Cs + Cp - Cey)·Ue on the held residue. Cp is about 1.9 units (the OTA's input and
the 0.1 pF wire load estimate of the node), and Cey is 4 units, so the hold leaves about 0.9 units.
The held residue X enters the x2 block twice in each cycle (+X in P1, -X in P2), so the S&H OTA's
offset reaches the input as 2·(Cs + Cp - Cey)/Cs of it, about 0.6. A fifth unit would cancel it
but over-corrects the loop gain: in the dry run each node carries 4·Cey across the nodes, and what
the dry run has not settled at its end Cey returns with a weight of 2·Cey.
