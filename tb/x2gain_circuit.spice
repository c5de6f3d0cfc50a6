.include cells/sh.spice
.include cells/bias.spice
.include cells/ota_fc.spice
.include cells/sh_core.spice

.param vx0 = 0.09

* supplies and references
vdd vdda 0 {vdd}
vss vssa 0 0
vpd pd 0 0
vrp vrefp_s 0 1.1
rrp vrefp_s vrefp 50
vrn vrefn_s 0 0.7
rrn vrefn_s vrefn 50
vcm vcm_s 0 0.9
rcm vcm_s vcm 50
iibias vdda ibias 10u
xbias vdda vssa vrefp vrefn ibias pd ibx ibs vicm vth_hi vth_lo bias

* input, +vx0 for the first conversion, -vx0 for the second, +vx0 for the last three
vip vinp_s 0 pwl(0 {0.9+vx0/2} 4.81u {0.9+vx0/2} 4.82u {0.9-vx0/2} 9.61u {0.9-vx0/2} 9.62u {0.9+vx0/2})
vin vinn_s 0 pwl(0 {0.9-vx0/2} 4.81u {0.9-vx0/2} 4.82u {0.9+vx0/2} 9.61u {0.9+vx0/2} 9.62u {0.9-vx0/2})
rip vinp_s vinp 1k
rin vinn_s vinn 1k

* phase windows as the phase generator makes them at ss_cold, its longest gap (phasegen_tb, 14.9 ns):
* summing side open from the edge, signal side 2 ns later, both closed again 15 ns after the edge
* every window starts open, so that the operating point is the reset state with each plate charged
vea ea 0 pulse(1 0 197n 1n 1n 15n 200n)
vla la 0 pulse(1 0 199n 1n 1n 13n 200n)

* slots of one conversion: four resets, t0 to t3, four bit cycles p1 to p4
vr r 0 pulse(1 0 802n 1n 1n 3999n 4.8u)
vt0 t0 0 pulse(0 1 802n 1n 1n 199n 4.8u)
vt1 t1 0 pulse(0 1 1002n 1n 1n 199n 4.8u)
vt2 t2 0 pulse(0 1 1202n 1n 1n 199n 4.8u)
vt3 t3 0 pulse(0 1 1402n 1n 1n 199n 4.8u)
vbit bit 0 pulse(0 1 1602n 1n 1n 3199n 4.8u)
vc1 c1 0 pulse(0 1 2n 1n 1n 199n 800n)
vc2 c2 0 pulse(0 1 202n 1n 1n 199n 800n)
vc3 c3 0 pulse(0 1 402n 1n 1n 199n 800n)
vc4 c4 0 pulse(0 1 602n 1n 1n 199n 800n)
bp1 p1 0 v = v(bit)*v(c1)
bp2 p2 0 v = v(bit)*v(c2)
bp3 p3 0 v = v(bit)*v(c3)
bp4 p4 0 v = v(bit)*v(c4)

* correction off in the third and fourth conversions
vcorr corr 0 pwl(0 1 9.602u 1 9.603u 0 19.202u 0 19.203u 1)

* d = +1, -1, +1, +1, +1 in the fourth cycle of each conversion, else d = 0
vrpl rp 0 pwl(0 0 4002n 0 4003n 1 4402n 1 4403n 0 13602n 0 13603n 1 14002n 1 14003n 0 18402n 0 18403n 1
+ 18802n 1 18803n 0 23202n 0 23203n 1 23602n 1 23603n 0)
vrnl rn 0 pwl(0 0 8802n 0 8803n 1 9202n 1 9203n 0)

