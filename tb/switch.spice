switch: on-resistance of the signal-side gate and the summing-side switch

* supplies, lines held: output short and summing reset closed, every other switch open
vdd vdda 0 {vdd}
vss vssa 0 0
vhi hi 0 {vdd}
vlo lo 0 0
vcm vcm 0 0.9
vrp vrefp 0 1.1
vrn vrefn 0 0.7
vicm vicm 0 0.5

* output short: 1 mV across x_osh at every level of the signal range
vop op 0 0.9
vdo on op 1m

* summing reset: 1 mV across x_rst at vicm
vdg gp vicm 1m

xdut vdda vssa vcm vcm vcm vcm gp vicm op on vrefp vrefn vcm vicm hi lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo
+ hi lo hi lo hi lo hi lo hi hi lo x2_core

.control
set num_threads=1
dc vop 0.4 1.4 0.01
let ron = 1m/abs(i(vdo))
let rsum = 1m/abs(i(vdg))
let ron_max = vecmax(ron)/1k
let rsum_max = vecmax(rsum)/1k
echo "ron_max_kohm = $&ron_max"
echo "ron_sum_kohm = $&rsum_max"
.endc
.end
