model_noise: noise of the input sample and of one bit cycle for the model, estimated from .noise of each sampling configuration, since ngspice has no periodic noise analysis
.include tb/noise_circuit.spice

* the input sample holds t0, t1, t3 and the resets of t2; a bit cycle holds p1 to p4 and its s&h
* dry run, each at the residue; the configurations share no device, so their variances add
eh_input h_input 0 value={v(h_t0) + v(h_t1) + v(h_t3) + v(h_p3) + v(h_hp)}
eh_cycle h_cycle 0 value={v(h_p1) + v(h_p2) + v(h_p4) + v(h_p3) + v(h_hp)}

.control
set num_threads=1

* node capacitance a side over cx, as the noise bench weighs it
let cx = 0.75e-12
ac lin 1 10meg 10meg
let kx = 2*imag(1/v(gp_p3,gn_p3))/(2*pi*1e7)/cx
let ksh = 2*imag(1/v(sgp_t3,sgn_t3))/(2*pi*1e7)/cx
alter eh_p33 gain = $&kx
alter eh_p1b gain = $&kx
alter eh_t33 gain = $&ksh
alter eh_p43 gain = $&ksh

* 265 khz to 10 ghz, as the noise bench integrates
noise v(h_input) vrp dec 10 265k 10g 1
let input_uv = 1e6*onoise_total
set input_uv = $&input_uv
noise v(h_cycle) vrp dec 10 265k 10g 1
let cycle_uv = 1e6*onoise_total
echo "input_noise_uv = $input_uv"
echo "cycle_noise_uv = $&cycle_uv"
.endc
.end
