current_design arrcyc_seq

set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# decisions settle in the latch half a clock after the strobe edge
set_input_delay [expr $period * 0.5] -clock clk [get_ports {dh dl}]
set_input_delay [expr $period * 0.2] -clock clk [get_ports {en tmode}]

# the clock is the phase generator's request clock, which rises after both blanks;
# requests must settle before the 10 ns gap ends, about 6 ns after this clock
set request_ports [get_ports {pd *_r}]
set_output_delay [expr $period - 6.0] -clock clk $request_ports
set_output_delay -min 0.0 -clock clk $request_ports
set_output_delay [expr $period * 0.2] -clock clk [get_ports {code[*] done tdo}]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
