`timescale 1ns / 1ps

module seq_tb;

  localparam real Clock = 200.0;
  localparam real Vr = 0.8;
  localparam real Lsb = 2.0 * Vr / 1024.0;
  localparam int Conversions = 240;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic tmode = 1'b0;
  logic dh, dl;
  logic pd;
  logic x_rst_r, x_cxg_r, x_cxi_r, x_crg_r, x_cri_r, x_czg_r, x_czi_r;
  logic x_cea_r, x_ceai_r, x_cex_r, x_cebi_r, x_cera_r, x_cerai_r, x_cerx_r, x_cerbi_r;
  logic x_dfg_r, x_dfi_r, x_dxg_r, x_dxi_r;
  logic x_cx_s_r, x_cx_n_r, x_cx_o_r, x_cx_c_r, x_in_r, x_cr_c_r, x_cr_h_r, x_cr_l_r;
  logic x_cz_o_r, x_cz_c_r, x_df_o_r, x_df_c_r, x_dx_c_r, x_dr_h_r, x_dr_l_r;
  logic x_d1_c_r, x_d2_c_r, x_osh_r;
  logic s_rst_r, s_csg_r, s_csi_r, s_dsg_r, s_dsi_r, s_cea_r, s_ceai_r, s_cex_r, s_cebi_r;
  logic s_cs_x_r, s_cs_o_r, s_cs_c_r, s_ds_x_r, s_ds_o_r, s_ds_c_r, s_osh_r;
  logic pre_r, stb_r;
  logic [9:0] code;
  logic done, tdo;

  arrcyc_seq dut (.*);

  always #(Clock / 2) clk = ~clk;

  // behavioural loop: ideal x2 and s&h, comparators with a random offset
  real vin, sampled, residue, high_offset, low_offset;
  integer seed = 20261221;
  integer model_sum;

  always @(posedge clk) begin
    #1;
    if (x_in_r) sampled = vin;
    if (x_cx_o_r && x_crg_r) begin
      residue = sampled;
      model_sum = 0;
    end
    if (x_cz_o_r) residue = 2.0 * residue - (x_cr_h_r ? Vr : 0.0) + (x_cr_l_r ? Vr : 0.0);
  end

  always @(negedge clk) begin
    if (stb_r) begin
      dh = residue > Vr / 4 + high_offset;
      dl = residue > -Vr / 4 + low_offset;
      model_sum = 2 * model_sum + ((dh && dl) ? 1 : (!dh && !dl) ? -1 : 0);
    end
  end

  // checks
  integer failures = 0;
  integer checked = 0;
  integer clocks_since_track = 0;
  logic aborted = 1'b0;

  function automatic integer clamp_code(input integer value);
    return value < 0 ? 0 : value > 1023 ? 1023 : value;
  endfunction

  function automatic integer floor_div4(input integer value);
    return value >= 0 ? value / 4 : -((-value + 3) / 4);
  endfunction

  // the session after the aborted conversion runs in test mode, correction off
  logic correction_off = 1'b0;

  // error capacitor plates: never on two nodes, cer and the plate b of cex never floating,
  // cer plate a on the summing node only in p1 and p2
  always @(posedge clk) begin
    #2;
    if ((x_cea_r && x_ceai_r) || (x_cex_r && x_cebi_r) || (x_cera_r && x_cerai_r) || (x_cerx_r && x_cerbi_r)) begin
      failures++;
      $display("fail: an error capacitor plate on two nodes");
    end
    if (!(x_cex_r || x_cebi_r) || !(x_cera_r || x_cerai_r) || !(x_cerx_r || x_cerbi_r)) begin
      failures++;
      $display("fail: an error capacitor plate floating");
    end
    if (x_cera_r && !(x_cx_s_r || x_cx_n_r)) begin
      failures++;
      $display("fail: cer plate a on the summing node outside p1 and p2");
    end
    if (!correction_off && (x_cx_s_r || x_cx_n_r) && !x_cera_r) begin
      failures++;
      $display("fail: cer plate a off the summing node in p1 or p2 with correction on");
    end
    if (correction_off && (x_cea_r || x_cex_r || x_cera_r || x_cerx_r)) begin
      failures++;
      $display("fail: an error capacitor on a summing node with correction off");
    end
  end

  always @(posedge clk) begin
    #2;
    if (x_in_r) clocks_since_track = 0;
    else clocks_since_track++;
    if (done) begin
      integer expected;
      integer ideal;
      integer given;
      given = code;
      expected = clamp_code(floor_div4(model_sum + 2048));
      ideal = clamp_code($floor(sampled / Lsb + 512.0));
      checked++;
      if (aborted) begin
        failures++;
        $display("fail: done after an aborted conversion");
      end
      if (clocks_since_track != 45) begin
        failures++;
        $display("fail: done %0d clocks after tracking, not 45", clocks_since_track);
      end
      if (code !== expected[9:0]) begin
        failures++;
        $display("fail: code %0d for decisions giving %0d (vin %f)", code, expected, sampled);
      end
      if (given - ideal > 1 || ideal - given > 1) begin
        failures++;
        $display("fail: code %0d, ideal %0d (vin %f)", code, ideal, sampled);
      end
    end
  end

  // stimulus
  task automatic new_input();
    vin = ($random(seed) % 1000) / 1000.0 * 0.85;
    high_offset = ($random(seed) % 1000) / 1000.0 * 0.09;
    low_offset = ($random(seed) % 1000) / 1000.0 * 0.09;
  endtask

  integer track_edges = 0;
  integer wake_clocks;

  always @(posedge clk) if (x_in_r) begin
    #5 track_edges++;
    new_input();
  end

  initial begin
    vin = 0.3;
    high_offset = 0.0;
    low_offset = 0.0;
    repeat (3) @(posedge clk);
    #10 en = 1'b1;

    // first conversion starts 1 us after enable
    wake_clocks = 0;
    @(posedge clk);
    while (!x_in_r) begin
      @(posedge clk);
      #3 wake_clocks++;
    end
    if (wake_clocks != 5) begin
      failures++;
      $display("fail: first conversion %0d clocks after enable, not 5", wake_clocks);
    end

    // a conversion ended by enable going low gives no done
    repeat (120 * 50) @(posedge clk);
    repeat (20) @(posedge clk);
    #10 en = 1'b0;
    aborted = 1'b1;
    repeat (60) @(posedge clk);
    if (!pd) begin
      failures++;
      $display("fail: no sleep after enable fell");
    end
    aborted = 1'b0;
    tmode = 1'b1;
    #10 en = 1'b1;
    correction_off = 1'b1;

    while (checked < Conversions) @(posedge clk);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

  initial begin
    #(Clock * 50 * (Conversions + 30));
    $display("fail: time-out");
    $display("failures = %0d", failures + 1);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
