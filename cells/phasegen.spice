.subckt phasegen_sum vdda vssa req en line
xpa nl req vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb nl en vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna nl en ns vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnb ns req vssa vssa sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xni line nl vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi line nl vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_line line vssa 20f $ wire load estimate
.ends

* line_b is the nand output, line one inverter later
.subckt phasegen_sig vdda vssa req en line line_b
xpa line_b req vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb line_b en vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna line_b en ns vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb ns req vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xni line line_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi line line_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_line line vssa 20f $ wire load estimate
cw_line_b line_b vssa 20f $ wire load estimate
.ends

.subckt phasegen_inv vdda vssa a y
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt phasegen vdda vssa clk pd x_rst_r x_cxg_r x_cxi_r x_crg_r x_cri_r x_czg_r x_czi_r x_cea_r
+ x_ceai_r x_cex_r x_cebi_r x_cera_r x_cerai_r x_cerx_r x_cerbi_r x_dfg_r x_dfi_r x_dxg_r x_dxi_r
+ x_cx_s_r x_cx_n_r x_cx_o_r x_cx_c_r x_in_r x_cr_c_r x_cr_h_r x_cr_l_r x_cz_o_r x_cz_c_r x_df_o_r
+ x_df_c_r x_dx_c_r x_dr_h_r x_dr_l_r x_d1_c_r x_d2_c_r x_osh_r s_rst_r s_csg_r s_csi_r s_dsg_r
+ s_dsi_r s_cea_r s_ceai_r s_cex_r s_cebi_r s_cs_x_r s_cs_o_r s_cs_c_r s_ds_x_r s_ds_o_r s_ds_c_r
+ s_osh_r pre_r stb_r x_rst x_cxg x_cxi x_crg x_cri x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera
+ x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi s_rst s_csg s_csi s_dsg s_dsi s_cea s_ceai s_cex
+ s_cebi x_cx_s x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b
+ x_cr_h x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b
+ x_dx_c x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b
+ s_cs_x s_cs_x_b s_cs_o s_cs_o_b s_cs_c s_cs_c_b s_ds_x s_ds_x_b s_ds_o s_ds_o_b s_ds_c s_ds_c_b
+ s_osh s_osh_b pre pre_b stb cma cma_b cmb cmb_b rck

* clock gated by pd, c1 high while clk is low
xg1 c1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2 c1 pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3 g1 pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg4 c1 clk g1 vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck vdda vssa c1 ck phasegen_inv

* request clock of the sequencer, the clock delayed past both blanks so that requests change inside the gap
* it is taken ahead of the pd gate because the sequencer must see en while the converter sleeps
xk1 vdda vssa clk k1 phasegen_inv
xrk k1 rk vssa sky130_fd_pr__res_high_po w=0.35 l=80 $ long resistor, small capacitor: it toggles in sleep
xck2 rk vssa sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ rc about 2.5 times the early delay
xk2 rck rk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk3 rck rk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw_rck rck vssa 10f $ wire load estimate

* early delay for signal-side lines, about 1.6 ns at tt from r1 c1
xr1 c1 r1 vssa sky130_fd_pr__res_high_po w=0.35 l=14.5
xc1 r1 vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ early delay above 1 ns with low resistors and capacitors at ff_hot
* long l limits the crowbar current of the slow rc edge, a regular-vt pmos keeps the trip point near mid-rail
xe1 e1b r1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe2 e1b r1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe3 c1e e1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe4 c1e e1b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* gap delay, c1d_b rises one gap after c1 falls and is held low by pd
* the gap is set by r2 c2 rather than gate delays, so it moves little with process and supply
xr2 ck r2 vssa sky130_fd_pr__res_high_po w=0.35 l=73
xc2 r2 vssa sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4 $ 0.32 pF for a gap of about 10 ns, the window in which requests may change
xd1 u r2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 u r2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 c1d_b u vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4 c1d_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5 d1 pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd6 c1d_b u d1 vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* summing-side enable, low from the rising clk for one gap
xf1 en_f_b c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf2 en_f_b c1d_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf3 f1 c1d_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xf4 en_f_b c1 f1 vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* drives 28 nand inputs
xf5 en_f en_f_b vssa vssa sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xf6 en_f en_f_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
cw_en_f en_f vssa 20f $ wire load estimate

* signal-side enable, low from the early delay to the end of the gap
xs1 en_s_b c1e vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2 en_s_b c1d_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3 s1 c1d_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xs4 en_s_b c1e s1 vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* drives 26 nand inputs
xs5 en_s en_s_b vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs6 en_s en_s_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_en_s en_s vssa 20f $ wire load estimate

