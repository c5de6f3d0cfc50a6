`timescale 1ns / 1ps

module phase_lines;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic tmode = 1'b0;
  logic dh = 1'b1;
  logic dl = 1'b0;
  logic pd;
  logic x_rst_r, x_cxg_r, x_cxi_r, x_crg_r, x_cri_r, x_czg_r, x_czi_r, x_cea_r;
  logic x_ceai_r, x_cex_r, x_cebi_r, x_cera_r, x_cerai_r, x_cerx_r, x_cerbi_r, x_dfg_r;
  logic x_dfi_r, x_dxg_r, x_dxi_r, x_cx_s_r, x_cx_n_r, x_cx_o_r, x_cx_c_r, x_in_r;
  logic x_cr_c_r, x_cr_h_r, x_cr_l_r, x_cz_o_r, x_cz_c_r, x_df_o_r, x_df_c_r, x_dx_c_r;
  logic x_dr_h_r, x_dr_l_r, x_d1_c_r, x_d2_c_r, x_osh_r, s_rst_r, s_csg_r, s_csi_r;
  logic s_dsg_r, s_dsi_r, s_cea_r, s_ceai_r, s_cex_r, s_cebi_r, s_cs_x_r, s_cs_o_r;
  logic s_cs_c_r, s_ds_x_r, s_ds_o_r, s_ds_c_r, s_osh_r, pre_r, stb_r;
  logic [9:0] code;
  logic done, tdo;

  arrcyc_seq dut (.*);

  always #100 clk = ~clk;

  // requests of every clock of a normal conversion and of a test conversion with correction off,
  // at d = 0 so that the reference switches rest at vcm
  string phase;
  always @(posedge clk) begin
    #1;
    phase = dut.ph_trk ? "t0" : dut.ph_xi ? "t1" : dut.ph_hi ? "t2" : dut.ph_in ? "t3" :
            dut.ph_xp ? "p1" : dut.ph_db ? "p2" : dut.ph_hp ? "p3" : dut.ph_rt ? "p4" : "";
    if (phase != "" && !pd)
      $display("%s %0d x_rst=%0d x_cxg=%0d x_cxi=%0d x_crg=%0d x_cri=%0d x_czg=%0d x_czi=%0d x_cea=%0d x_ceai=%0d x_cex=%0d x_cebi=%0d x_cera=%0d x_cerai=%0d x_cerx=%0d x_cerbi=%0d x_dfg=%0d x_dfi=%0d x_dxg=%0d x_dxi=%0d x_cx_s=%0d x_cx_n=%0d x_cx_o=%0d x_cx_c=%0d x_in=%0d x_cr_c=%0d x_cr_h=%0d x_cr_l=%0d x_cz_o=%0d x_cz_c=%0d x_df_o=%0d x_df_c=%0d x_dx_c=%0d x_dr_h=%0d x_dr_l=%0d x_d1_c=%0d x_d2_c=%0d x_osh=%0d s_rst=%0d s_csg=%0d s_csi=%0d s_dsg=%0d s_dsi=%0d s_cea=%0d s_ceai=%0d s_cex=%0d s_cebi=%0d s_cs_x=%0d s_cs_o=%0d s_cs_c=%0d s_ds_x=%0d s_ds_o=%0d s_ds_c=%0d s_osh=%0d pre=%0d stb=%0d", phase, dut.corr,
               x_rst_r, x_cxg_r, x_cxi_r, x_crg_r, x_cri_r, x_czg_r, x_czi_r, x_cea_r, x_ceai_r, x_cex_r, x_cebi_r, x_cera_r, x_cerai_r, x_cerx_r, x_cerbi_r, x_dfg_r, x_dfi_r, x_dxg_r, x_dxi_r, x_cx_s_r, x_cx_n_r, x_cx_o_r, x_cx_c_r, x_in_r, x_cr_c_r, x_cr_h_r, x_cr_l_r, x_cz_o_r, x_cz_c_r, x_df_o_r, x_df_c_r, x_dx_c_r, x_dr_h_r, x_dr_l_r, x_d1_c_r, x_d2_c_r, x_osh_r, s_rst_r, s_csg_r, s_csi_r, s_dsg_r, s_dsi_r, s_cea_r, s_ceai_r, s_cex_r, s_cebi_r, s_cs_x_r, s_cs_o_r, s_cs_c_r, s_ds_x_r, s_ds_o_r, s_ds_c_r, s_osh_r, pre_r, stb_r);
  end

  initial begin
    repeat (2) @(negedge clk);
    en = 1'b1;
    repeat (60) @(negedge clk);
    en = 1'b0;
    tmode = 1'b1;
    repeat (2) @(negedge clk);
    en = 1'b1;
    repeat (100) @(negedge clk);
    $finish;
  end

endmodule
