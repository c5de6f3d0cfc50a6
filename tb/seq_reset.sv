`timescale 1ns / 1ps

module seq_reset;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic tmode = 1'b0;
  logic dh = 1'b0;
  logic dl = 1'b1;
  logic pd;
  logic [52:0] requests;
  logic pre_r, stb_r;
  logic [9:0] code;
  logic done, tdo;

  arrcyc_seq dut (
      .clk, .en, .tmode, .dh, .dl, .pd,
      .x_rst_r(requests[0]), .x_cxg_r(requests[1]), .x_cxi_r(requests[2]), .x_crg_r(requests[3]),
      .x_cri_r(requests[4]), .x_czg_r(requests[5]), .x_czi_r(requests[6]), .x_cea_r(requests[7]),
      .x_ceai_r(requests[8]), .x_cex_r(requests[9]), .x_cebi_r(requests[10]), .x_cera_r(requests[11]),
      .x_cerai_r(requests[12]), .x_cerx_r(requests[13]), .x_cerbi_r(requests[14]),
      .x_dfg_r(requests[15]), .x_dfi_r(requests[16]), .x_dxg_r(requests[17]), .x_dxi_r(requests[18]),
      .x_cx_s_r(requests[19]), .x_cx_n_r(requests[20]), .x_cx_o_r(requests[21]),
      .x_cx_c_r(requests[22]), .x_in_r(requests[23]), .x_cr_c_r(requests[24]), .x_cr_h_r(requests[25]),
      .x_cr_l_r(requests[26]), .x_cz_o_r(requests[27]), .x_cz_c_r(requests[28]),
      .x_df_o_r(requests[29]), .x_df_c_r(requests[30]), .x_dx_c_r(requests[31]),
      .x_dr_h_r(requests[32]), .x_dr_l_r(requests[33]), .x_d1_c_r(requests[34]),
      .x_d2_c_r(requests[35]), .x_osh_r(requests[36]), .s_rst_r(requests[37]), .s_csg_r(requests[38]),
      .s_csi_r(requests[39]), .s_dsg_r(requests[40]), .s_dsi_r(requests[41]), .s_cea_r(requests[42]),
      .s_ceai_r(requests[43]), .s_cex_r(requests[44]), .s_cebi_r(requests[45]), .s_cs_x_r(requests[46]),
      .s_cs_o_r(requests[47]), .s_cs_c_r(requests[48]), .s_ds_x_r(requests[49]),
      .s_ds_o_r(requests[50]), .s_ds_c_r(requests[51]), .s_osh_r(requests[52]),
      .pre_r, .stb_r, .code, .done, .tdo);

  always #100 clk = ~clk;

  integer unknown = 0;

  task automatic look(input string when, input logic with_code);
    logic [57:0] outputs;
    outputs = {pd, requests, pre_r, stb_r, done, tdo};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknown++;
        $display("unknown output bit %0d %s", bit_index, when);
      end
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (with_code && (code[bit_index] === 1'bx || code[bit_index] === 1'bz)) begin
        unknown++;
        $display("unknown code bit %0d %s", bit_index, when);
      end
  endtask

  // the code register is held while en is low, so it is known from the first clock with en high
  task automatic session(input logic test_at_enable, input int clocks);
    tmode = test_at_enable;
    #10 en = 1'b1;
    @(posedge clk);
    #10 look("after the first clock with en high", 1'b1);
    repeat (clocks) begin
      @(posedge clk);
      #10 look(test_at_enable ? "while converting in test mode" : "while converting", 1'b1);
    end
    en = 1'b0;
    repeat (3) begin
      @(posedge clk);
      #10 look("in sleep", 1'b1);
    end
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #10 look("after reset", 1'b0);
    session(1'b0, 70);
    session(1'b1, 200);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