* switch lines through 1 kOhm
bx_rst x_rst_d 0 v = {vdd}*v(ea)*(v(r)+v(t0)+v(t2)+v(p3))
rx_rst x_rst_d x_rst 1k
bx_cxg x_cxg_d 0 v = {vdd}*v(ea)*(v(t3)+v(p2)+v(p4))
rx_cxg x_cxg_d x_cxg 1k
bx_cxi x_cxi_d 0 v = {vdd}*v(ea)*(v(r)+v(t0)+v(t1)+v(t2)+v(p1)+v(p3))
rx_cxi x_cxi_d x_cxi 1k
bx_crg x_crg_d 0 v = {vdd}*v(ea)*(v(t3)+v(p2))
rx_crg x_crg_d x_crg 1k
bx_cri x_cri_d 0 v = {vdd}*v(ea)*(v(r)+v(t0)+v(p1)+v(p3)+v(p4))
rx_cri x_cri_d x_cri 1k
bx_czg x_czg_d 0 v = {vdd}*v(ea)*(v(p1)*v(corr)+v(p2)+v(p4))
rx_czg x_czg_d x_czg 1k
bx_czi x_czi_d 0 v = {vdd}*v(ea)*(v(r)+v(t0)+v(t1)+v(t2)+v(t3)+v(p1)*(1-v(corr)))
rx_czi x_czi_d x_czi 1k
bx_cea x_cea_d 0 v = {vdd}*v(ea)*(v(t1)+(v(t3)+v(p1)+v(p4))*v(corr))
rx_cea x_cea_d x_cea 1k
bx_ceai x_ceai_d 0 v = {vdd}*v(ea)*(v(corr)*(v(r)+v(t0))+(1-v(corr))*(1-v(t1)))
rx_ceai x_ceai_d x_ceai 1k
bx_cex x_cex_d 0 v = {vdd}*v(ea)*(v(t1)+v(p1)*v(corr))
rx_cex x_cex_d x_cex 1k
bx_cebi x_cebi_d 0 v = {vdd}*v(ea)*(1-v(t1)-v(p1)*v(corr))
rx_cebi x_cebi_d x_cebi 1k
bx_cera x_cera_d 0 v = {vdd}*v(ea)*(v(t1)+v(p1)+v(p2)+v(t3)*v(corr))
rx_cera x_cera_d x_cera 1k
bx_cerai x_cerai_d 0 v = {vdd}*v(ea)*(1-v(t1)-v(p1)-v(p2)-(v(t2)+v(t3))*v(corr))
rx_cerai x_cerai_d x_cerai 1k
bx_cerx x_cerx_d 0 v = {vdd}*v(ea)*(v(t1)+v(p1)*v(corr))
rx_cerx x_cerx_d x_cerx 1k
bx_cerbi x_cerbi_d 0 v = {vdd}*v(ea)*(1-v(t1)-v(p1)*v(corr))
rx_cerbi x_cerbi_d x_cerbi 1k
bx_dfg x_dfg_d 0 v = {vdd}*v(ea)*(v(t1)+v(p1))
rx_dfg x_dfg_d x_dfg 1k
bx_dfi x_dfi_d 0 v = {vdd}*v(ea)*(1-v(t1)-v(p1))
rx_dfi x_dfi_d x_dfi 1k
bx_dxg x_dxg_d 0 v = {vdd}*v(ea)*(v(p1))
rx_dxg x_dxg_d x_dxg 1k
bx_dxi x_dxi_d 0 v = {vdd}*v(ea)*(1-v(p1))
rx_dxi x_dxi_d x_dxi 1k
bx_cx_s x_cx_s_d 0 v = {vdd}*v(la)*(v(p1))
rx_cx_s x_cx_s_d x_cx_s 1k
bx_cx_s_b x_cx_s_b_d 0 v = {vdd}*(1-v(la)*(v(p1)))
rx_cx_s_b x_cx_s_b_d x_cx_s_b 1k
bx_cx_n x_cx_n_d 0 v = {vdd}*v(la)*(v(p2))
rx_cx_n x_cx_n_d x_cx_n 1k
bx_cx_n_b x_cx_n_b_d 0 v = {vdd}*(1-v(la)*(v(p2)))
rx_cx_n_b x_cx_n_b_d x_cx_n_b 1k
bx_cx_o x_cx_o_d 0 v = {vdd}*v(la)*(v(t3)+v(p4))
rx_cx_o x_cx_o_d x_cx_o 1k
bx_cx_o_b x_cx_o_b_d 0 v = {vdd}*(1-v(la)*(v(t3)+v(p4)))
rx_cx_o_b x_cx_o_b_d x_cx_o_b 1k
bx_cx_c x_cx_c_d 0 v = {vdd}*v(la)*(v(r)+v(t0)+v(t1)+v(t2)+v(p3))
rx_cx_c x_cx_c_d x_cx_c 1k
bx_cx_c_b x_cx_c_b_d 0 v = {vdd}*(1-v(la)*(v(r)+v(t0)+v(t1)+v(t2)+v(p3)))
rx_cx_c_b x_cx_c_b_d x_cx_c_b 1k
bx_in x_in_d 0 v = {vdd}*v(la)*(v(t0))
rx_in x_in_d x_in 1k
bx_in_b x_in_b_d 0 v = {vdd}*(1-v(la)*(v(t0)))
rx_in_b x_in_b_d x_in_b 1k
bx_cr_c x_cr_c_d 0 v = {vdd}*v(la)*(v(r)+v(t3)+v(p3)+v(p4)+(v(p1)+v(p2))*(1-v(rp)-v(rn)))
rx_cr_c x_cr_c_d x_cr_c 1k
bx_cr_c_b x_cr_c_b_d 0 v = {vdd}*(1-v(la)*(v(r)+v(t3)+v(p3)+v(p4)+(v(p1)+v(p2))*(1-v(rp)-v(rn))))
rx_cr_c_b x_cr_c_b_d x_cr_c_b 1k
bx_cr_h x_cr_h_d 0 v = {vdd}*v(la)*(v(p1)*v(rn)+v(p2)*v(rp))
rx_cr_h x_cr_h_d x_cr_h 1k
bx_cr_h_b x_cr_h_b_d 0 v = {vdd}*(1-v(la)*(v(p1)*v(rn)+v(p2)*v(rp)))
rx_cr_h_b x_cr_h_b_d x_cr_h_b 1k
bx_cr_l x_cr_l_d 0 v = {vdd}*v(la)*(v(p1)*v(rp)+v(p2)*v(rn))
rx_cr_l x_cr_l_d x_cr_l 1k
bx_cr_l_b x_cr_l_b_d 0 v = {vdd}*(1-v(la)*(v(p1)*v(rp)+v(p2)*v(rn)))
rx_cr_l_b x_cr_l_b_d x_cr_l_b 1k
bx_cz_o x_cz_o_d 0 v = {vdd}*v(la)*(v(p2))
rx_cz_o x_cz_o_d x_cz_o 1k
bx_cz_o_b x_cz_o_b_d 0 v = {vdd}*(1-v(la)*(v(p2)))
rx_cz_o_b x_cz_o_b_d x_cz_o_b 1k
bx_cz_c x_cz_c_d 0 v = {vdd}*v(la)*(v(r)+v(t0)+v(t1)+v(t2)+v(t3)+v(p1)+v(p4))
rx_cz_c x_cz_c_d x_cz_c 1k
bx_cz_c_b x_cz_c_b_d 0 v = {vdd}*(1-v(la)*(v(r)+v(t0)+v(t1)+v(t2)+v(t3)+v(p1)+v(p4)))
rx_cz_c_b x_cz_c_b_d x_cz_c_b 1k
bx_df_o x_df_o_d 0 v = {vdd}*v(la)*(v(t1)+v(t3)+v(p1)+v(p4))
rx_df_o x_df_o_d x_df_o 1k
bx_df_o_b x_df_o_b_d 0 v = {vdd}*(1-v(la)*(v(t1)+v(t3)+v(p1)+v(p4)))
rx_df_o_b x_df_o_b_d x_df_o_b 1k
bx_df_c x_df_c_d 0 v = {vdd}*v(la)*(1-v(t1)-v(t3)-v(p1)-v(p4))
rx_df_c x_df_c_d x_df_c 1k
bx_df_c_b x_df_c_b_d 0 v = {vdd}*(1-v(la)*(1-v(t1)-v(t3)-v(p1)-v(p4)))
rx_df_c_b x_df_c_b_d x_df_c_b 1k
bx_dx_c x_dx_c_d 0 v = {vdd}*v(la)*(1-v(p1))
rx_dx_c x_dx_c_d x_dx_c 1k
bx_dx_c_b x_dx_c_b_d 0 v = {vdd}*(1-v(la)*(1-v(p1)))
rx_dx_c_b x_dx_c_b_d x_dx_c_b 1k
bx_dr_h x_dr_h_d 0 v = {vdd}*v(la)*(v(p1)*v(rp))
rx_dr_h x_dr_h_d x_dr_h 1k
bx_dr_h_b x_dr_h_b_d 0 v = {vdd}*(1-v(la)*(v(p1)*v(rp)))
rx_dr_h_b x_dr_h_b_d x_dr_h_b 1k
bx_dr_l x_dr_l_d 0 v = {vdd}*v(la)*(v(p1)*v(rn))
rx_dr_l x_dr_l_d x_dr_l 1k
bx_dr_l_b x_dr_l_b_d 0 v = {vdd}*(1-v(la)*(v(p1)*v(rn)))
rx_dr_l_b x_dr_l_b_d x_dr_l_b 1k
bx_d1_c x_d1_c_d 0 v = {vdd}*v(la)*(1-v(t0)-v(p1)*(v(rp)+v(rn)))
rx_d1_c x_d1_c_d x_d1_c 1k
bx_d1_c_b x_d1_c_b_d 0 v = {vdd}*(1-v(la)*(1-v(t0)-v(p1)*(v(rp)+v(rn))))
rx_d1_c_b x_d1_c_b_d x_d1_c_b 1k
bx_d2_c x_d2_c_d 0 v = {vdd}*v(la)*(1-v(p1)*(v(rp)+v(rn)))
rx_d2_c x_d2_c_d x_d2_c 1k
bx_d2_c_b x_d2_c_b_d 0 v = {vdd}*(1-v(la)*(1-v(p1)*(v(rp)+v(rn))))
rx_d2_c_b x_d2_c_b_d x_d2_c_b 1k
bx_osh x_osh_d 0 v = {vdd}*v(la)*(v(r)+v(t0)+v(t2)+v(p3))
rx_osh x_osh_d x_osh 1k
bx_osh_b x_osh_b_d 0 v = {vdd}*(1-v(la)*(v(r)+v(t0)+v(t2)+v(p3)))
rx_osh_b x_osh_b_d x_osh_b 1k
bs_rst s_rst_d 0 v = {vdd}*v(ea)*(v(r)+v(t0)+v(t1)+v(t3)+v(p4))
rs_rst s_rst_d s_rst 1k
bs_csg s_csg_d 0 v = {vdd}*v(ea)*(v(p1)+v(p2))
rs_csg s_csg_d s_csg 1k
bs_csi s_csi_d 0 v = {vdd}*v(ea)*(1-v(p1)-v(p2))
rs_csi s_csi_d s_csi 1k
bs_dsg s_dsg_d 0 v = {vdd}*v(ea)*(v(t2)+v(p3))
rs_dsg s_dsg_d s_dsg 1k
bs_dsi s_dsi_d 0 v = {vdd}*v(ea)*(1-v(t2)-v(p3))
rs_dsi s_dsi_d s_dsi 1k
bs_cea s_cea_d 0 v = {vdd}*v(ea)*(v(t2)+v(p3)+v(p1)+v(p2))
rs_cea s_cea_d s_cea 1k
bs_ceai s_ceai_d 0 v = {vdd}*v(ea)*(v(corr)*(v(r)+v(t0))+(1-v(corr))*(1-v(t2)-v(p3)-v(p1)-v(p2)))
rs_ceai s_ceai_d s_ceai 1k
bs_cex s_cex_d 0 v = {vdd}*v(ea)*(v(t2)+v(p3))
rs_cex s_cex_d s_cex 1k
bs_cebi s_cebi_d 0 v = {vdd}*v(ea)*(1-v(t2)-v(p3))
rs_cebi s_cebi_d s_cebi 1k
bs_cs_x s_cs_x_d 0 v = {vdd}*v(la)*(v(t3)+v(p4))
rs_cs_x s_cs_x_d s_cs_x 1k
bs_cs_x_b s_cs_x_b_d 0 v = {vdd}*(1-v(la)*(v(t3)+v(p4)))
rs_cs_x_b s_cs_x_b_d s_cs_x_b 1k
bs_cs_o s_cs_o_d 0 v = {vdd}*v(la)*(v(p1)+v(p2))
rs_cs_o s_cs_o_d s_cs_o 1k
bs_cs_o_b s_cs_o_b_d 0 v = {vdd}*(1-v(la)*(v(p1)+v(p2)))
rs_cs_o_b s_cs_o_b_d s_cs_o_b 1k
bs_cs_c s_cs_c_d 0 v = {vdd}*v(la)*(v(r)+v(t0)+v(t1)+v(t2)+v(p3))
rs_cs_c s_cs_c_d s_cs_c 1k
bs_cs_c_b s_cs_c_b_d 0 v = {vdd}*(1-v(la)*(v(r)+v(t0)+v(t1)+v(t2)+v(p3)))
rs_cs_c_b s_cs_c_b_d s_cs_c_b 1k
bs_ds_x s_ds_x_d 0 v = {vdd}*v(la)*(v(t1)+v(p2))
rs_ds_x s_ds_x_d s_ds_x 1k
bs_ds_x_b s_ds_x_b_d 0 v = {vdd}*(1-v(la)*(v(t1)+v(p2)))
rs_ds_x_b s_ds_x_b_d s_ds_x_b 1k
bs_ds_o s_ds_o_d 0 v = {vdd}*v(la)*(v(t2)+v(p3))
rs_ds_o s_ds_o_d s_ds_o 1k
bs_ds_o_b s_ds_o_b_d 0 v = {vdd}*(1-v(la)*(v(t2)+v(p3)))
rs_ds_o_b s_ds_o_b_d s_ds_o_b 1k
bs_ds_c s_ds_c_d 0 v = {vdd}*v(la)*(v(r)+v(t0)+v(t3)+v(p1)+v(p4))
rs_ds_c s_ds_c_d s_ds_c 1k
bs_ds_c_b s_ds_c_b_d 0 v = {vdd}*(1-v(la)*(v(r)+v(t0)+v(t3)+v(p1)+v(p4)))
rs_ds_c_b s_ds_c_b_d s_ds_c_b 1k
bs_osh s_osh_d 0 v = {vdd}*v(la)*(v(r)+v(t0)+v(t1)+v(t3)+v(p4))
rs_osh s_osh_d s_osh 1k
bs_osh_b s_osh_b_d 0 v = {vdd}*(1-v(la)*(v(r)+v(t0)+v(t1)+v(t3)+v(p4)))
rs_osh_b s_osh_b_d s_osh_b 1k
bpre pre_d 0 v = {vdd}*v(la)*(v(r))
rpre pre_d pre 1k
bpre_b pre_b_d 0 v = {vdd}*(1-v(la)*(v(r)))
rpre_b pre_b_d pre_b 1k

