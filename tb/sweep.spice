arrcyc sweep: five dc inputs across +-0.75 V, whole converter on transistors
.include $ROOT/tb/arrcyc.spice
.include $ROOT/tb/sequencer.spice
.include $ROOT/tb/sources.spice
.include $ROOT/cells/arrcyc_analog.spice
.include $ROOT/cells/x2.spice
.include $ROOT/cells/sh.spice

* conversions start every 10 us from 1.3 us; each input changes in the closing reset
.param enable = 250n
.param stop = 50.6u
vinp vsp 0 pwl(0 0.53 10.6u 0.53 10.7u 0.715 20.6u 0.715 20.7u 0.9015 30.6u 0.9015 30.7u 1.09 40.6u 1.09 40.7u 1.2725)
vinn vsn 0 pwl(0 1.27 10.6u 1.27 10.7u 1.085 20.6u 1.085 20.7u 0.8985 30.6u 0.8985 30.7u 0.71 40.6u 0.71 40.7u 0.5275)
* codes alone are read here: reltol 2e-3 keeps them, and the first residues within 0.04 LSB
.option reltol=2e-3
.include $ROOT/tb/converter.spice
.end
