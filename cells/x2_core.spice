.subckt x2_core vdda vssa vinp vinn shp shn gp gn op on vrefp vrefn vcm vicm x_rst x_cxg x_cxi x_crg
+ x_cri x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi
+ x_cx_s x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b x_cr_h
+ x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b x_dx_c
+ x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b

* capacitor units of 0.25 pF, top plate (c0) on the summing side
* w = l = 11.03 gives 0.25 pF with the kit's 0.15 um edge growth

* sampling and feedback
xcx_p1 cxp_t cxp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcx_p2 cxp_t cxp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcx_p3 cxp_t cxp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcx_n1 cxn_t cxn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcx_n2 cxn_t cxn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcx_n3 cxn_t cxn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* input and reference
xcr_p1 crp_t crp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr_p2 crp_t crp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr_p3 crp_t crp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr_n1 crn_t crn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr_n2 crn_t crn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr_n3 crn_t crn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* p2 feedback and charge store
xcz_p1 czp_t czp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcz_p2 czp_t czp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcz_p3 czp_t czp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcz_n1 czn_t czn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcz_n2 czn_t czn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcz_n3 czn_t czn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* error capacitor of 2cx, plate a is the top plate
xcex_p1 cexp_a cexp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_p2 cexp_a cexp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_p3 cexp_a cexp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_p4 cexp_a cexp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_p5 cexp_a cexp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_p6 cexp_a cexp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_n1 cexn_a cexn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_n2 cexn_a cexn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_n3 cexn_a cexn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_n4 cexn_a cexn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_n5 cexn_a cexn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcex_n6 cexn_a cexn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* p2 error capacitor of cr and the summing-node parasitic, plate a is the top plate
xcer_p1 cerp_a cerp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcer_p2 cerp_a cerp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcer_p3 cerp_a cerp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcer_p4 cerp_a cerp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcer_n1 cern_a cern_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcer_n2 cern_a cern_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcer_n3 cern_a cern_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcer_n4 cern_a cern_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dummy feedback, holds the t3 and p4 output into p1
xcf_p1 dfp_t cfp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf_p2 dfp_t cfp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf_p3 dfp_t cfp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf_n1 dfn_t cfn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf_n2 dfn_t cfn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf_n3 dfn_t cfn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dummy reference step, also holds vin for t1
xcd1_p1 dfp_t cd1p_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd1_p2 dfp_t cd1p_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd1_p3 dfp_t cd1p_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd1_n1 dfn_t cd1n_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd1_n2 dfn_t cd1n_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd1_n3 dfn_t cd1n_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dummy reference step
xcd2_p1 dxp_t cd2p_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd2_p2 dxp_t cd2p_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd2_p3 dxp_t cd2p_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd2_n1 dxn_t cd2n_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd2_n2 dxn_t cd2n_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd2_n3 dxn_t cd2n_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dummy for one -x of the -2x step, cf holding x gives the other
xcdx_p1 dxp_t cdxp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdx_p2 dxp_t cdxp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdx_p3 dxp_t cdxp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdx_n1 dxn_t cdxn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdx_n2 dxn_t cdxn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdx_n3 dxn_t cdxn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* summing-side switches, side p
xmrst_p gp x_rst vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small for injection at vicm, about 5 kohm at ss_cold
xmcxg_p cxp_t x_cxg gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um keeps about 2 kohm in the feedback path at ss_cold
xmcxi_p cxp_t x_cxi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcrg_p crp_t x_crg gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcri_p crp_t x_cri vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmczg_p czp_t x_czg gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmczi_p czp_t x_czi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcea_p cexp_a x_cea gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmceai_p cexp_a x_ceai vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcex_p cexp_b x_cex gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcebi_p cexp_b x_cebi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcera_p cerp_a x_cera gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcerai_p cerp_a x_cerai vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcerx_p cerp_b x_cerx gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcerbi_p cerp_b x_cerbi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdfg_p dfp_t x_dfg gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdfi_p dfp_t x_dfi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdxg_p dxp_t x_dxg gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdxi_p dxp_t x_dxi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* signal-side transmission gates, side p
xmcxs_pn cxp_b x_cx_s shp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt at l = 0.35, with the pmos 3.7 kohm worst over 0.4 to 1.4 V at ss_cold
xmcxs_pp cxp_b x_cx_s_b shp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdxs_pn cdxp_b x_cx_s shn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdxs_pp cdxp_b x_cx_s_b shn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcxn_pn cxp_b x_cx_n shn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcxn_pp cxp_b x_cx_n_b shn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcxo_pn cxp_b x_cx_o op vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcxo_pp cxp_b x_cx_o_b op vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcxc_pn cxp_b x_cx_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcxc_pp cxp_b x_cx_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminr_pn crp_b x_in vinp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminr_pp crp_b x_in_b vinp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmind_pn cd1p_b x_in vinp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmind_pp cd1p_b x_in_b vinp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcrc_pn crp_b x_cr_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrc_pp crp_b x_cr_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcrh_pn crp_b x_cr_h vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrh_pp crp_b x_cr_h_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcrl_pn crp_b x_cr_l vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrl_pp crp_b x_cr_l_b vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmczo_pn czp_b x_cz_o op vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmczo_pp czp_b x_cz_o_b op vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmczc_pn czp_b x_cz_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmczc_pp czp_b x_cz_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdfo_pn cfp_b x_df_o op vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdfo_pp cfp_b x_df_o_b op vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdfc_pn cfp_b x_df_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdfc_pp cfp_b x_df_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdxc_pn cdxp_b x_dx_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdxc_pp cdxp_b x_dx_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1h_pn cd1p_b x_dr_h vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1h_pp cd1p_b x_dr_h_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2h_pn cd2p_b x_dr_h vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2h_pp cd2p_b x_dr_h_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1l_pn cd1p_b x_dr_l vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1l_pp cd1p_b x_dr_l_b vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2l_pn cd2p_b x_dr_l vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2l_pp cd2p_b x_dr_l_b vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1c_pn cd1p_b x_d1_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1c_pp cd1p_b x_d1_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2c_pn cd2p_b x_d2_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2c_pp cd2p_b x_d2_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* summing-side switches, side n
xmrst_n gn x_rst vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcxg_n cxn_t x_cxg gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcxi_n cxn_t x_cxi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcrg_n crn_t x_crg gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcri_n crn_t x_cri vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmczg_n czn_t x_czg gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmczi_n czn_t x_czi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcea_n cexn_a x_cea gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmceai_n cexn_a x_ceai vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcex_n cexn_b x_cex gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcebi_n cexn_b x_cebi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcera_n cern_a x_cera gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcerai_n cern_a x_cerai vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcerx_n cern_b x_cerx gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcerbi_n cern_b x_cerbi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdfg_n dfn_t x_dfg gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdfi_n dfn_t x_dfi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdxg_n dxn_t x_dxg gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdxi_n dxn_t x_dxi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* signal-side transmission gates, side n
xmcxs_nn cxn_b x_cx_s shn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcxs_np cxn_b x_cx_s_b shn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdxs_nn cdxn_b x_cx_s shp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdxs_np cdxn_b x_cx_s_b shp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcxn_nn cxn_b x_cx_n shp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcxn_np cxn_b x_cx_n_b shp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcxo_nn cxn_b x_cx_o on vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcxo_np cxn_b x_cx_o_b on vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcxc_nn cxn_b x_cx_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcxc_np cxn_b x_cx_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminr_nn crn_b x_in vinn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminr_np crn_b x_in_b vinn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmind_nn cd1n_b x_in vinn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmind_np cd1n_b x_in_b vinn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcrc_nn crn_b x_cr_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrc_np crn_b x_cr_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcrh_nn crn_b x_cr_h vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrh_np crn_b x_cr_h_b vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcrl_nn crn_b x_cr_l vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcrl_np crn_b x_cr_l_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmczo_nn czn_b x_cz_o on vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmczo_np czn_b x_cz_o_b on vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmczc_nn czn_b x_cz_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmczc_np czn_b x_cz_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdfo_nn cfn_b x_df_o on vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdfo_np cfn_b x_df_o_b on vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdfc_nn cfn_b x_df_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdfc_np cfn_b x_df_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdxc_nn cdxn_b x_dx_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdxc_np cdxn_b x_dx_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1h_nn cd1n_b x_dr_h vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1h_np cd1n_b x_dr_h_b vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2h_nn cd2n_b x_dr_h vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2h_np cd2n_b x_dr_h_b vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1l_nn cd1n_b x_dr_l vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1l_np cd1n_b x_dr_l_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2l_nn cd2n_b x_dr_l vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2l_np cd2n_b x_dr_l_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1c_nn cd1n_b x_d1_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1c_np cd1n_b x_d1_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2c_nn cd2n_b x_d2_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2c_np cd2n_b x_d2_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output short
xmosh_n op x_osh on vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmosh_p op x_osh_b on vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
