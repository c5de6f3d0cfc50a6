arrcyc agree: three dc inputs vin1 to vin3, given as parameters, whole converter on transistors
.include $ROOT/tb/arrcyc.spice
.include $ROOT/tb/sequencer.spice
.include $ROOT/tb/sources.spice
.include $ROOT/cells/arrcyc_analog.spice
.include $ROOT/cells/x2.spice
.include $ROOT/cells/sh.spice

* conversions start at 1.3, 11.3 and 21.3 us; each input changes in the closing reset
.param enable = 250n
.param stop = 30.6u
vinp vsp 0 pwl(0 {0.9+vin1/2} 10.6u {0.9+vin1/2} 10.7u {0.9+vin2/2} 20.6u {0.9+vin2/2} 20.7u {0.9+vin3/2})
vinn vsn 0 pwl(0 {0.9-vin1/2} 10.6u {0.9-vin1/2} 10.7u {0.9-vin2/2} 20.6u {0.9-vin2/2} 20.7u {0.9-vin3/2})
* codes alone are read here, as in the convert bench
.option reltol=2e-3
.include $ROOT/tb/converter.spice
.end
