# arrcyc datasheet

arrcyc is a 10-bit cyclic RSD analog-to-digital converter for one column of a CMOS image sensor, in
SKY130. It converts a differential pixel voltage of up to 1.6 Vpp at 100 kS/s from a 5 MHz clock, 50
clocks a conversion, with 1.5 bits resolved in each of ten bit cycles. An x2 block and a
sample-and-hold around two folded-cascode OTAs form a fully differential switched-capacitor loop that
cancels the OTAs' offset and finite gain by charge addition: in a predictive phase each OTA runs the
coming configuration on dummy capacitors while error capacitors take its input error, and in the
working phase they return the charge that the error would have cost. Between rows the converter
sleeps with every bias, common-mode loop and comparator off, and its first conversion after a wake is
as good as the third. A test mode sends the raw decisions of twenty bit cycles on a serial pin, from
which a tester estimates the loop gain at three known DC inputs.

## Pins

| pin | direction | level |
|---|---|---|
| vdda, vssa | supply | 1.7 to 1.9 V, analog blocks and the phase generator |
| vddd, vssd | supply | the sequencer's cells |
| vinp, vinn | in | differential up to ±0.8 V around 0.9 V, each through 1 kOhm |
| vrefp, vrefn, vcm | in | 1.1, 0.7 and 0.9 V; VR = 2 (vrefp - vrefn) = 0.8 V; 1 LSB = 2 VR / 1024 = 1.5625 mV |
| ibias | in | 10 uA sunk by the IP |
| clk | in | 5 MHz |
| en | in | high to convert; low is sleep and sequencer reset, sampled on the sequencer's clock |
| tmode | in | test mode, sampled at the first clock of each conversion |
| code[9:0], done | out | offset binary, valid from the one-clock `done` strobe until the next; held while en is low |
| tdo | out | in a test conversion, its frame of raw decisions, one bit a clock; low otherwise |

Operating range: −20 to 85 °C, supplies 1.7 to 1.9 V, input common mode 0.9 ± 0.1 V.

## Timing

The first conversion starts 5 clocks (1 us) after en is first seen high; the biases, vicm and both
common-mode loops settle in those clocks. en must be low for at least one rising clock edge after the supplies are
up, since it is the sequencer's only reset. With en high from power-up the sequencer can stay idle,
with the analog blocks powered, until en falls. Conversions then follow each other while en is high. An
input beyond ±0.8 V gives code 0 or 1023. When en falls during a conversion, that conversion ends
without `done`, and the next rise of en wakes the converter as from any sleep.

| clock of a conversion | phase |
|---|---|
| 0 | T0: the reference capacitors track the input |
| 1, 2 | T1, T2: predictive phases of the x2 block and the S&H |
| 3 | T3: the input moves to Cx, the S&H samples it, first decision d0 |
| 4 to 43 | ten bit cycles of four clocks (P1 to P4), decision d_k in the P4 of cycle k |
| 44 | RSD sum |
| 45 | `done`, with the new code |
| 46 to 49 | every capacitor reset |

The code is D = sum of d_k 2^(10-k) over the eleven decisions, code = clamp(floor((D + 2048) / 4), 0,
1023). The code register is held while en is low, so the last code can be read while the converter
sleeps between rows. The first rising clock edge that sees en high clears it to 0, and `done` stays
low in sleep. The code is unknown from power-up until that first edge.

## Test mode

A conversion that starts while tmode is high is a test conversion. It runs twenty bit cycles instead
of ten, 90 clocks in all, and sends its frame on tdo. tmode is sampled at the clock edge that starts
T0, so a change during a conversion takes effect with the next one. Correction is off in the test
conversions of a session in which tmode was already high at the first clock that sees en high, and
on in those of any other session. The code and `done` of a test conversion are those of a normal
conversion, taken from d0 to d10.

tdo changes shortly after the rising clock edge and is read at the falling edge of the same clock.
Each decision is sent as the raw outputs of its two comparators, cH of the +VR/4 comparator and then
cL of the −VR/4 one, in thermometer code: 11 is +1, 01 is 0, 00 is −1, and 10 cannot come from a
working pair. Clocks are counted from T0 of the test conversion.

| clock | tdo |
|---|---|
| 0 to 42 | 0 |
| 43 | 1, start bit |
| 44 | correction flag, 1 when correction is on |
| 45 + 2k, k = 0 to 20 | cH of d_k |
| 46 + 2k, k = 0 to 20 | cL of d_k |
| 87 | parity, which makes the number of ones from clock 43 to clock 87 even |
| 88, 89 | 0 |

## Loop-gain procedure

