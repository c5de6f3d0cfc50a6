arrcyc power: analog and phase-generator supply over one conversion, whole converter on transistors
.include $ROOT/tb/arrcyc.spice
.include $ROOT/tb/sequencer.spice
.include $ROOT/tb/sources.spice
.include $ROOT/cells/arrcyc_analog.spice
.include $ROOT/cells/x2.spice
.include $ROOT/cells/sh.spice

.param enable = 250n
.param stop = 11.4u
vinp vsp 0 1.25
vinn vsn 0 0.55
* reltol 2e-3 moves the average supply current by 0.01 %
.option reltol=2e-3
.include $ROOT/tb/converter.spice

.control
meas tran idd avg i(vdda) from=1.3u to=11.3u
meas tran supply avg v(vdda) from=1.3u to=11.3u
let power_mw = -idd * supply * 1e3
echo "power_mw = $&power_mw"
.endc
.end
