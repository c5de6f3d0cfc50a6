vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xsources vddd vrefp vrefn vcm ibias clk sources

* input through 1 kohm
rinp vsp vinp 1k
rinn vsn vinn 1k

* enable after a sleep; the operating point is the sleep state
venable enable_s 0 pwl(0 0 {enable} 0 {enable + 2n} {vddd})
renable enable_s en 1k

* test mode from test_from on; a deck that tests sets test_from after including this file
.param test_from = 1
vtmode tmode_s 0 pwl(0 0 {test_from} 0 {test_from + 2n} {vddd})
rtmode tmode_s tmode 1k

xdut vdda 0 vddd 0 vinp vinn vrefp vrefn vcm ibias clk en tmode
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done tdo arrcyc

* outputs loaded by kit cell inputs
xload9 c9 0 0 vddd vddd load9 sky130_fd_sc_hd__inv_1
xload8 c8 0 0 vddd vddd load8 sky130_fd_sc_hd__inv_1
xload7 c7 0 0 vddd vddd load7 sky130_fd_sc_hd__inv_1
xload6 c6 0 0 vddd vddd load6 sky130_fd_sc_hd__inv_1
xload5 c5 0 0 vddd vddd load5 sky130_fd_sc_hd__inv_1
xload4 c4 0 0 vddd vddd load4 sky130_fd_sc_hd__inv_1
xload3 c3 0 0 vddd vddd load3 sky130_fd_sc_hd__inv_1
xload2 c2 0 0 vddd vddd load2 sky130_fd_sc_hd__inv_1
xload1 c1 0 0 vddd vddd load1 sky130_fd_sc_hd__inv_1
xload0 c0 0 0 vddd vddd load0 sky130_fd_sc_hd__inv_1
xloaddone done 0 0 vddd vddd loaddone sky130_fd_sc_hd__inv_1
xloadtdo tdo 0 0 vddd vddd loadtdo sky130_fd_sc_hd__inv_1

.save v(vsp) v(vsn) v(xdut.x_in_r) v(xdut.stb_r) v(xdut.dh) v(xdut.dl) v(done) v(tdo)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vdda) i(vdda)
+ v(xdut.xanalog.xop) v(xdut.xanalog.xon) v(xdut.xanalog.shp) v(xdut.xanalog.shn)
+ v(xdut.xanalog.xx2.gp) v(xdut.xanalog.xx2.gn) v(xdut.xanalog.xsh.gp) v(xdut.xanalog.xsh.gn)
+ v(xdut.xanalog.vicm) v(xdut.xanalog.x_cxg) v(xdut.xanalog.x_cx_o) v(xdut.xanalog.x_cz_o)
+ v(xdut.xanalog.s_csg) v(xdut.xanalog.stb) v(clk)
* gear with trtol 7 matches a reltol 1e-4 run within 0.05 LSB at half its cost; trapezoidal at the
* trtol of 1 that ngspice sets for xspice devices gave 0.5 % excess input-transfer gain
* steps of up to 10 ns between the edges move no residue by more than 0.015 LSB
.option klu method=gear xtrtol=7
.tran 2n {stop} 0 10n

.control
set wr_singlescale
set wr_vecnames
* run here unless the deck ran the transient in steps of its own
if $?ran = 0
  run
end
let vin = v(vsp) - v(vsn)
let x_in_r = v(xdut.x_in_r)
let stb_r = v(xdut.stb_r)
let dh = v(xdut.dh)
let dl = v(xdut.dl)
let done = v(done)
let c9 = v(c9)
let c8 = v(c8)
let c7 = v(c7)
let c6 = v(c6)
let c5 = v(c5)
let c4 = v(c4)
let c3 = v(c3)
let c2 = v(c2)
let c1 = v(c1)
let c0 = v(c0)
let clk = v(clk)
let tdo = v(tdo)
let sh_out = v(xdut.xanalog.shp) - v(xdut.xanalog.shn)
wrdata record.dat vin x_in_r stb_r dh dl done c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 clk sh_out tdo
let x2_out = v(xdut.xanalog.xop) - v(xdut.xanalog.xon)
let sh_out = v(xdut.xanalog.shp) - v(xdut.xanalog.shn)
let x2_node_cm = (v(xdut.xanalog.xx2.gp) + v(xdut.xanalog.xx2.gn)) / 2
let x2_node_diff = v(xdut.xanalog.xx2.gp) - v(xdut.xanalog.xx2.gn)
let sh_node_cm = (v(xdut.xanalog.xsh.gp) + v(xdut.xanalog.xsh.gn)) / 2
let vicm = v(xdut.xanalog.vicm)
let x_cxg = v(xdut.xanalog.x_cxg)
let x_cx_o = v(xdut.xanalog.x_cx_o)
let x_cz_o = v(xdut.xanalog.x_cz_o)
let s_csg = v(xdut.xanalog.s_csg)
let stb = v(xdut.xanalog.stb)
wrdata wave.dat x2_out sh_out x2_node_cm x2_node_diff sh_node_cm vicm x_cxg x_cx_o x_cz_o s_csg stb
.endc
