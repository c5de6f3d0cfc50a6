arrcyc offset: zero differential input, whole converter on transistors
.include $ROOT/tb/arrcyc.spice
.include $ROOT/tb/sources.spice
.include $ROOT/cells/arrcyc_analog.spice
.include $ROOT/cells/x2.spice
.include $ROOT/cells/sh.spice

.param enable = 250n
.param stop = 10.6u
vinp vsp 0 0.9
vinn vsn 0 0.9
.include $ROOT/tb/converter.spice
.end
