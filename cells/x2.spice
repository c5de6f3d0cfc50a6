.subckt x2 vdda vssa vinp vinn shp shn op on vrefp vrefn vcm vicm ib pd x_rst x_cxg x_cxi x_crg
+ x_cri x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi
+ x_cx_s x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b x_cr_h
+ x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b x_dx_c
+ x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b pre pre_b
+ cma cma_b cmb cmb_b

xcore vdda vssa vinp vinn shp shn gp gn op on vrefp vrefn vcm vicm x_rst x_cxg x_cxi x_crg x_cri
+ x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi x_cx_s
+ x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b x_cr_h
+ x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b x_dx_c
+ x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b x2_core
* refresh on the clock-low phase swapped to clock high: the refresh capacitors then leave the
* outputs at mid-phase, not just before the summing side opens and the output is sampled
xota vdda vssa gn gp op on vcm ib pd pre pre_b cmb cmb_b cma cma_b ota_fc
.ends
