arrcyc testmode: three test conversions at known dc inputs, correction on, frames on tdo
.include $ROOT/tb/arrcyc.spice
.include $ROOT/tb/sequencer.spice
.include $ROOT/tb/sources.spice
.include $ROOT/cells/arrcyc_analog.spice
.include $ROOT/cells/x2.spice
.include $ROOT/cells/sh.spice

* inputs -0.308, 0.308 and 0.72 V; test conversions of 90 clocks start at 1.3, 19.3 and 37.3 us,
* each input changes in the closing reset, and the last frame ends at 54.9 us
.param enable = 250n
.param stop = 55u
vinp vsp 0 pwl(0 0.746 18.2u 0.746 18.3u 1.054 36.2u 1.054 36.3u 1.26)
vinn vsn 0 pwl(0 1.054 18.2u 1.054 18.3u 0.746 36.2u 0.746 36.3u 0.54)
.include $ROOT/tb/converter.spice

* tmode rises after the first clock that sees en high, so correction stays on
.param test_from = 500n
.end