The loop gain G of one bit cycle, the reference scale R and the input-referred offset c follow from
test frames at three known DC inputs, with no histogram. The tester applies −0.308, +0.308 and
+0.720 V (−0.385, +0.385 and +0.9 VR) in turn, records 50 test conversions at each, 150 in all, back to
back with en and tmode held high (about 3 ms), and runs

    python3 -m arrcyc.loopgain FRAMES --inputs=-0.308,0.308,0.72

on the recorded tdo bits, one a clock, the frames 90 clocks apart in blocks of equal size in the order
of the inputs. The routine fits x + c = R · mean(VR Σ d_k G^-(k+1)) to the mean of each block by least
squares and prints the gain, the reference scale and the offset. It refuses a stream whose parity,
pairs, length or start bit is wrong or whose start bits are not 90 clocks apart, and a fit whose
residual exceeds 3 sigma of the noise, whose R is more than 2 % from 1, whose offset exceeds 6.25 mV
(50 mV with correction off), or whose rebuilt residues leave the range, as a stream in reversed
decision order does. The known inputs must lie within 0.98 VR less the offset limit.

The row `loopgain_error` below is the rms error of the estimate at 150 conversions over repeated
runs of the procedure on the model, with each corner's noise: one standard deviation, with the bias.
A single estimate can therefore lie further than 0.02 % from G in a good part of the runs.

## Figures

Each figure gives its value at every corner, its margin to the limit and its source. Rows of
`arrcyc` are the specification's, then its stretch rows and the project's own; `x2_core` is the drawn
core signed off alone. The model's figures take their parameters from block simulations at the same
corner in the same bench. Noise is an estimate from `.noise`.

<!-- figures: generated by python3 -m arrcyc.datasheet, do not edit -->

Run: `signoff run signoff/arrcyc.toml` of commit f428c8a, 2026-12-24.

| row | limit | tt | ss_cold | ff_hot | margin | from |
|---|---|---|---|---|---|---|
| arrcyc: residue_gain | 1.998 to 2.002 | 2.0001 to 2.0003 | 2.0002 to 2.0002 | 2 to 2 | 0.00174 | schematic, x2_core extracted |
| arrcyc: offset | -4 to 4 LSB | -1.035 to 0.5798 | -0.9576 to 0.4792 | -1.323 to 0.845 | 2.677 | schematic, x2_core extracted |
| arrcyc: offset_3sigma | -4 to 4 LSB | -1.8794 to 1.5661 | -2.0419 to 1.6915 | -2.3402 to 2.0919 | 1.6598 | schematic, x2_core extracted |
| arrcyc: wake | -2 to 2 LSB | 0.07632 | 0.03751 | -0.0002618 | 1.9237 | schematic, x2_core extracted |
| arrcyc: power | at most 1 mW | 0.97934 |  |  | 0.020663 | schematic, x2_core extracted |
| arrcyc: sleep_current | at most 2 uA |  |  | 0.70337 | 1.2966 | schematic, x2_core extracted |
| arrcyc: sndr | at least 56 dB | 58.62 | 59.13 | 57.61 | 1.61 | model, x2_core extracted |
| arrcyc: inl | at most 1 LSB | 0.04393 | 0.04266 | 0.02401 | 0.95607 | model, x2_core extracted |
| arrcyc: missing_codes | at most 0 | 0 | 0 | 0 | 0 | model, x2_core extracted |
| arrcyc: model_agreement | at most 1 LSB | 0 | 0 | 0 | 1 | model, x2_core extracted |
| arrcyc: function_tt | at most 4 LSB | 1 |  |  | 3 | schematic, x2_core extracted |
| arrcyc: function | at most 4 LSB | 1 | 1 | 1 | 3 | schematic, x2_core extracted |
| arrcyc: stability | at least 60 deg | 89.15 | 88.36 | 86.99 | 26.99 | schematic, x2_core extracted |
| arrcyc: cm_stability | at least 45 deg | 55.71 | 64.84 | 54.02 | 9.02 | schematic, x2_core extracted |
| arrcyc: startup | at most 1000 ns | 797 | 797 | 797 | 203 | schematic |
| arrcyc: seq_bench | at most 0 | 0 |  |  | 0 | logic (RTL) |
| arrcyc: seq_bench_ran | at least 200 | 240 |  |  | 40 | logic (RTL) |
| arrcyc: seq_reset | at most 0 | 0 |  |  | 0 | logic (RTL) |
| arrcyc: seq_setup_slow | at least 0 ns | 0.6968 |  |  | 0.6968 | logic (RTL) |
| arrcyc: seq_hold_slow | at least 0 ns | 1.2211 |  |  | 1.2211 | logic (RTL) |
| arrcyc: seq_setup_fast | at least 0 ns | 4.3696 |  |  | 4.3696 | logic (RTL) |
| arrcyc: seq_hold_fast | at least 0 ns | 0.2639 |  |  | 0.2639 | logic (RTL) |
| arrcyc: seq_drc | at most 0 | 0 |  |  | 0 | logic (RTL) |
| arrcyc: seq_antenna | at most 0 | 0 |  |  | 0 | logic (RTL) |
| arrcyc: sndr_stretch (stretch) | at least 59 dB | 58.62 | 59.13 | 57.61 | -1.39 | model, x2_core extracted |
| arrcyc: residue_gain_stretch (stretch) | 1.9996 to 2.0004 | 2.0001 to 2.0003 | 2.0002 to 2.0002 | 2 to 2 | 0.00014 | schematic, x2_core extracted |
| arrcyc: seq_leakage (stretch) | reported | 2.6359 |  |  | reported | logic (RTL) |
| arrcyc: seq_power (stretch) | reported | 33.217 |  |  | reported | logic (RTL) |
| arrcyc: switch_ron | at most 10 kOhm | 2.0652 | 3.7417 | 1.5868 | 6.2583 | schematic |
| arrcyc: ota_gain | at least 70 dB | 83.356 | 83.99 | 78.317 | 8.3169 | schematic |
| arrcyc: cmp_threshold | at most 100 mV | 0.14895 to 12.239 | 0.11245 to 11.157 | 0.7137 to 9.1149 | 87.761 | schematic |
| arrcyc: phase_order | at least 1 ns | 1.686 | 2.413 | 1.23 | 0.23 | schematic |
| arrcyc: request_clock | at least 0.3 ns | 2.018 | 3.011 | 1.346 | 1.046 | schematic |
| arrcyc: request_slack | at least 1 ns | 3.956 | 6.079 | 2.369 | 1.369 | schematic |
| arrcyc: request_delay | at most 5.4 ns | 5.1032 |  |  | 0.2968 | logic (RTL) |
| arrcyc: loopgain_error | at most 0.02 % | 0.0153 | 0.0134 | 0.0187 | 0.0013 | model, x2_core extracted |
| arrcyc: gain_ratio | at least 1 | 2.243 to 6.0666 | 2.1774 to 2.354 | 25.128 to 107.52 | 1.1774 | schematic, x2_core extracted |
| arrcyc: residue_gain_typical | 1.998 to 2.002 | 2.0001 |  |  | 0.00186 | schematic, x2_core extracted |
| arrcyc: offset_ratio | at least 10 | 14.623 to 18.501 | 18.519 to 25.405 | 11.447 to 13.876 | 1.447 | schematic, x2_core extracted |
| arrcyc: noise_estimate (stretch) | at most 710 uV | 448.16 | 388.49 | 549.89 | 160.11 | schematic, x2_core extracted |

