arrcyc wake: first conversion after a sleep against the third, 0.7 V, whole converter on transistors
.include $ROOT/tb/arrcyc.spice
.include $ROOT/tb/sequencer.spice
.include $ROOT/tb/sources.spice
.include $ROOT/cells/arrcyc_analog.spice
.include $ROOT/cells/x2.spice
.include $ROOT/cells/sh.spice

* the operating point is the sleep state; enable is seen at 300 ns and conversion 1 starts at 1.3 us
.param enable = 250n
* conversion 3 starts at 21.3 us; t3 and the first bit cycle end at 22.9 us, and the s&h holds that
* cycle's residue until 23.3 us
.param stop = 23.35u
vinp vsp 0 1.25
vinn vsn 0 0.55
* reltol 2e-3 keeps the difference of the two conversions within 0.002 LSB of a reltol 1e-4 run
.option reltol=2e-3
.include $ROOT/tb/converter.spice
.end
