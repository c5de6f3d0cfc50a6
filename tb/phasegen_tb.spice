phasegen_tb non-overlap, early-before-late, strobe and sleep current

vdd vdda 0 {vdd}
vss vssa 0 0
* request buffers on their own supply, as in the sequencer
vddd vddd 0 {vdd}
* load bias: summing switches at vicm, transmission gates at vcm
vicm vicm 0 0.5
vcm vcm 0 0.9
vnw vnw 0 {vdd}

* clock, 5 MHz, through the pad source resistance
vclk clks 0 pulse(0 {vdd} 99.75n 0.5n 0.5n 99.5n 200n)
rclk clks clk 200

* power-down request, high after the last phase, clock keeps running
vpd pd_s 0 pwl(0 0 3101.85n 0 3102.15n {vdd})
xbpd pd_s vssa vssa vddd vddd pd sky130_fd_sc_hd__buf_1

* phase requests: R R T0 T1 T2 T3 P1 P2 P3 P4 P1 P2 P3 P4 R, rp in the first bit cycle, rn in the second
* requests change 2 ns after the rising clk, as from the sequencer's registers
vx_rst x_rst_s 0 pwl(0.00n {vdd} 701.85n {vdd} 702.15n 0 901.85n 0 902.15n {vdd} 1101.85n {vdd} 1102.15n 0 1701.85n 0 1702.15n {vdd} 1901.85n {vdd} 1902.15n 0 2501.85n 0 2502.15n {vdd} 2701.85n {vdd} 2702.15n 0 2901.85n 0 2902.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_rst x_rst_s vssa vssa vddd vddd x_rst_r sky130_fd_sc_hd__buf_1
vx_cxg x_cxg_s 0 pwl(0.00n 0 1101.85n 0 1102.15n {vdd} 1301.85n {vdd} 1302.15n 0 1501.85n 0 1502.15n {vdd} 1701.85n {vdd} 1702.15n 0 1901.85n 0 1902.15n {vdd} 2101.85n {vdd} 2102.15n 0 2301.85n 0 2302.15n {vdd} 2501.85n {vdd} 2502.15n 0 2701.85n 0 2702.15n {vdd} 2901.85n {vdd} 2902.15n 0)
xbx_cxg x_cxg_s vssa vssa vddd vddd x_cxg_r sky130_fd_sc_hd__buf_1
vx_cxi x_cxi_s 0 pwl(0.00n {vdd} 1101.85n {vdd} 1102.15n 0 1301.85n 0 1302.15n {vdd} 1501.85n {vdd} 1502.15n 0 1701.85n 0 1702.15n {vdd} 1901.85n {vdd} 1902.15n 0 2101.85n 0 2102.15n {vdd} 2301.85n {vdd} 2302.15n 0 2501.85n 0 2502.15n {vdd} 2701.85n {vdd} 2702.15n 0 2901.85n 0 2902.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_cxi x_cxi_s vssa vssa vddd vddd x_cxi_r sky130_fd_sc_hd__buf_1
vx_crg x_crg_s 0 pwl(0.00n 0 1101.85n 0 1102.15n {vdd} 1301.85n {vdd} 1302.15n 0 1501.85n 0 1502.15n {vdd} 1701.85n {vdd} 1702.15n 0 2301.85n 0 2302.15n {vdd} 2501.85n {vdd} 2502.15n 0)
xbx_crg x_crg_s vssa vssa vddd vddd x_crg_r sky130_fd_sc_hd__buf_1
vx_cri x_cri_s 0 pwl(0.00n {vdd} 1101.85n {vdd} 1102.15n 0 1301.85n 0 1302.15n {vdd} 1501.85n {vdd} 1502.15n 0 1701.85n 0 1702.15n {vdd} 2301.85n {vdd} 2302.15n 0 2501.85n 0 2502.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_cri x_cri_s vssa vssa vddd vddd x_cri_r sky130_fd_sc_hd__buf_1
vx_czg x_czg_s 0 pwl(0.00n 0 1301.85n 0 1302.15n {vdd} 1701.85n {vdd} 1702.15n 0 1901.85n 0 1902.15n {vdd} 2501.85n {vdd} 2502.15n 0 2701.85n 0 2702.15n {vdd} 2901.85n {vdd} 2902.15n 0)
xbx_czg x_czg_s vssa vssa vddd vddd x_czg_r sky130_fd_sc_hd__buf_1
vx_czi x_czi_s 0 pwl(0.00n {vdd} 1301.85n {vdd} 1302.15n 0 2901.85n 0 2902.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_czi x_czi_s vssa vssa vddd vddd x_czi_r sky130_fd_sc_hd__buf_1
vx_cea x_cea_s 0 pwl(0.00n 0 701.85n 0 702.15n {vdd} 901.85n {vdd} 902.15n 0 1101.85n 0 1102.15n {vdd} 1501.85n {vdd} 1502.15n 0 1901.85n 0 1902.15n {vdd} 2301.85n {vdd} 2302.15n 0 2701.85n 0 2702.15n {vdd} 2901.85n {vdd} 2902.15n 0)
xbx_cea x_cea_s vssa vssa vddd vddd x_cea_r sky130_fd_sc_hd__buf_1
vx_ceai x_ceai_s 0 pwl(0.00n {vdd} 701.85n {vdd} 702.15n 0 2901.85n 0 2902.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_ceai x_ceai_s vssa vssa vddd vddd x_ceai_r sky130_fd_sc_hd__buf_1
vx_cex x_cex_s 0 pwl(0.00n 0 701.85n 0 702.15n {vdd} 901.85n {vdd} 902.15n 0 1301.85n 0 1302.15n {vdd} 1501.85n {vdd} 1502.15n 0 2101.85n 0 2102.15n {vdd} 2301.85n {vdd} 2302.15n 0)
xbx_cex x_cex_s vssa vssa vddd vddd x_cex_r sky130_fd_sc_hd__buf_1
vx_cebi x_cebi_s 0 pwl(0.00n {vdd} 701.85n {vdd} 702.15n 0 901.85n 0 902.15n {vdd} 1301.85n {vdd} 1302.15n 0 1501.85n 0 1502.15n {vdd} 2101.85n {vdd} 2102.15n 0 2301.85n 0 2302.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_cebi x_cebi_s vssa vssa vddd vddd x_cebi_r sky130_fd_sc_hd__buf_1
vx_cera x_cera_s 0 pwl(0.00n 0 1301.85n 0 1302.15n {vdd} 1701.85n {vdd} 1702.15n 0 2101.85n 0 2102.15n {vdd} 2501.85n {vdd} 2502.15n 0)
xbx_cera x_cera_s vssa vssa vddd vddd x_cera_r sky130_fd_sc_hd__buf_1
vx_cerai x_cerai_s 0 pwl(0.00n {vdd} 1301.85n {vdd} 1302.15n 0 1701.85n 0 1702.15n {vdd} 2101.85n {vdd} 2102.15n 0 2501.85n 0 2502.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_cerai x_cerai_s vssa vssa vddd vddd x_cerai_r sky130_fd_sc_hd__buf_1
vx_cerx x_cerx_s 0 pwl(0.00n 0 1301.85n 0 1302.15n {vdd} 1501.85n {vdd} 1502.15n 0 2101.85n 0 2102.15n {vdd} 2301.85n {vdd} 2302.15n 0)
xbx_cerx x_cerx_s vssa vssa vddd vddd x_cerx_r sky130_fd_sc_hd__buf_1
vx_cerbi x_cerbi_s 0 pwl(0.00n {vdd} 1301.85n {vdd} 1302.15n 0 1501.85n 0 1502.15n {vdd} 2101.85n {vdd} 2102.15n 0 2301.85n 0 2302.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_cerbi x_cerbi_s vssa vssa vddd vddd x_cerbi_r sky130_fd_sc_hd__buf_1
vx_dfg x_dfg_s 0 pwl(0.00n 0 701.85n 0 702.15n {vdd} 901.85n {vdd} 902.15n 0 1301.85n 0 1302.15n {vdd} 1501.85n {vdd} 1502.15n 0 2101.85n 0 2102.15n {vdd} 2301.85n {vdd} 2302.15n 0)
xbx_dfg x_dfg_s vssa vssa vddd vddd x_dfg_r sky130_fd_sc_hd__buf_1
vx_dfi x_dfi_s 0 pwl(0.00n {vdd} 701.85n {vdd} 702.15n 0 901.85n 0 902.15n {vdd} 1301.85n {vdd} 1302.15n 0 1501.85n 0 1502.15n {vdd} 2101.85n {vdd} 2102.15n 0 2301.85n 0 2302.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_dfi x_dfi_s vssa vssa vddd vddd x_dfi_r sky130_fd_sc_hd__buf_1
vx_dxg x_dxg_s 0 pwl(0.00n 0 1301.85n 0 1302.15n {vdd} 1501.85n {vdd} 1502.15n 0 2101.85n 0 2102.15n {vdd} 2301.85n {vdd} 2302.15n 0)
xbx_dxg x_dxg_s vssa vssa vddd vddd x_dxg_r sky130_fd_sc_hd__buf_1
vx_dxi x_dxi_s 0 pwl(0.00n {vdd} 1301.85n {vdd} 1302.15n 0 1501.85n 0 1502.15n {vdd} 2101.85n {vdd} 2102.15n 0 2301.85n 0 2302.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_dxi x_dxi_s vssa vssa vddd vddd x_dxi_r sky130_fd_sc_hd__buf_1
vx_cx_s x_cx_s_s 0 pwl(0.00n 0 1301.85n 0 1302.15n {vdd} 1501.85n {vdd} 1502.15n 0 2101.85n 0 2102.15n {vdd} 2301.85n {vdd} 2302.15n 0)
xbx_cx_s x_cx_s_s vssa vssa vddd vddd x_cx_s_r sky130_fd_sc_hd__buf_1
vx_cx_n x_cx_n_s 0 pwl(0.00n 0 1501.85n 0 1502.15n {vdd} 1701.85n {vdd} 1702.15n 0 2301.85n 0 2302.15n {vdd} 2501.85n {vdd} 2502.15n 0)
xbx_cx_n x_cx_n_s vssa vssa vddd vddd x_cx_n_r sky130_fd_sc_hd__buf_1
vx_cx_o x_cx_o_s 0 pwl(0.00n 0 1101.85n 0 1102.15n {vdd} 1301.85n {vdd} 1302.15n 0 1901.85n 0 1902.15n {vdd} 2101.85n {vdd} 2102.15n 0 2701.85n 0 2702.15n {vdd} 2901.85n {vdd} 2902.15n 0)
xbx_cx_o x_cx_o_s vssa vssa vddd vddd x_cx_o_r sky130_fd_sc_hd__buf_1
vx_cx_c x_cx_c_s 0 pwl(0.00n {vdd} 1101.85n {vdd} 1102.15n 0 1701.85n 0 1702.15n {vdd} 1901.85n {vdd} 1902.15n 0 2501.85n 0 2502.15n {vdd} 2701.85n {vdd} 2702.15n 0 2901.85n 0 2902.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_cx_c x_cx_c_s vssa vssa vddd vddd x_cx_c_r sky130_fd_sc_hd__buf_1
vx_in x_in_s 0 pwl(0.00n 0 501.85n 0 502.15n {vdd} 701.85n {vdd} 702.15n 0)
xbx_in x_in_s vssa vssa vddd vddd x_in_r sky130_fd_sc_hd__buf_1
vx_cr_c x_cr_c_s 0 pwl(0.00n {vdd} 501.85n {vdd} 502.15n 0 1101.85n 0 1102.15n {vdd} 1301.85n {vdd} 1302.15n 0 1701.85n 0 1702.15n {vdd} 2101.85n {vdd} 2102.15n 0 2501.85n 0 2502.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_cr_c x_cr_c_s vssa vssa vddd vddd x_cr_c_r sky130_fd_sc_hd__buf_1
vx_cr_h x_cr_h_s 0 pwl(0.00n 0 1501.85n 0 1502.15n {vdd} 1701.85n {vdd} 1702.15n 0 2101.85n 0 2102.15n {vdd} 2301.85n {vdd} 2302.15n 0)
xbx_cr_h x_cr_h_s vssa vssa vddd vddd x_cr_h_r sky130_fd_sc_hd__buf_1
vx_cr_l x_cr_l_s 0 pwl(0.00n 0 1301.85n 0 1302.15n {vdd} 1501.85n {vdd} 1502.15n 0 2301.85n 0 2302.15n {vdd} 2501.85n {vdd} 2502.15n 0)
xbx_cr_l x_cr_l_s vssa vssa vddd vddd x_cr_l_r sky130_fd_sc_hd__buf_1
vx_cz_o x_cz_o_s 0 pwl(0.00n 0 1501.85n 0 1502.15n {vdd} 1701.85n {vdd} 1702.15n 0 2301.85n 0 2302.15n {vdd} 2501.85n {vdd} 2502.15n 0)
xbx_cz_o x_cz_o_s vssa vssa vddd vddd x_cz_o_r sky130_fd_sc_hd__buf_1
vx_cz_c x_cz_c_s 0 pwl(0.00n {vdd} 1501.85n {vdd} 1502.15n 0 1901.85n 0 1902.15n {vdd} 2301.85n {vdd} 2302.15n 0 2701.85n 0 2702.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_cz_c x_cz_c_s vssa vssa vddd vddd x_cz_c_r sky130_fd_sc_hd__buf_1
vx_df_o x_df_o_s 0 pwl(0.00n 0 701.85n 0 702.15n {vdd} 901.85n {vdd} 902.15n 0 1301.85n 0 1302.15n {vdd} 1501.85n {vdd} 1502.15n 0 2101.85n 0 2102.15n {vdd} 2301.85n {vdd} 2302.15n 0)
xbx_df_o x_df_o_s vssa vssa vddd vddd x_df_o_r sky130_fd_sc_hd__buf_1
vx_df_c x_df_c_s 0 pwl(0.00n {vdd} 701.85n {vdd} 702.15n 0 901.85n 0 902.15n {vdd} 1301.85n {vdd} 1302.15n 0 1501.85n 0 1502.15n {vdd} 2101.85n {vdd} 2102.15n 0 2301.85n 0 2302.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_df_c x_df_c_s vssa vssa vddd vddd x_df_c_r sky130_fd_sc_hd__buf_1
vx_dx_c x_dx_c_s 0 pwl(0.00n {vdd} 1301.85n {vdd} 1302.15n 0 1501.85n 0 1502.15n {vdd} 2101.85n {vdd} 2102.15n 0 2301.85n 0 2302.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_dx_c x_dx_c_s vssa vssa vddd vddd x_dx_c_r sky130_fd_sc_hd__buf_1
vx_dr_h x_dr_h_s 0 pwl(0.00n 0 1301.85n 0 1302.15n {vdd} 1501.85n {vdd} 1502.15n 0)
xbx_dr_h x_dr_h_s vssa vssa vddd vddd x_dr_h_r sky130_fd_sc_hd__buf_1
vx_dr_l x_dr_l_s 0 pwl(0.00n 0 2101.85n 0 2102.15n {vdd} 2301.85n {vdd} 2302.15n 0)
xbx_dr_l x_dr_l_s vssa vssa vddd vddd x_dr_l_r sky130_fd_sc_hd__buf_1
vx_d1_c x_d1_c_s 0 pwl(0.00n {vdd} 501.85n {vdd} 502.15n 0 701.85n 0 702.15n {vdd} 1301.85n {vdd} 1302.15n 0 1501.85n 0 1502.15n {vdd} 2101.85n {vdd} 2102.15n 0 2301.85n 0 2302.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_d1_c x_d1_c_s vssa vssa vddd vddd x_d1_c_r sky130_fd_sc_hd__buf_1
vx_d2_c x_d2_c_s 0 pwl(0.00n {vdd} 1301.85n {vdd} 1302.15n 0 1501.85n 0 1502.15n {vdd} 2101.85n {vdd} 2102.15n 0 2301.85n 0 2302.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_d2_c x_d2_c_s vssa vssa vddd vddd x_d2_c_r sky130_fd_sc_hd__buf_1
vx_osh x_osh_s 0 pwl(0.00n {vdd} 701.85n {vdd} 702.15n 0 901.85n 0 902.15n {vdd} 1101.85n {vdd} 1102.15n 0 1701.85n 0 1702.15n {vdd} 1901.85n {vdd} 1902.15n 0 2501.85n 0 2502.15n {vdd} 2701.85n {vdd} 2702.15n 0 2901.85n 0 2902.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbx_osh x_osh_s vssa vssa vddd vddd x_osh_r sky130_fd_sc_hd__buf_1
vs_rst s_rst_s 0 pwl(0.00n {vdd} 901.85n {vdd} 902.15n 0 1101.85n 0 1102.15n {vdd} 1301.85n {vdd} 1302.15n 0 1901.85n 0 1902.15n {vdd} 2101.85n {vdd} 2102.15n 0 2701.85n 0 2702.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbs_rst s_rst_s vssa vssa vddd vddd s_rst_r sky130_fd_sc_hd__buf_1
vs_csg s_csg_s 0 pwl(0.00n 0 1301.85n 0 1302.15n {vdd} 1701.85n {vdd} 1702.15n 0 2101.85n 0 2102.15n {vdd} 2501.85n {vdd} 2502.15n 0)
xbs_csg s_csg_s vssa vssa vddd vddd s_csg_r sky130_fd_sc_hd__buf_1
vs_csi s_csi_s 0 pwl(0.00n {vdd} 1301.85n {vdd} 1302.15n 0 1701.85n 0 1702.15n {vdd} 2101.85n {vdd} 2102.15n 0 2501.85n 0 2502.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbs_csi s_csi_s vssa vssa vddd vddd s_csi_r sky130_fd_sc_hd__buf_1
vs_dsg s_dsg_s 0 pwl(0.00n 0 901.85n 0 902.15n {vdd} 1101.85n {vdd} 1102.15n 0 1701.85n 0 1702.15n {vdd} 1901.85n {vdd} 1902.15n 0 2501.85n 0 2502.15n {vdd} 2701.85n {vdd} 2702.15n 0)
xbs_dsg s_dsg_s vssa vssa vddd vddd s_dsg_r sky130_fd_sc_hd__buf_1
vs_dsi s_dsi_s 0 pwl(0.00n {vdd} 901.85n {vdd} 902.15n 0 1101.85n 0 1102.15n {vdd} 1701.85n {vdd} 1702.15n 0 1901.85n 0 1902.15n {vdd} 2501.85n {vdd} 2502.15n 0 2701.85n 0 2702.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbs_dsi s_dsi_s vssa vssa vddd vddd s_dsi_r sky130_fd_sc_hd__buf_1
vs_cea s_cea_s 0 pwl(0.00n 0 901.85n 0 902.15n {vdd} 1101.85n {vdd} 1102.15n 0 1301.85n 0 1302.15n {vdd} 1901.85n {vdd} 1902.15n 0 2101.85n 0 2102.15n {vdd} 2701.85n {vdd} 2702.15n 0)
xbs_cea s_cea_s vssa vssa vddd vddd s_cea_r sky130_fd_sc_hd__buf_1
vs_ceai s_ceai_s 0 pwl(0.00n {vdd} 701.85n {vdd} 702.15n 0 2901.85n 0 2902.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbs_ceai s_ceai_s vssa vssa vddd vddd s_ceai_r sky130_fd_sc_hd__buf_1
vs_cex s_cex_s 0 pwl(0.00n 0 901.85n 0 902.15n {vdd} 1101.85n {vdd} 1102.15n 0 1701.85n 0 1702.15n {vdd} 1901.85n {vdd} 1902.15n 0 2501.85n 0 2502.15n {vdd} 2701.85n {vdd} 2702.15n 0)
xbs_cex s_cex_s vssa vssa vddd vddd s_cex_r sky130_fd_sc_hd__buf_1
vs_cebi s_cebi_s 0 pwl(0.00n {vdd} 901.85n {vdd} 902.15n 0 1101.85n 0 1102.15n {vdd} 1701.85n {vdd} 1702.15n 0 1901.85n 0 1902.15n {vdd} 2501.85n {vdd} 2502.15n 0 2701.85n 0 2702.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbs_cebi s_cebi_s vssa vssa vddd vddd s_cebi_r sky130_fd_sc_hd__buf_1
vs_cs_x s_cs_x_s 0 pwl(0.00n 0 1101.85n 0 1102.15n {vdd} 1301.85n {vdd} 1302.15n 0 1901.85n 0 1902.15n {vdd} 2101.85n {vdd} 2102.15n 0 2701.85n 0 2702.15n {vdd} 2901.85n {vdd} 2902.15n 0)
xbs_cs_x s_cs_x_s vssa vssa vddd vddd s_cs_x_r sky130_fd_sc_hd__buf_1
vs_cs_o s_cs_o_s 0 pwl(0.00n 0 1301.85n 0 1302.15n {vdd} 1701.85n {vdd} 1702.15n 0 2101.85n 0 2102.15n {vdd} 2501.85n {vdd} 2502.15n 0)
xbs_cs_o s_cs_o_s vssa vssa vddd vddd s_cs_o_r sky130_fd_sc_hd__buf_1
vs_cs_c s_cs_c_s 0 pwl(0.00n {vdd} 1101.85n {vdd} 1102.15n 0 1701.85n 0 1702.15n {vdd} 1901.85n {vdd} 1902.15n 0 2501.85n 0 2502.15n {vdd} 2701.85n {vdd} 2702.15n 0 2901.85n 0 2902.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbs_cs_c s_cs_c_s vssa vssa vddd vddd s_cs_c_r sky130_fd_sc_hd__buf_1
vs_ds_x s_ds_x_s 0 pwl(0.00n 0 701.85n 0 702.15n {vdd} 901.85n {vdd} 902.15n 0 1501.85n 0 1502.15n {vdd} 1701.85n {vdd} 1702.15n 0 2301.85n 0 2302.15n {vdd} 2501.85n {vdd} 2502.15n 0)
xbs_ds_x s_ds_x_s vssa vssa vddd vddd s_ds_x_r sky130_fd_sc_hd__buf_1
vs_ds_o s_ds_o_s 0 pwl(0.00n 0 901.85n 0 902.15n {vdd} 1101.85n {vdd} 1102.15n 0 1701.85n 0 1702.15n {vdd} 1901.85n {vdd} 1902.15n 0 2501.85n 0 2502.15n {vdd} 2701.85n {vdd} 2702.15n 0)
xbs_ds_o s_ds_o_s vssa vssa vddd vddd s_ds_o_r sky130_fd_sc_hd__buf_1
vs_ds_c s_ds_c_s 0 pwl(0.00n {vdd} 701.85n {vdd} 702.15n 0 1101.85n 0 1102.15n {vdd} 1501.85n {vdd} 1502.15n 0 1901.85n 0 1902.15n {vdd} 2301.85n {vdd} 2302.15n 0 2701.85n 0 2702.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbs_ds_c s_ds_c_s vssa vssa vddd vddd s_ds_c_r sky130_fd_sc_hd__buf_1
vs_osh s_osh_s 0 pwl(0.00n {vdd} 901.85n {vdd} 902.15n 0 1101.85n 0 1102.15n {vdd} 1301.85n {vdd} 1302.15n 0 1901.85n 0 1902.15n {vdd} 2101.85n {vdd} 2102.15n 0 2701.85n 0 2702.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbs_osh s_osh_s vssa vssa vddd vddd s_osh_r sky130_fd_sc_hd__buf_1
vpre pre_s 0 pwl(0.00n {vdd} 501.85n {vdd} 502.15n 0 2901.85n 0 2902.15n {vdd} 3101.85n {vdd} 3102.15n 0)
xbpre pre_s vssa vssa vddd vddd pre_r sky130_fd_sc_hd__buf_1
vstb stb_s 0 pwl(0.00n 0 1101.85n 0 1102.15n {vdd} 1301.85n {vdd} 1302.15n 0 1901.85n 0 1902.15n {vdd} 2101.85n {vdd} 2102.15n 0 2701.85n 0 2702.15n {vdd} 2901.85n {vdd} 2902.15n 0)
xbstb stb_s vssa vssa vddd vddd stb_r sky130_fd_sc_hd__buf_1

xdut vdda vssa clk pd x_rst_r x_cxg_r x_cxi_r x_crg_r x_cri_r x_czg_r x_czi_r x_cea_r x_ceai_r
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

* switch gate loads: eight summing nmos of 1.5 um
xlx_rst vicm x_rst vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_cxg vicm x_cxg vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_cxi vicm x_cxi vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_crg vicm x_crg vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_cri vicm x_cri vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_czg vicm x_czg vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_czi vicm x_czi vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_cea vicm x_cea vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_ceai vicm x_ceai vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_cex vicm x_cex vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_cebi vicm x_cebi vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_cera vicm x_cera vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_cerai vicm x_cerai vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_cerx vicm x_cerx vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_cerbi vicm x_cerbi vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_dfg vicm x_dfg vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_dfi vicm x_dfi vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_dxg vicm x_dxg vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlx_dxi vicm x_dxi vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xls_rst vicm s_rst vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xls_csg vicm s_csg vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xls_csi vicm s_csi vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xls_dsg vicm s_dsg vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xls_dsi vicm s_dsi vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xls_cea vicm s_cea vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xls_ceai vicm s_ceai vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xls_cex vicm s_cex vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xls_cebi vicm s_cebi vicm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
* eight transmission gates of 1 um, l = 0.35
xlx_cx_s vcm x_cx_s vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cx_s_b vcm x_cx_s_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cx_n vcm x_cx_n vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cx_n_b vcm x_cx_n_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cx_o vcm x_cx_o vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cx_o_b vcm x_cx_o_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cx_c vcm x_cx_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cx_c_b vcm x_cx_c_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_in vcm x_in vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_in_b vcm x_in_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cr_c vcm x_cr_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cr_c_b vcm x_cr_c_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cr_h vcm x_cr_h vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cr_h_b vcm x_cr_h_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cr_l vcm x_cr_l vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cr_l_b vcm x_cr_l_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cz_o vcm x_cz_o vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cz_o_b vcm x_cz_o_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cz_c vcm x_cz_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_cz_c_b vcm x_cz_c_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_df_o vcm x_df_o vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_df_o_b vcm x_df_o_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_df_c vcm x_df_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_df_c_b vcm x_df_c_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_dx_c vcm x_dx_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_dx_c_b vcm x_dx_c_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_dr_h vcm x_dr_h vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_dr_h_b vcm x_dr_h_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_dr_l vcm x_dr_l vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_dr_l_b vcm x_dr_l_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_d1_c vcm x_d1_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_d1_c_b vcm x_d1_c_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_d2_c vcm x_d2_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_d2_c_b vcm x_d2_c_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_osh vcm x_osh vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlx_osh_b vcm x_osh_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_cs_x vcm s_cs_x vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_cs_x_b vcm s_cs_x_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_cs_o vcm s_cs_o vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_cs_o_b vcm s_cs_o_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_cs_c vcm s_cs_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_cs_c_b vcm s_cs_c_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_ds_x vcm s_ds_x vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_ds_x_b vcm s_ds_x_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_ds_o vcm s_ds_o vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_ds_o_b vcm s_ds_o_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_ds_c vcm s_ds_c vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_ds_c_b vcm s_ds_c_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_osh vcm s_osh vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls_osh_b vcm s_osh_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpre vcm pre vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpre_b vcm pre_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two comparator strobe inputs
xlstb vssa stb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlstbp vdda stb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cmfb switches in two otas
xlcma vcm cma vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcma_b vcm cma_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcmb vcm cmb vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcmb_b vcm cmb_b vcm vnw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save clk rck pd vdda i(vdd) xdut.en_s x_cx_s_r x_rst x_cxg x_cxi x_crg x_cri x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi s_rst s_csg s_csi s_dsg s_dsi s_cea s_ceai s_cex s_cebi x_cx_s x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b x_cr_h x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b x_dx_c x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b s_cs_x s_cs_x_b s_cs_o s_cs_o_b s_cs_c s_cs_c_b s_ds_x s_ds_x_b s_ds_o s_ds_o_b s_ds_c s_ds_c_b s_osh s_osh_b pre pre_b stb cma cma_b cmb cmb_b
tran 1n 4500.0n

* switches that conduct, and summing and signal ones fully on
let vs = v(vdda)
let n_on = 0*vs
let n_sum = 0*vs
let n_sig = 0*vs
foreach line x_rst x_cxg x_cxi x_crg x_cri x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi s_rst s_csg s_csi s_dsg s_dsi s_cea s_ceai s_cex s_cebi
  let n_on = n_on + (v($line) gt 0.3*vs)
  let n_sum = n_sum + (v($line) gt 0.3*vs)
end
foreach line x_cx_s x_cx_n x_cx_o x_cx_c x_in x_cr_c x_cr_h x_cr_l x_cz_o x_cz_c x_df_o x_df_c x_dx_c x_dr_h x_dr_l x_d1_c x_d2_c x_osh s_cs_x s_cs_o s_cs_c s_ds_x s_ds_o s_ds_c s_osh pre
  let n_on = n_on + ((v($line) gt 0.3*vs) or (v({$line}_b) lt 0.7*vs))
  let n_sig = n_sig + ((v($line) gt 0.5*vs) and (v({$line}_b) lt 0.5*vs))
end

* each phase change: gap and early-before-late margin
let gap_ns = 1e3
let early_ns = 1e3
let failures = 0
let k = 1
while k <= 14
  let tk = 100n + k*200n
  let tw = tk + 30n
  let toff = -1
  let ton = -1
  let tsum = -1
  let tsig = -1
  meas tran toff when n_on=0.5 fall=1 from=$&tk to=$&tw
  meas tran ton when n_on=0.5 rise=1 from=$&tk to=$&tw
  meas tran tsum when n_sum=0.5 fall=1 from=$&tk to=$&tw
  meas tran nk find n_sig at=$&tk
  let lvl = nk - 0.5
  meas tran tsig when n_sig=$&lvl fall=1 from=$&tk to=$&tw
  if (toff < 0) or (ton < 0) or (tsum < 0) or (tsig < 0)
    let failures = failures + 1
  else
    let gap = (ton - toff)*1e9
    let early = (tsig - tsum)*1e9
    let toff_ns = (toff - tk)*1e9
    let ton_ns = (ton - tk)*1e9
    echo "edge $&k off $&toff_ns on $&ton_ns gap $&gap early $&early"
    if gap < gap_ns
      let gap_ns = gap
    end
    if early < early_ns
      let early_ns = early
    end
  end
  let k = k + 1
end
echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "edge_failures = $&failures"

* strobe after the falling clk of the first t3 clock
let tf = 100n + 5*200n + 95n
let tw = tf + 20n
let tr = tf + 100n
let trw = tr + 20n
meas tran tclkf when v(clk)=0.9 fall=1 from=$&tf to=$&tw
meas tran tstbr when v(stb)=0.9 rise=1 from=$&tf to=$&tw
meas tran tclkr when v(clk)=0.9 rise=1 from=$&tr to=$&trw
meas tran tstbf when v(stb)=0.9 fall=1 from=$&tr to=$&trw
let stb_rise_ns = (tstbr - tclkf)*1e9
let stb_fall_ns = (tstbf - tclkr)*1e9
echo "stb_rise_ns = $&stb_rise_ns"
echo "stb_fall_ns = $&stb_fall_ns"

* signal-side blank against the request edge, first p1
let tp = 100n + 6*200n - 5n
let tpw = tp + 20n
meas tran tclkp when v(clk)=0.9 rise=1 from=$&tp to=$&tpw
meas tran tblank when v(xdut.en_s)=0.9 fall=1 from=$&tp to=$&tpw
meas tran treq when v(x_cx_s_r)=0.9 rise=1 from=$&tp to=$&tpw
let blank_ns = (tblank - tclkp)*1e9
let blank_margin_ns = (treq - tblank)*1e9
echo "blank_ns = $&blank_ns"
echo "blank_margin_ns = $&blank_margin_ns"

* request clock against the signal-side blank and the end of the gap
meas tran trck when v(rck)=0.9 rise=1 from=$&tp to=$&tpw
let rck_ns = (trck - tclkp)*1e9
let rck_margin_ns = (trck - tblank)*1e9
echo "rck_ns = $&rck_ns"
echo "rck_margin_ns = $&rck_margin_ns"

* operating current over the conversion clocks, sleep current over the last microsecond
let t1 = 300n
meas tran qop integ i(vdd) from=$&t1 to=3100.0n
let idd_ua = -qop/(3100.0n - t1)*1e6
let ts = 4500.0n - 1u
meas tran qsl integ i(vdd) from=$&ts to=4500.0n
let sleep_ua = -qsl/1u*1e6
echo "idd_ua = $&idd_ua"
echo "sleep_ua = $&sleep_ua"
.endc
.end

