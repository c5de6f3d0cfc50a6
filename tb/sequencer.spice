.subckt sequencer_logic vddd vssd rck en tmode dh dl pd x_rst_r x_cxg_r x_cxi_r x_crg_r x_cri_r
+ x_czg_r x_czi_r x_cea_r x_ceai_r x_cex_r x_cebi_r x_cera_r x_cerai_r x_cerx_r x_cerbi_r x_dfg_r
+ x_dfi_r x_dxg_r x_dxi_r x_cx_s_r x_cx_n_r x_cx_o_r x_cx_c_r x_in_r x_cr_c_r x_cr_h_r x_cr_l_r
+ x_cz_o_r x_cz_c_r x_df_o_r x_df_c_r x_dx_c_r x_dr_h_r x_dr_l_r x_d1_c_r x_d2_c_r x_osh_r s_rst_r
+ s_csg_r s_csi_r s_dsg_r s_dsi_r s_cea_r s_ceai_r s_cex_r s_cebi_r s_cs_x_r s_cs_o_r s_cs_c_r
+ s_ds_x_r s_ds_o_r s_ds_c_r s_osh_r pre_r stb_r code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 done tdo

* sequencer rtl in co-simulation, clocked by the phase generator's request clock
* the delay bounds the routed sequencer's latest request change after its clock at the slow liberty
* corner (seq_flow request_delay_slow_ns, a row holds it at 5.4 ns or less), applied at every corner so
* that requests come at least as late as the logic can make them
aclk_in [rck en tmode dh dl] [clk_d en_d tmode_d dh_d dl_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
aseq [clk_d en_d tmode_d dh_d dl_d] [~pd_d ~x_rst_r_d ~x_cxg_r_d ~x_cxi_r_d ~x_crg_r_d ~x_cri_r_d
+ ~x_czg_r_d ~x_czi_r_d ~x_cea_r_d ~x_ceai_r_d ~x_cex_r_d ~x_cebi_r_d ~x_cera_r_d ~x_cerai_r_d
+ ~x_cerx_r_d ~x_cerbi_r_d ~x_dfg_r_d ~x_dfi_r_d ~x_dxg_r_d ~x_dxi_r_d ~x_cx_s_r_d ~x_cx_n_r_d
+ ~x_cx_o_r_d ~x_cx_c_r_d ~x_in_r_d ~x_cr_c_r_d ~x_cr_h_r_d ~x_cr_l_r_d ~x_cz_o_r_d ~x_cz_c_r_d
+ ~x_df_o_r_d ~x_df_c_r_d ~x_dx_c_r_d ~x_dr_h_r_d ~x_dr_l_r_d ~x_d1_c_r_d ~x_d2_c_r_d ~x_osh_r_d
+ ~s_rst_r_d ~s_csg_r_d ~s_csi_r_d ~s_dsg_r_d ~s_dsi_r_d ~s_cea_r_d ~s_ceai_r_d ~s_cex_r_d
+ ~s_cebi_r_d ~s_cs_x_r_d ~s_cs_o_r_d ~s_cs_c_r_d ~s_ds_x_r_d ~s_ds_o_r_d ~s_ds_c_r_d ~s_osh_r_d
+ ~pre_r_d ~stb_r_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d tdo_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arrcyc_seq.vvp"] delay=5.4n

* logic levels; requests leave inverted and are restored by kit inverters
aout [pd_d x_rst_r_d x_cxg_r_d x_cxi_r_d x_crg_r_d x_cri_r_d x_czg_r_d x_czi_r_d x_cea_r_d
+ x_ceai_r_d x_cex_r_d x_cebi_r_d x_cera_r_d x_cerai_r_d x_cerx_r_d x_cerbi_r_d x_dfg_r_d x_dfi_r_d
+ x_dxg_r_d x_dxi_r_d x_cx_s_r_d x_cx_n_r_d x_cx_o_r_d x_cx_c_r_d x_in_r_d x_cr_c_r_d x_cr_h_r_d
+ x_cr_l_r_d x_cz_o_r_d x_cz_c_r_d x_df_o_r_d x_df_c_r_d x_dx_c_r_d x_dr_h_r_d x_dr_l_r_d x_d1_c_r_d
+ x_d2_c_r_d x_osh_r_d s_rst_r_d s_csg_r_d s_csi_r_d s_dsg_r_d s_dsi_r_d s_cea_r_d s_ceai_r_d
+ s_cex_r_d s_cebi_r_d s_cs_x_r_d s_cs_o_r_d s_cs_c_r_d s_ds_x_r_d s_ds_o_r_d s_ds_c_r_d s_osh_r_d
+ pre_r_d stb_r_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d tdo_d] [pd_n x_rst_r_n
+ x_cxg_r_n x_cxi_r_n x_crg_r_n x_cri_r_n x_czg_r_n x_czi_r_n x_cea_r_n x_ceai_r_n x_cex_r_n
+ x_cebi_r_n x_cera_r_n x_cerai_r_n x_cerx_r_n x_cerbi_r_n x_dfg_r_n x_dfi_r_n x_dxg_r_n x_dxi_r_n
+ x_cx_s_r_n x_cx_n_r_n x_cx_o_r_n x_cx_c_r_n x_in_r_n x_cr_c_r_n x_cr_h_r_n x_cr_l_r_n x_cz_o_r_n
+ x_cz_c_r_n x_df_o_r_n x_df_c_r_n x_dx_c_r_n x_dr_h_r_n x_dr_l_r_n x_d1_c_r_n x_d2_c_r_n x_osh_r_n
+ s_rst_r_n s_csg_r_n s_csi_r_n s_dsg_r_n s_dsi_r_n s_cea_r_n s_ceai_r_n s_cex_r_n s_cebi_r_n
+ s_cs_x_r_n s_cs_o_r_n s_cs_c_r_n s_ds_x_r_n s_ds_o_r_n s_ds_c_r_n s_osh_r_n pre_r_n stb_r_n code9
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 done tdo] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.3n t_fall=0.3n
xi_pd pd_n vssd vssd vddd vddd pd sky130_fd_sc_hd__inv_1
xi_x_rst_r x_rst_r_n vssd vssd vddd vddd x_rst_r sky130_fd_sc_hd__inv_1
xi_x_cxg_r x_cxg_r_n vssd vssd vddd vddd x_cxg_r sky130_fd_sc_hd__inv_1
xi_x_cxi_r x_cxi_r_n vssd vssd vddd vddd x_cxi_r sky130_fd_sc_hd__inv_1
xi_x_crg_r x_crg_r_n vssd vssd vddd vddd x_crg_r sky130_fd_sc_hd__inv_1
xi_x_cri_r x_cri_r_n vssd vssd vddd vddd x_cri_r sky130_fd_sc_hd__inv_1
xi_x_czg_r x_czg_r_n vssd vssd vddd vddd x_czg_r sky130_fd_sc_hd__inv_1
xi_x_czi_r x_czi_r_n vssd vssd vddd vddd x_czi_r sky130_fd_sc_hd__inv_1
xi_x_cea_r x_cea_r_n vssd vssd vddd vddd x_cea_r sky130_fd_sc_hd__inv_1
xi_x_ceai_r x_ceai_r_n vssd vssd vddd vddd x_ceai_r sky130_fd_sc_hd__inv_1
xi_x_cex_r x_cex_r_n vssd vssd vddd vddd x_cex_r sky130_fd_sc_hd__inv_1
xi_x_cebi_r x_cebi_r_n vssd vssd vddd vddd x_cebi_r sky130_fd_sc_hd__inv_1
xi_x_cera_r x_cera_r_n vssd vssd vddd vddd x_cera_r sky130_fd_sc_hd__inv_1
xi_x_cerai_r x_cerai_r_n vssd vssd vddd vddd x_cerai_r sky130_fd_sc_hd__inv_1
xi_x_cerx_r x_cerx_r_n vssd vssd vddd vddd x_cerx_r sky130_fd_sc_hd__inv_1
xi_x_cerbi_r x_cerbi_r_n vssd vssd vddd vddd x_cerbi_r sky130_fd_sc_hd__inv_1
xi_x_dfg_r x_dfg_r_n vssd vssd vddd vddd x_dfg_r sky130_fd_sc_hd__inv_1
xi_x_dfi_r x_dfi_r_n vssd vssd vddd vddd x_dfi_r sky130_fd_sc_hd__inv_1
xi_x_dxg_r x_dxg_r_n vssd vssd vddd vddd x_dxg_r sky130_fd_sc_hd__inv_1
xi_x_dxi_r x_dxi_r_n vssd vssd vddd vddd x_dxi_r sky130_fd_sc_hd__inv_1
xi_x_cx_s_r x_cx_s_r_n vssd vssd vddd vddd x_cx_s_r sky130_fd_sc_hd__inv_1
xi_x_cx_n_r x_cx_n_r_n vssd vssd vddd vddd x_cx_n_r sky130_fd_sc_hd__inv_1
xi_x_cx_o_r x_cx_o_r_n vssd vssd vddd vddd x_cx_o_r sky130_fd_sc_hd__inv_1
xi_x_cx_c_r x_cx_c_r_n vssd vssd vddd vddd x_cx_c_r sky130_fd_sc_hd__inv_1
xi_x_in_r x_in_r_n vssd vssd vddd vddd x_in_r sky130_fd_sc_hd__inv_1
xi_x_cr_c_r x_cr_c_r_n vssd vssd vddd vddd x_cr_c_r sky130_fd_sc_hd__inv_1
xi_x_cr_h_r x_cr_h_r_n vssd vssd vddd vddd x_cr_h_r sky130_fd_sc_hd__inv_1
xi_x_cr_l_r x_cr_l_r_n vssd vssd vddd vddd x_cr_l_r sky130_fd_sc_hd__inv_1
xi_x_cz_o_r x_cz_o_r_n vssd vssd vddd vddd x_cz_o_r sky130_fd_sc_hd__inv_1
xi_x_cz_c_r x_cz_c_r_n vssd vssd vddd vddd x_cz_c_r sky130_fd_sc_hd__inv_1
xi_x_df_o_r x_df_o_r_n vssd vssd vddd vddd x_df_o_r sky130_fd_sc_hd__inv_1
xi_x_df_c_r x_df_c_r_n vssd vssd vddd vddd x_df_c_r sky130_fd_sc_hd__inv_1
xi_x_dx_c_r x_dx_c_r_n vssd vssd vddd vddd x_dx_c_r sky130_fd_sc_hd__inv_1
xi_x_dr_h_r x_dr_h_r_n vssd vssd vddd vddd x_dr_h_r sky130_fd_sc_hd__inv_1
xi_x_dr_l_r x_dr_l_r_n vssd vssd vddd vddd x_dr_l_r sky130_fd_sc_hd__inv_1
xi_x_d1_c_r x_d1_c_r_n vssd vssd vddd vddd x_d1_c_r sky130_fd_sc_hd__inv_1
xi_x_d2_c_r x_d2_c_r_n vssd vssd vddd vddd x_d2_c_r sky130_fd_sc_hd__inv_1
xi_x_osh_r x_osh_r_n vssd vssd vddd vddd x_osh_r sky130_fd_sc_hd__inv_1
xi_s_rst_r s_rst_r_n vssd vssd vddd vddd s_rst_r sky130_fd_sc_hd__inv_1
xi_s_csg_r s_csg_r_n vssd vssd vddd vddd s_csg_r sky130_fd_sc_hd__inv_1
xi_s_csi_r s_csi_r_n vssd vssd vddd vddd s_csi_r sky130_fd_sc_hd__inv_1
xi_s_dsg_r s_dsg_r_n vssd vssd vddd vddd s_dsg_r sky130_fd_sc_hd__inv_1
xi_s_dsi_r s_dsi_r_n vssd vssd vddd vddd s_dsi_r sky130_fd_sc_hd__inv_1
xi_s_cea_r s_cea_r_n vssd vssd vddd vddd s_cea_r sky130_fd_sc_hd__inv_1
xi_s_ceai_r s_ceai_r_n vssd vssd vddd vddd s_ceai_r sky130_fd_sc_hd__inv_1
xi_s_cex_r s_cex_r_n vssd vssd vddd vddd s_cex_r sky130_fd_sc_hd__inv_1
xi_s_cebi_r s_cebi_r_n vssd vssd vddd vddd s_cebi_r sky130_fd_sc_hd__inv_1
xi_s_cs_x_r s_cs_x_r_n vssd vssd vddd vddd s_cs_x_r sky130_fd_sc_hd__inv_1
xi_s_cs_o_r s_cs_o_r_n vssd vssd vddd vddd s_cs_o_r sky130_fd_sc_hd__inv_1
xi_s_cs_c_r s_cs_c_r_n vssd vssd vddd vddd s_cs_c_r sky130_fd_sc_hd__inv_1
xi_s_ds_x_r s_ds_x_r_n vssd vssd vddd vddd s_ds_x_r sky130_fd_sc_hd__inv_1
xi_s_ds_o_r s_ds_o_r_n vssd vssd vddd vddd s_ds_o_r sky130_fd_sc_hd__inv_1
xi_s_ds_c_r s_ds_c_r_n vssd vssd vddd vddd s_ds_c_r sky130_fd_sc_hd__inv_1
xi_s_osh_r s_osh_r_n vssd vssd vddd vddd s_osh_r sky130_fd_sc_hd__inv_1
xi_pre_r pre_r_n vssd vssd vddd vddd pre_r sky130_fd_sc_hd__inv_1
xi_stb_r stb_r_n vssd vssd vddd vddd stb_r sky130_fd_sc_hd__inv_1

* clock and decision inputs of the sequencer
xload_rck rck vssd vssd vddd vddd rck_load sky130_fd_sc_hd__inv_1
xload_dh dh vssd vssd vddd vddd dh_load sky130_fd_sc_hd__inv_1
xload_dl dl vssd vssd vddd vddd dl_load sky130_fd_sc_hd__inv_1
.ends
