model_cmp: thresholds of both comparators for the model

vdd vdda 0 {vdd}
vss vssa 0 0

* each comparator on its own rising ramp, 2 mV a strobe across 160 to 240 mV from its threshold's
* side, common mode 0.9 V, loaded by the s&h sampling capacitor; a threshold outside the ramp leaves
* the measure empty and fails the run
vhp hps 0 pwl(0 0.98 1u 0.98 9u 1.02)
vhn hns 0 pwl(0 0.82 1u 0.82 9u 0.78)
rhp hps hp 1k
rhn hns hn 1k
xchp hp vssa sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xchn hn vssa sky130_fd_pr__cap_mim_m3_1 w=19 l=19
vlp lps 0 pwl(0 0.78 1u 0.78 9u 0.82)
vln lns 0 pwl(0 1.02 1u 1.02 9u 0.98)
rlp lps lp 1k
rln lns ln 1k
xclp lp vssa sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xcln ln vssa sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* threshold taps 1.0/0.8 V, ladder source resistance
vthh th 0 1.0
vthl tl 0 0.8
rthh th vth_hi 10k
rthl tl vth_lo 10k

* strobe from the falling clock edge to the next rising edge
vstb stbs 0 pulse(0 {vdd} 100n 0.5n 0.5n 99.5n 200n)
rstb stbs stb 500
vpd pd 0 0

xdh vdda vssa hp hn vth_hi vth_lo stb pd dh dhb cmp_sa
xdl vdda vssa lp ln vth_lo vth_hi stb pd dl dlb cmp_sa

* sequencer inputs
cdh dh 0 5f
cdhb dhb 0 5f
cdl dl 0 5f
cdlb dlb 0 5f

.control
set num_threads=1
save v(hp) v(hn) v(lp) v(ln) v(dh) v(dl) v(stb)
tran 0.5n 9.2u
let vh = v(hp)-v(hn)
let vl = v(lp)-v(ln)

* the input is read 1 ns before the strobe that flips the output, ahead of its kickback; that first
* decision above the threshold is up to one step of 2 mV past it, so half a step is taken back
meas tran th when v(dh)=0.9 rise=1 from=1u to=9.2u
meas tran tl when v(dl)=0.9 rise=1 from=1u to=9.2u
let sh = 100n+200n*floor((th-100n)/200n)-1n
let sl = 100n+200n*floor((tl-100n)/200n)-1n
meas tran vth find vh at=$&sh
meas tran vtl find vl at=$&sl
let high_mv = 1000*vth-1
let low_mv = 1000*vtl-1
echo "threshold_high_mv = $&high_mv"
echo "threshold_low_mv = $&low_mv"
wrdata cmp.dat vh vl v(dh) v(dl) v(stb)
.endc
.end
