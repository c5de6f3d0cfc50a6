arrcyc offset: zero differential input, whole converter on transistors, the first three bit cycles
.include $ROOT/tb/arrcyc.spice
.include $ROOT/tb/sources.spice
.include $ROOT/cells/arrcyc_analog.spice
.include $ROOT/cells/x2.spice
.include $ROOT/cells/sh.spice

.param enable = 250n
* the conversion starts at 1.3 us; t3 and three bit cycles end at 4.5 us, and the s&h holds the third
* residue until 4.9 us
.param stop = 4.95u
vinp vsp 0 0.9
vinn vsn 0 0.9
.include $ROOT/tb/converter.spice
.end
