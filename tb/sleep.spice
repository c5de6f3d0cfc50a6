arrcyc sleep: analog supply current with enable low and the clock running, whole converter on transistors
.include $ROOT/tb/arrcyc.spice
.include $ROOT/tb/sequencer.spice
.include $ROOT/tb/sources.spice
.include $ROOT/cells/arrcyc_analog.spice
.include $ROOT/cells/x2.spice
.include $ROOT/cells/sh.spice

.param enable = 1
.param stop = 3u
vinp vsp 0 1.25
vinn vsn 0 0.55
.include $ROOT/tb/converter.spice

.control
meas tran idd avg i(vdda) from=1u to=3u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
