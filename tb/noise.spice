noise: input-referred noise estimated from .noise of each sampling configuration, since ngspice has no periodic noise analysis
.include tb/noise_circuit.spice

* the sum of every configuration's probe, each weighted by its input-referred share, a bit-cycle event
* by 2^-k for k = 1 to 10: the configurations share no device, so their variances add
.param cyc = {sqrt((1 - 4^(-10))/3)}
.param cyc1 = {sqrt(1 + (1 - 4^(-10))/3)}
eh_all h_all 0 value={v(h_t0) + v(h_t1) + v(h_t3) + cyc*(v(h_p1) + v(h_p2) + v(h_p4)) + cyc1*(v(h_p3) + v(h_hp))}

.control
set num_threads=1

* node capacitance a side over cx (three units of 0.25 pF), the weight of the charge a summing node keeps
let cx = 0.75e-12
ac lin 1 10meg 10meg
let kx = 2*imag(1/v(gp_p3,gn_p3))/(2*pi*1e7)/cx
let ksh = 2*imag(1/v(sgp_t3,sgn_t3))/(2*pi*1e7)/cx
let cp_x2_ff = 1e15*cx*kx
let cp_sh_ff = 1e15*cx*ksh
set cp_x2_ff = $&cp_x2_ff
set cp_sh_ff = $&cp_sh_ff
alter eh_p33 gain = $&kx
alter eh_p1b gain = $&kx
alter eh_t33 gain = $&ksh
alter eh_p43 gain = $&ksh

* input-referred variance, 265 khz to 10 ghz: the whole, then the two predictive samples that lead
noise v(h_all) vrp dec 10 265k 10g 1
let n_all = onoise_total^2
set n_all = $&n_all
noise v(h_t1) vrp dec 10 265k 10g 1
let n_t1 = onoise_total^2
set n_t1 = $&n_t1
noise v(h_p1) vrp dec 10 265k 10g 1
let n_p1 = (1 - 4^(-10))/3*onoise_total^2
set n_p1 = $&n_p1

let input_uv = 1e6*sqrt($n_all)
let t1_uv = 1e6*sqrt($n_t1)
let p1_uv = 1e6*sqrt($n_p1)
let rest_uv = 1e6*sqrt($n_all - $n_t1 - $n_p1)
echo "input_uv = $&input_uv"
echo "t1_uv = $&t1_uv"
echo "p1_uv = $&p1_uv"
echo "rest_uv = $&rest_uv"
echo "cp_x2_ff = $cp_x2_ff"
echo "cp_sh_ff = $cp_sh_ff"
.endc

.end
