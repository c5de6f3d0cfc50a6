arrcyc offset: zero differential input, whole converter on transistors, the first bit cycle
.include $ROOT/tb/arrcyc.spice
.include $ROOT/tb/sequencer.spice
.include $ROOT/tb/sources.spice
.include $ROOT/cells/arrcyc_analog.spice
.include $ROOT/cells/x2.spice
.include $ROOT/cells/sh.spice

.param enable = 250n
* the conversion starts at 1.3 us; t3 and the first bit cycle end at 2.9 us, and the s&h holds that
* cycle's residue until 3.3 us
.param stop = 3.35u
vinp vsp 0 0.9
vinn vsn 0 0.9
.include $ROOT/tb/converter.spice
.end
