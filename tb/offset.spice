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

* wake and held residue at a loose charge tolerance
* keep the default from 1.25 to 2.95 us: switches open there on the charges that the figure reads,
* and a charge floor of 1e-13 over the whole run moved samples by up to 0.13 lsb
.control
option chgtol=1e-11
stop when time gt 1.25e-6
run
delete all
option chgtol=1e-14
stop when time gt 2.95e-6
resume
delete all
option chgtol=1e-11
resume
set ran
.endc
.include $ROOT/tb/converter.spice
.end
