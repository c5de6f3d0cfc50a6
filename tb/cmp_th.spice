cmp_th threshold of the +vr/4 comparator

vdd vdda 0 {vdd}
vss vssa 0 0

* signal ramp 100 to 300 mV and back, common mode 0.9 V, 4 mV a strobe
* the x2 output is loaded by the s&h sampling capacitor during the strobe
vinp sp 0 pwl(0 0.95 1u 0.95 11u 1.05 21u 0.95)
vinn sn 0 pwl(0 0.85 1u 0.85 11u 0.75 21u 0.85)
rinp sp inp 1k
rinn sn inn 1k
xcinp inp vssa sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xcinn inn vssa sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* threshold taps 1.0/0.8 V, ladder source resistance
vthh th 0 1.0
vthl tl 0 0.8
rthh th vth_hi 10k
rthl tl vth_lo 10k

* strobe from the falling clock edge to the next rising edge
vstb stbs 0 pulse(0 {vdd} 100n 0.5n 0.5n 99.5n 200n)
rstb stbs stb 500
vpd pd 0 0

xdh vdda vssa inp inn vth_hi vth_lo stb pd dh dhb cmp_sa
xdl vdda vssa inp inn vth_lo vth_hi stb pd dl dlb cmp_sa

* sequencer inputs
cdh dh 0 5f
cdhb dhb 0 5f
cdl dl 0 5f
cdlb dlb 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(dh) v(dl) v(stb) i(vdd)
tran 0.5n 21u
let vd = v(inp) - v(inn)

meas tran tup when v(dh)=0.9 rise=1 from=1u to=11u
meas tran tdn when v(dh)=0.9 fall=1 from=11u to=21u
meas tran vup find vd at=tup
meas tran vdn find vd at=tdn
let th_mv = 500*(vup + vdn)
let err_mv = abs(th_mv - 200)
let hyst_mv = 1000*(vup - vdn)
echo "th_mv = $&th_mv"
echo "err_mv = $&err_mv"
echo "hyst_mv = $&hyst_mv"

* both comparators decide on each of the 100 strobes
meas tran qsup integ i(vdd) from=1u to=21u
let q_fc = -qsup/200*1e15
let icmp_ua = 2*q_fc*1e-15*5e6*1e6
echo "q_fc = $&q_fc"
echo "icmp_ua = $&icmp_ua"
.endc
.end