* cmfb refresh, clock high and clock low
vcma cma_d 0 pulse(0 {vdd} 5n 1n 1n 89n 200n)
rcma cma_d cma 1k
vcmab cma_b_d 0 pulse({vdd} 0 5n 1n 1n 89n 200n)
rcmab cma_b_d cma_b 1k
vcmb cmb_d 0 pulse(0 {vdd} 105n 1n 1n 89n 200n)
rcmb cmb_d cmb 1k
vcmbb cmb_b_d 0 pulse({vdd} 0 105n 1n 1n 89n 200n)
rcmbb cmb_b_d cmb_b 1k

* offset forced into the x2 ota from the fourth conversion on
vvos vos 0 pwl(0 0 14.402u 0 14.403u 5m)

* x2 as in cells/x2.spice, with a source in series with one ota input
.subckt x2_offset vdda vssa vinp vinn shp shn op on vrefp vrefn vcm vicm ib pd x_rst x_cxg x_cxi
+ x_crg x_cri x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg
+ x_dxi x_cx_s x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b
+ x_cr_h x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b
+ x_dx_c x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b pre
+ pre_b cma cma_b cmb cmb_b vos
xcore vdda vssa vinp vinn shp shn gp gn op on vrefp vrefn vcm vicm x_rst x_cxg x_cxi x_crg x_cri
+ x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi x_cx_s
+ x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b x_cr_h
+ x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b x_dx_c
+ x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b x2_core
evos gn_ota gn vos 0 1
xota vdda vssa gn_ota gp op on vcm ib pd pre pre_b cmb cmb_b cma cma_b ota_fc
.ends

