arrcyc convert: three dc inputs, whole converter on transistors
.include $ROOT/tb/arrcyc.spice
.include $ROOT/tb/sequencer.spice
.include $ROOT/tb/sources.spice
.include $ROOT/cells/arrcyc_analog.spice
.include $ROOT/cells/x2.spice
.include $ROOT/cells/sh.spice

* conversions start at 1.3, 11.3 and 21.3 us; each input changes in the closing reset
.param enable = 250n
.param stop = 30.6u
vinp vsp 0 pwl(0 1.25 10.6u 1.25 10.7u 0.625 20.6u 0.625 20.7u 0.91)
vinn vsn 0 pwl(0 0.55 10.6u 0.55 10.7u 1.175 20.6u 1.175 20.7u 0.89)
* codes alone are read here: reltol 2e-3 keeps them, and the first residues within 0.04 LSB
.option reltol=2e-3
.include $ROOT/tb/converter.spice
.end
