.subckt arrcyc_analog vdda vssa vinp vinn vrefp vrefn vcm ibias clk rck pd x_rst_r x_cxg_r x_cxi_r
+ x_crg_r x_cri_r x_czg_r x_czi_r x_cea_r x_ceai_r x_cex_r x_cebi_r x_cera_r x_cerai_r x_cerx_r
+ x_cerbi_r x_dfg_r x_dfi_r x_dxg_r x_dxi_r x_cx_s_r x_cx_n_r x_cx_o_r x_cx_c_r x_in_r x_cr_c_r
+ x_cr_h_r x_cr_l_r x_cz_o_r x_cz_c_r x_df_o_r x_df_c_r x_dx_c_r x_dr_h_r x_dr_l_r x_d1_c_r x_d2_c_r
+ x_osh_r s_rst_r s_csg_r s_csi_r s_dsg_r s_dsi_r s_cea_r s_ceai_r s_cex_r s_cebi_r s_cs_x_r
+ s_cs_o_r s_cs_c_r s_ds_x_r s_ds_o_r s_ds_c_r s_osh_r pre_r stb_r dh dl

* references and biases
xbias vdda vssa vrefp vrefn ibias pd ib_x2 ib_sh vicm vth_hi vth_lo bias

* phases
xphases vdda vssa clk pd x_rst_r x_cxg_r x_cxi_r x_crg_r x_cri_r x_czg_r x_czi_r x_cea_r x_ceai_r
+ x_cex_r x_cebi_r x_cera_r x_cerai_r x_cerx_r x_cerbi_r x_dfg_r x_dfi_r x_dxg_r x_dxi_r x_cx_s_r
+ x_cx_n_r x_cx_o_r x_cx_c_r x_in_r x_cr_c_r x_cr_h_r x_cr_l_r x_cz_o_r x_cz_c_r x_df_o_r x_df_c_r
+ x_dx_c_r x_dr_h_r x_dr_l_r x_d1_c_r x_d2_c_r x_osh_r s_rst_r s_csg_r s_csi_r s_dsg_r s_dsi_r
+ s_cea_r s_ceai_r s_cex_r s_cebi_r s_cs_x_r s_cs_o_r s_cs_c_r s_ds_x_r s_ds_o_r s_ds_c_r s_osh_r
+ pre_r stb_r x_rst x_cxg x_cxi x_crg x_cri x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai
+ x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi s_rst s_csg s_csi s_dsg s_dsi s_cea s_ceai s_cex s_cebi
+ x_cx_s x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b x_cr_h
+ x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b x_dx_c
+ x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b s_cs_x
+ s_cs_x_b s_cs_o s_cs_o_b s_cs_c s_cs_c_b s_ds_x s_ds_x_b s_ds_o s_ds_o_b s_ds_c s_ds_c_b s_osh
+ s_osh_b pre pre_b stb cma cma_b cmb cmb_b rck phasegen

* loop
xx2 vdda vssa vinp vinn shp shn xop xon vrefp vrefn vcm vicm ib_x2 pd x_rst x_cxg x_cxi x_crg x_cri
+ x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi x_cx_s
+ x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b x_cr_h
+ x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b x_dx_c
+ x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b pre pre_b
+ cma cma_b cmb cmb_b x2
xsh vdda vssa xop xon shp shn vcm vicm ib_sh pd s_rst s_csg s_csi s_dsg s_dsi s_cea s_ceai s_cex
+ s_cebi s_cs_x s_cs_x_b s_cs_o s_cs_o_b s_cs_c s_cs_c_b s_ds_x s_ds_x_b s_ds_o s_ds_o_b s_ds_c
+ s_ds_c_b s_osh s_osh_b pre pre_b cma cma_b cmb cmb_b sh
cw_xop xop vssa 30f $ wire load estimate, x2 output to s&h and comparators
cw_xon xon vssa 30f $ wire load estimate
cw_shp shp vssa 30f $ wire load estimate, s&h output back to x2
cw_shn shn vssa 30f $ wire load estimate

* decisions at +vr/4 and -vr/4
xhigh vdda vssa xop xon vth_hi vth_lo stb pd dh dh_b cmp_sa
xlow vdda vssa xop xon vth_lo vth_hi stb pd dl dl_b cmp_sa
.ends