* x2 and s&h, comparator inputs and wires as loads
xx2 vdda vssa vinp vinn shp shn xop xon vrefp vrefn vcm vicm ibx pd x_rst x_cxg x_cxi x_crg x_cri
+ x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi x_cx_s
+ x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b x_cr_h
+ x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b x_dx_c
+ x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b pre pre_b
+ cma cma_b cmb cmb_b vos x2_offset
xsh vdda vssa xop xon shp shn vcm vicm ibs pd s_rst s_csg s_csi s_dsg s_dsi s_cea s_ceai s_cex
+ s_cebi s_cs_x s_cs_x_b s_cs_o s_cs_o_b s_cs_c s_cs_c_b s_ds_x s_ds_x_b s_ds_o s_ds_o_b s_ds_c
+ s_ds_c_b s_osh s_osh_b pre pre_b cma cma_b cmb cmb_b sh
cw_xop xop vssa 30f $ wire load estimate
cw_xon xon vssa 30f $ wire load estimate
cw_shp shp vssa 30f $ wire load estimate
cw_shn shn vssa 30f $ wire load estimate
ccmp_p xop vssa 20f $ two comparator inputs, estimate
ccmp_n xon vssa 20f

* reltol 1e-4 matches a 1e-5 run within 2e-5 of gain and 3 uV of cycle offset, at 0.6 of its cost
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear
