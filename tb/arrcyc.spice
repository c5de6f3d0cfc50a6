.subckt arrcyc vdda vssa vddd vssd vinp vinn vrefp vrefn vcm ibias clk en tmode code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0 done tdo

* sequencer
xlogic vddd vssd rck en tmode dh dl pd x_rst_r x_cxg_r x_cxi_r x_crg_r x_cri_r x_czg_r x_czi_r
+ x_cea_r x_ceai_r x_cex_r x_cebi_r x_cera_r x_cerai_r x_cerx_r x_cerbi_r x_dfg_r x_dfi_r x_dxg_r
+ x_dxi_r x_cx_s_r x_cx_n_r x_cx_o_r x_cx_c_r x_in_r x_cr_c_r x_cr_h_r x_cr_l_r x_cz_o_r x_cz_c_r
+ x_df_o_r x_df_c_r x_dx_c_r x_dr_h_r x_dr_l_r x_d1_c_r x_d2_c_r x_osh_r s_rst_r s_csg_r s_csi_r
+ s_dsg_r s_dsi_r s_cea_r s_ceai_r s_cex_r s_cebi_r s_cs_x_r s_cs_o_r s_cs_c_r s_ds_x_r s_ds_o_r
+ s_ds_c_r s_osh_r pre_r stb_r code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done tdo
+ sequencer_logic

* converter
xanalog vdda vssa vinp vinn vrefp vrefn vcm ibias clk rck pd x_rst_r x_cxg_r x_cxi_r x_crg_r x_cri_r
+ x_czg_r x_czi_r x_cea_r x_ceai_r x_cex_r x_cebi_r x_cera_r x_cerai_r x_cerx_r x_cerbi_r x_dfg_r
+ x_dfi_r x_dxg_r x_dxi_r x_cx_s_r x_cx_n_r x_cx_o_r x_cx_c_r x_in_r x_cr_c_r x_cr_h_r x_cr_l_r
+ x_cz_o_r x_cz_c_r x_df_o_r x_df_c_r x_dx_c_r x_dr_h_r x_dr_l_r x_d1_c_r x_d2_c_r x_osh_r s_rst_r
+ s_csg_r s_csi_r s_dsg_r s_dsi_r s_cea_r s_ceai_r s_cex_r s_cebi_r s_cs_x_r s_cs_o_r s_cs_c_r
+ s_ds_x_r s_ds_o_r s_ds_c_r s_osh_r pre_r stb_r dh dl arrcyc_analog
.ends
