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

Run: `signoff run signoff/arrcyc.toml` of commit 8561523, 2026-12-23.

| row | limit | tt | ss_cold | ff_hot | margin | from |
|---|---|---|---|---|---|---|
| arrcyc: residue_gain | 1.998 to 2.002 | 2.0001 to 2.0001 | 2 to 2.0001 | 2 to 2 | 0.00186 | schematic, x2_core extracted |
| arrcyc: offset | -4 to 4 LSB | -0.49 to 2.398 | -0.4701 to 1.793 | -0.5019 to 3.549 | 0.451 | schematic, x2_core extracted |
| arrcyc: wake | -2 to 2 LSB | -0.03454 | -0.01475 | -0.003556 | 1.9655 | schematic, x2_core extracted |
| arrcyc: power | at most 1 mW | 0.97935 |  |  | 0.020646 | schematic, x2_core extracted |
| arrcyc: sleep_current | at most 2 uA |  |  | 0.70501 | 1.295 | schematic, x2_core extracted |
| arrcyc: sndr | at least 56 dB | 58.65 | 59.15 | 57.74 | 1.74 | model, x2_core extracted |
| arrcyc: inl | at most 1 LSB | 0.0352 | 0.03502 | 0.02675 | 0.9648 | model, x2_core extracted |
| arrcyc: missing_codes | at most 0 | 0 | 0 | 0 | 0 | model, x2_core extracted |
| arrcyc: model_agreement | at most 1 LSB | 0 | 0 | 0 | 1 | model, x2_core extracted |
| arrcyc: function_tt | at most 4 LSB | 1 |  |  | 3 | schematic, x2_core extracted |
| arrcyc: function | at most 4 LSB | 1 | 1 | 1 | 3 | schematic, x2_core extracted |
| arrcyc: stability | at least 60 deg | 69.413 | 73.346 | 62.956 | 2.9559 | schematic |
| arrcyc: cm_stability | at least 45 deg | 69.509 | 73.374 | 64.602 | 19.602 | schematic |
| arrcyc: startup | at most 1000 ns | 797 | 797 | 797 | 203 | schematic |
| arrcyc: seq_bench | at most 0 | 0 |  |  | 0 | logic (RTL) |
| arrcyc: seq_bench_ran | at least 200 | 240 |  |  | 40 | logic (RTL) |
| arrcyc: seq_reset | at most 0 | 0 |  |  | 0 | logic (RTL) |
| arrcyc: seq_setup_slow | at least 0 ns | 1.5416 |  |  | 1.5416 | logic (RTL) |
| arrcyc: seq_hold_slow | at least 0 ns | 1.2311 |  |  | 1.2311 | logic (RTL) |
| arrcyc: seq_setup_fast | at least 0 ns | 4.5917 |  |  | 4.5917 | logic (RTL) |
| arrcyc: seq_hold_fast | at least 0 ns | 0.2682 |  |  | 0.2682 | logic (RTL) |
| arrcyc: seq_drc | at most 0 | 0 |  |  | 0 | logic (RTL) |
| arrcyc: seq_antenna | at most 0 | 0 |  |  | 0 | logic (RTL) |
| arrcyc: sndr_stretch (stretch) | at least 59 dB | 58.65 | 59.15 | 57.74 | -1.26 | model, x2_core extracted |
| arrcyc: residue_gain_stretch (stretch) | 1.9996 to 2.0004 | 2.0001 to 2.0001 | 2 to 2.0001 | 2 to 2 | 0.00026 | schematic, x2_core extracted |
| arrcyc: seq_leakage (stretch) | reported | 2.7045 |  |  | reported | logic (RTL) |
| arrcyc: seq_power (stretch) | reported | 34.19 |  |  | reported | logic (RTL) |
| arrcyc: switch_ron | at most 10 kOhm | 2.0652 | 3.7417 | 1.5868 | 6.2583 | schematic |
| arrcyc: ota_gain | at least 70 dB | 83.356 | 83.99 | 78.317 | 8.3169 | schematic |
| arrcyc: cmp_threshold | at most 100 mV | 0.14895 to 12.239 | 0.11245 to 11.157 | 0.7137 to 9.1149 | 87.761 | schematic |
| arrcyc: phase_order | at least 1 ns | 1.69 | 2.418 | 1.23 | 0.23 | schematic |
| arrcyc: request_clock | at least 0.3 ns | 2.028 | 3.025 | 1.346 | 1.046 | schematic |
| arrcyc: request_slack | at least 1 ns | 4.001 | 6.699 | 2.369 | 1.369 | schematic |
| arrcyc: request_delay | at most 5.4 ns | 4.2584 |  |  | 1.1416 | logic (RTL) |
| arrcyc: loopgain_error | at most 0.02 % | 0.0146 | 0.0127 | 0.0181 | 0.0019 | model, x2_core extracted |
| arrcyc: gain_ratio | at least 1 | 1.7317 to 2.5071 | 2.3261 to 41.573 | 5.1613 to 85.987 | 0.7317 | schematic, x2_core extracted |
| arrcyc: residue_gain_typical | 1.998 to 2.002 | 2.0001 |  |  | 0.00189 | schematic, x2_core extracted |
| arrcyc: offset_ratio | at least 10 | 14.609 to 18.457 | 18.616 to 25.372 | 11.437 to 13.852 | 1.4371 | schematic, x2_core extracted |
| arrcyc: noise_estimate (stretch) | at most 710 uV | 430.54 | 372.01 | 532.61 | 177.39 | schematic, x2_core extracted |

Run: `signoff run signoff/x2_core.toml` of commit 8561523, 2026-12-23.

| row | limit | tt | ss_cold | ff_hot | margin | from |
|---|---|---|---|---|---|---|
| x2_core: residue_gain | 1.998 to 2.002 | 2.0001 to 2.0001 | 2 to 2.0001 | 2 to 2 | 0.00186 | extracted |

<!-- end of the figures -->

## Plots

The plots are drawn by `make datasheet` from the sign-off run that the figures name.

![model spectrum](model_spectrum.png)

The model's spectrum at ff_hot, the corner of the least SNDR: a −0.5 dBFS sine of 67 cycles in 4,096
conversions, with this corner's parameters and its noise estimate, seeded.

![model linearity](model_linearity.png)

The model's INL and DNL at ss_cold, the corner of the largest INL, end-point, from a noise-free ramp
of 32 steps a code. The bow of the T3 input transfer at ss_cold sets its shape.

![noise estimate](noise.png)

The input-referred noise estimate at each corner, split into the T1 predictive sample, the P1
predictive samples and every other configuration (`noise` bench, an estimate from `.noise`).

![x2_core layout](x2_core_layout.png)

The drawn x2 core: the capacitor array with its ring of dummies, side n the mirror image of side p
about the centre column and every group's p and n centroids on the centre cell, and the switches in
rows above and below it (`make layout_plot`).
