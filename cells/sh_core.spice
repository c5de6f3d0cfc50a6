.subckt sh_core vdda vssa xop xon gp gn op on vcm vicm s_rst s_csg s_csi s_dsg s_dsi s_cea s_ceai
+ s_cex s_cebi s_cs_x s_cs_x_b s_cs_o s_cs_o_b s_cs_c s_cs_c_b s_ds_x s_ds_x_b s_ds_o s_ds_o_b
+ s_ds_c s_ds_c_b s_osh s_osh_b

* capacitor units of 0.25 pF, top plate (c0) on the summing side

* sampling and flip-around
xcs_p1 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_p2 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_p3 csp_t csp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_n1 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_n2 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_n3 csn_t csn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* error capacitor of cs and most of the summing-node parasitic (about 1.9 units): a fifth unit
* over-corrects the loop gain with what the dry run has not settled, plate a is the top plate
xcey_p1 ceyp_a ceyp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcey_p2 ceyp_a ceyp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcey_p3 ceyp_a ceyp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcey_p4 ceyp_a ceyp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcey_n1 ceyn_a ceyn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcey_n2 ceyn_a ceyn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcey_n3 ceyn_a ceyn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcey_n4 ceyn_a ceyn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dummy for the predictive hold
xcsd_p1 csdp_t csdp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsd_p2 csdp_t csdp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsd_p3 csdp_t csdp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsd_n1 csdn_t csdn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsd_n2 csdn_t csdn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsd_n3 csdn_t csdn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* output load of 1 pF a side for the common-mode loop: with the outputs shorted or in the dry run only
* the cmfb capacitors loaded them, and the loop crossed unity near 40 mhz with 39 deg at ff_hot
xcl_p1 op vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl_p2 op vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl_p3 op vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl_p4 op vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl_n1 on vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl_n2 on vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl_n3 on vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcl_n4 on vssa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* summing-side switches, side p
xmrst_p gp s_rst vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small for injection at vicm, about 5 kohm at ss_cold
xmcsg_p csp_t s_csg gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um keeps about 2 kohm in the feedback path at ss_cold
xmcsi_p csp_t s_csi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdsg_p csdp_t s_dsg gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdsi_p csdp_t s_dsi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcea_p ceyp_a s_cea gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmceai_p ceyp_a s_ceai vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcex_p ceyp_b s_cex gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcebi_p ceyp_b s_cebi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* signal-side transmission gates, side p
xmcsx_pn csp_b s_cs_x xop vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt at l = 0.35, with the pmos 3.7 kohm worst over 0.4 to 1.4 V at ss_cold
xmcsx_pp csp_b s_cs_x_b xop vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcso_pn csp_b s_cs_o op vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcso_pp csp_b s_cs_o_b op vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcsc_pn csp_b s_cs_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcsc_pp csp_b s_cs_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdsx_pn csdp_b s_ds_x xop vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdsx_pp csdp_b s_ds_x_b xop vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdso_pn csdp_b s_ds_o op vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdso_pp csdp_b s_ds_o_b op vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdsc_pn csdp_b s_ds_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdsc_pp csdp_b s_ds_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* summing-side switches, side n
xmrst_n gn s_rst vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcsg_n csn_t s_csg gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcsi_n csn_t s_csi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdsg_n csdn_t s_dsg gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdsi_n csdn_t s_dsi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcea_n ceyn_a s_cea gn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmceai_n ceyn_a s_ceai vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcex_n ceyn_b s_cex gp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcebi_n ceyn_b s_cebi vicm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* signal-side transmission gates, side n
xmcsx_nn csn_b s_cs_x xon vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcsx_np csn_b s_cs_x_b xon vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcso_nn csn_b s_cs_o on vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcso_np csn_b s_cs_o_b on vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcsc_nn csn_b s_cs_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcsc_np csn_b s_cs_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdsx_nn csdn_b s_ds_x xon vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdsx_np csdn_b s_ds_x_b xon vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdso_nn csdn_b s_ds_o on vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdso_np csdn_b s_ds_o_b on vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdsc_nn csdn_b s_ds_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdsc_np csdn_b s_ds_c_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output short
xmosh_n op s_osh on vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmosh_p op s_osh_b on vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cw_gp gp vssa 100f $ wire load estimate, the node and the tracks of the 8 units on it in hold, 11 fF a unit as on the drawn x2 core
cw_gn gn vssa 100f $ wire load estimate
cw_op op vssa 30f $ wire load estimate, output to cs and csd
cw_on on vssa 30f $ wire load estimate
.ends
