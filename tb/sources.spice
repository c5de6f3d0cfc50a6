.subckt sources vddd vrefp vrefn vcm ibias clk

* references through 100 ohm with bench decoupling
vrefp_source refp_s 0 1.1
rrefp refp_s vrefp 100
crefp vrefp 0 10n
vrefn_source refn_s 0 0.7
rrefn refn_s vrefn 100
crefn vrefn 0 10n
vcm_source cm_s 0 0.9
rcm cm_s vcm 100
ccm vcm 0 10n

* bias current into the ip
ibias_source 0 ibias 10u

* 5 mhz clock, 1 ns edges, through 50 ohm
vclock clock_s 0 pulse(0 {vddd} 100n 1n 1n 99n 200n)
rclock clock_s clk 50
.ends