Run: `signoff run signoff/x2_core.toml` of commit f428c8a, 2026-12-24.

| row | limit | tt | ss_cold | ff_hot | margin | from |
|---|---|---|---|---|---|---|
| x2_core: residue_gain | 1.998 to 2.002 | 2.0001 to 2.0003 | 2.0002 to 2.0002 | 2 to 2 | 0.00174 | extracted |

<!-- end of the figures -->

The offset is untrimmed. Over 30 mismatch samples a corner (`offset_3sigma`; the `offset` row holds
the first eight), whole converter on transistors with x2_core extracted, in the run named above:

| corner | mean (LSB) | standard deviation (LSB) | mean - 3 sigma, mean + 3 sigma (LSB) |
|---|---|---|---|
| tt | -0.157 | 0.574 | -1.88, 1.57 |
| ss_cold | -0.175 | 0.622 | -2.04, 1.69 |
| ff_hot | -0.124 | 0.739 | -2.34, 2.09 |

`stability` and `cm_stability` are the least phase margins of each OTA over every phase that the
sequencer decodes, T0 to P4, with correction on and off and the CMFB refresh capacitors on and off
the outputs. The least differential margin is the S&H OTA's in its dry run (T2 or P3) with
correction off, the least common-mode margin the x2 OTA's in its reset phases (T0 or P3).

## Plots

The plots are drawn by `make datasheet` from the sign-off run that the figures name.

![model spectrum](model_spectrum.png)

The model's spectrum at ff_hot, the corner of the least SNDR: a −0.5 dBFS sine of 67 cycles in 4,096
conversions, with this corner's parameters and its noise estimate, seeded.

![model linearity](model_linearity.png)

The model's INL and DNL at tt, the corner of the largest INL (0.044 LSB, against 0.043 at ss_cold),
end-point, from a noise-free ramp of 32 steps a code.

![noise estimate](noise.png)

The input-referred noise estimate at each corner, split into the T1 predictive sample, the P1
predictive samples and every other configuration (`noise` bench, an estimate from `.noise`).

![x2_core layout](x2_core_layout.png)

The drawn x2 core: the capacitor array with its ring of dummies, side n the mirror image of side p
about the centre column and every group's p and n centroids on the centre cell, and the switches in
rows above and below it (`make layout_plot`).