* summing-side lines
xx_rst vdda vssa x_rst_r en_f x_rst phasegen_sum
xx_cxg vdda vssa x_cxg_r en_f x_cxg phasegen_sum
xx_cxi vdda vssa x_cxi_r en_f x_cxi phasegen_sum
xx_crg vdda vssa x_crg_r en_f x_crg phasegen_sum
xx_cri vdda vssa x_cri_r en_f x_cri phasegen_sum
xx_czg vdda vssa x_czg_r en_f x_czg phasegen_sum
xx_czi vdda vssa x_czi_r en_f x_czi phasegen_sum
xx_cea vdda vssa x_cea_r en_f x_cea phasegen_sum
xx_ceai vdda vssa x_ceai_r en_f x_ceai phasegen_sum
xx_cex vdda vssa x_cex_r en_f x_cex phasegen_sum
xx_cebi vdda vssa x_cebi_r en_f x_cebi phasegen_sum
xx_cera vdda vssa x_cera_r en_f x_cera phasegen_sum
xx_cerai vdda vssa x_cerai_r en_f x_cerai phasegen_sum
xx_cerx vdda vssa x_cerx_r en_f x_cerx phasegen_sum
xx_cerbi vdda vssa x_cerbi_r en_f x_cerbi phasegen_sum
xx_dfg vdda vssa x_dfg_r en_f x_dfg phasegen_sum
xx_dfi vdda vssa x_dfi_r en_f x_dfi phasegen_sum
xx_dxg vdda vssa x_dxg_r en_f x_dxg phasegen_sum
xx_dxi vdda vssa x_dxi_r en_f x_dxi phasegen_sum
xs_rst vdda vssa s_rst_r en_f s_rst phasegen_sum
xs_csg vdda vssa s_csg_r en_f s_csg phasegen_sum
xs_csi vdda vssa s_csi_r en_f s_csi phasegen_sum
xs_dsg vdda vssa s_dsg_r en_f s_dsg phasegen_sum
xs_dsi vdda vssa s_dsi_r en_f s_dsi phasegen_sum
xs_cea vdda vssa s_cea_r en_f s_cea phasegen_sum
xs_ceai vdda vssa s_ceai_r en_f s_ceai phasegen_sum
xs_cex vdda vssa s_cex_r en_f s_cex phasegen_sum
xs_cebi vdda vssa s_cebi_r en_f s_cebi phasegen_sum

* signal-side lines
xx_cx_s vdda vssa x_cx_s_r en_s x_cx_s x_cx_s_b phasegen_sig
xx_cx_n vdda vssa x_cx_n_r en_s x_cx_n x_cx_n_b phasegen_sig
xx_cx_o vdda vssa x_cx_o_r en_s x_cx_o x_cx_o_b phasegen_sig
xx_cx_c vdda vssa x_cx_c_r en_s x_cx_c x_cx_c_b phasegen_sig
xx_in vdda vssa x_in_r en_s x_in x_in_b phasegen_sig
xx_cr_c vdda vssa x_cr_c_r en_s x_cr_c x_cr_c_b phasegen_sig
xx_cr_h vdda vssa x_cr_h_r en_s x_cr_h x_cr_h_b phasegen_sig
xx_cr_l vdda vssa x_cr_l_r en_s x_cr_l x_cr_l_b phasegen_sig
xx_cz_o vdda vssa x_cz_o_r en_s x_cz_o x_cz_o_b phasegen_sig
xx_cz_c vdda vssa x_cz_c_r en_s x_cz_c x_cz_c_b phasegen_sig
xx_df_o vdda vssa x_df_o_r en_s x_df_o x_df_o_b phasegen_sig
xx_df_c vdda vssa x_df_c_r en_s x_df_c x_df_c_b phasegen_sig
xx_dx_c vdda vssa x_dx_c_r en_s x_dx_c x_dx_c_b phasegen_sig
xx_dr_h vdda vssa x_dr_h_r en_s x_dr_h x_dr_h_b phasegen_sig
xx_dr_l vdda vssa x_dr_l_r en_s x_dr_l x_dr_l_b phasegen_sig
xx_d1_c vdda vssa x_d1_c_r en_s x_d1_c x_d1_c_b phasegen_sig
xx_d2_c vdda vssa x_d2_c_r en_s x_d2_c x_d2_c_b phasegen_sig
xx_osh vdda vssa x_osh_r en_s x_osh x_osh_b phasegen_sig
xs_cs_x vdda vssa s_cs_x_r en_s s_cs_x s_cs_x_b phasegen_sig
xs_cs_o vdda vssa s_cs_o_r en_s s_cs_o s_cs_o_b phasegen_sig
xs_cs_c vdda vssa s_cs_c_r en_s s_cs_c s_cs_c_b phasegen_sig
xs_ds_x vdda vssa s_ds_x_r en_s s_ds_x s_ds_x_b phasegen_sig
xs_ds_o vdda vssa s_ds_o_r en_s s_ds_o s_ds_o_b phasegen_sig
xs_ds_c vdda vssa s_ds_c_r en_s s_ds_c s_ds_c_b phasegen_sig
xs_osh vdda vssa s_osh_r en_s s_osh s_osh_b phasegen_sig
xpre vdda vssa pre_r en_s pre pre_b phasegen_sig

* comparator strobe while clk is low
xstb vdda vssa stb_r c1 stb phasegen_sum

* cmfb phases, cma while clk is high, cmb while clk is low
xa1 na c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2 na pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3 na cmb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4 a1 pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xa5 a2 cmb a1 vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xa6 na c1 a2 vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xa7 vdda vssa na cma_b phasegen_inv
xa8 vdda vssa cma_b cma phasegen_inv
xb1 nb ck vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2 nb cma vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3 b1 cma vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb4 nb ck b1 vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb5 vdda vssa nb cmb_b phasegen_inv
xb6 vdda vssa cmb_b cmb phasegen_inv
cw_cma cma vssa 20f $ wire load estimate
cw_cma_b cma_b vssa 20f $ wire load estimate
cw_cmb cmb vssa 20f $ wire load estimate
cw_cmb_b cmb_b vssa 20f $ wire load estimate

.ends
