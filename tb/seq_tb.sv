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
  integer decisions;
  logic [31:0] model_high, model_low;

  always @(posedge clk) begin
    #1;
    if (x_in_r) sampled = vin;
    if (x_cx_o_r && x_crg_r) begin
      residue = sampled;
      model_sum = 0;
      decisions = 0;
    end
    if (x_cz_o_r) residue = 2.0 * residue - (x_cr_h_r ? Vr : 0.0) + (x_cr_l_r ? Vr : 0.0);
  end

  always @(negedge clk) begin
    if (stb_r) begin
      dh = residue > Vr / 4 + high_offset;
      dl = residue > -Vr / 4 + low_offset;
      if (decisions < 11) model_sum = 2 * model_sum + ((dh && dl) ? 1 : (!dh && !dl) ? -1 : 0);
      if (decisions < 32) begin
        model_high[decisions] = dh;
        model_low[decisions] = dl;
      end
      decisions++;
    end
  end

  // checks
  integer failures = 0;
  integer checked = 0;
  integer frames = 0;
  integer uncorrected_frames = 0;
  integer sleep_reads = 0;

  function automatic integer clamp_code(input integer value);
    return value < 0 ? 0 : value > 1023 ? 1023 : value;
  endfunction

  function automatic integer floor_div4(input integer value);
    return value >= 0 ? value / 4 : -((-value + 3) / 4);
  endfunction

  // mode of each conversion as the pins set it: tmode at its first clock, and at the rise of en
  logic session_test = 1'b0;
  logic conversion_open = 1'b0;
  logic conversion_test = 1'b0;
  logic correction_off = 1'b0;
  integer clocks_since_track = 0;
  integer dones = 0;
  logic [127:0] received;

  task automatic fail(input string message);
    failures++;
    $display("fail: %s", message);
  endtask

  task automatic check_frame(input integer length);
    integer bit_cycles;
    logic frame_parity;
    bit_cycles = conversion_test ? 20 : 10;
    if (length != (conversion_test ? 90 : 50))
      fail($sformatf("conversion of %0d clocks, test mode %0d", length, conversion_test));
    if (decisions != bit_cycles + 1)
      fail($sformatf("%0d decisions in a conversion, test mode %0d", decisions, conversion_test));
    if (dones != 1) fail($sformatf("%0d done strobes in a conversion", dones));
    if (!conversion_test) begin
      if (received !== '0) fail("tdo high in a normal conversion");
      return;
    end

    // frame as a tester reads it
    frames++;
    if (correction_off) uncorrected_frames++;
    for (int clock = 0; clock < 43; clock++)
      if (received[clock] !== 1'b0) fail($sformatf("tdo high at clock %0d before the start bit", clock));
    if (received[43] !== 1'b1) fail("no start bit");
    if (received[44] !== !correction_off) fail($sformatf("correction flag %b", received[44]));
    for (int k = 0; k <= bit_cycles; k++)
      if (received[2 * k + 45] !== model_high[k] || received[2 * k + 46] !== model_low[k])
        fail($sformatf("decision %0d sent as %b%b, made as %b%b", k, received[2 * k + 45],
                       received[2 * k + 46], model_high[k], model_low[k]));
    frame_parity = ^received[87:43];
    if (frame_parity !== 1'b0) fail("odd parity over the frame");
    for (int clock = 88; clock < length; clock++)
      if (received[clock] !== 1'b0) fail($sformatf("tdo high at clock %0d after the parity bit", clock));
  endtask

  // conversion bookkeeping and the frame on tdo
  always @(posedge clk) begin
    #1;
    if (x_in_r) begin
      if (conversion_open) check_frame(clocks_since_track + 1);
      conversion_open = 1'b1;
      conversion_test = tmode;
      correction_off = tmode && session_test;
      clocks_since_track = 0;
      dones = 0;
      received = '0;
    end else begin
      clocks_since_track++;
    end
    if (conversion_open && clocks_since_track < 128) received[clocks_since_track] = tdo;
    if (!conversion_open && tdo !== 1'b0) fail("tdo high outside a conversion");
  end

  // error capacitor plates: never on two nodes, the plates b never floating, cer plate a floating
  // only in t2 with correction on, and cer on the summing nodes in t1, t3, p1 and p2; with correction
  // off the plates may load the nodes but carry no charge into a working phase
  always @(posedge clk) begin
    logic t1, t2, t3, cer_phase;
    #2;
    t1 = x_dfg_r && !x_dxg_r;
    t2 = s_dsg_r && x_czi_r;
    t3 = x_crg_r && x_cx_o_r;
    cer_phase = t1 || t3 || x_cx_s_r || x_cx_n_r;
    if ((x_cea_r && x_ceai_r) || (x_cex_r && x_cebi_r) || (x_cera_r && x_cerai_r) || (x_cerx_r && x_cerbi_r))
      fail("an error capacitor plate on two nodes");
    if (!(x_cex_r || x_cebi_r) || !(x_cerx_r || x_cerbi_r))
      fail("an error capacitor plate b floating");
    if (!(x_cera_r || x_cerai_r) && !(t2 && !correction_off))
      fail("cer plate a floating outside t2");
    if (x_cera_r && !cer_phase)
      fail("cer plate a on the summing node outside t1, t3, p1 and p2");
    if (!correction_off && cer_phase && !x_cera_r)
      fail("cer plate a off the summing node in t1, t3, p1 or p2 with correction on");
    if (!correction_off && x_cerx_r != (t1 || x_cx_s_r))
      fail("cer plate b across the nodes outside t1 and p1 with correction on");
    if (correction_off && ((x_cea_r || x_cex_r || x_cerx_r) && !t1 || x_cera_r && t3))
      fail("an x2 error capacitor across or on a node outside its load phases with correction off");
    if (correction_off && t2 && !(x_ceai_r && x_cerai_r))
      fail("an x2 error capacitor not cleared in t2 with correction off");
    if (correction_off && x_cera_r && x_cerx_r && (x_cx_s_r || x_cx_n_r))
      fail("cer across the nodes in p1 with correction off");
    if (correction_off && (x_cx_o_r || s_cs_x_r) && !s_ceai_r)
      fail("cey not cleared between its dry run and the hold with correction off");
  end

  // code and done
  logic [9:0] last_code;
  logic have_code = 1'b0;
  logic en_before = 1'b0;

  always @(posedge clk) begin
    #2;
    if (done) begin
      integer expected;
      integer ideal;
      integer given;
      given = code;
      expected = clamp_code(floor_div4(model_sum + 2048));
      ideal = clamp_code($floor(sampled / Lsb + 512.0));
      checked++;
      dones++;
      last_code = code;
      have_code = 1'b1;
      if (clocks_since_track != 45)
        fail($sformatf("done %0d clocks after tracking, not 45", clocks_since_track));
      if (code !== expected[9:0])
        fail($sformatf("code %0d for decisions giving %0d (vin %f)", code, expected, sampled));
      if (given - ideal > 1 || ideal - given > 1)
        fail($sformatf("code %0d, ideal %0d (vin %f)", code, ideal, sampled));
    end

    // code held in sleep, cleared by the first clock that sees en high
    if (en && !en_before && code !== 10'd0) fail($sformatf("code %b not cleared as en rose", code));
    if (!en && have_code) begin
      sleep_reads++;
      if (code !== last_code) fail($sformatf("code %0d in sleep, %0d before", code, last_code));
    end
    if (!en && done) fail("done in sleep");
    if (!en && !pd) fail("no sleep with enable low");
    en_before = en;
  end

  // stimulus
  task automatic new_input();
    vin = ($random(seed) % 1000) / 1000.0 * 0.85;
    high_offset = ($random(seed) % 1000) / 1000.0 * 0.09;
    low_offset = ($random(seed) % 1000) / 1000.0 * 0.09;
  endtask

  always @(posedge clk) if (x_in_r) begin
    #5 new_input();
  end

  // first conversion starts 1 us after enable
  task automatic wake(input logic test_at_enable);
    integer wake_clocks;
    tmode = test_at_enable;
    session_test = test_at_enable;
    #10 en = 1'b1;
    wake_clocks = 0;
    @(posedge clk);
    while (!x_in_r) begin
      @(posedge clk);
      #3 wake_clocks++;
    end
    if (wake_clocks != 5)
      fail($sformatf("first conversion %0d clocks after enable, not 5", wake_clocks));
  endtask

  // tmode changes in the middle of a conversion, which keeps its own mode
  task automatic run_until(input integer conversions, input logic test_next);
    while (checked < conversions) @(posedge clk);
    repeat (17) @(posedge clk);
    #10 tmode = test_next;
  endtask

  initial begin
    vin = 0.3;
    high_offset = 0.0;
    low_offset = 0.0;
    repeat (3) @(posedge clk);

    // session in normal mode, test conversions with correction on
    wake(1'b0);
    run_until(40, 1'b1);
    run_until(80, 1'b0);
    run_until(100, 1'b0);

    // a conversion ended by enable going low gives no done, and sleep holds the code
    #10 en = 1'b0;
    conversion_open = 1'b0;
    repeat (60) @(posedge clk);

    // session that starts in test mode: correction off in its test conversions alone
    wake(1'b1);
    run_until(160, 1'b0);
    run_until(190, 1'b1);
    while (checked < Conversions) @(posedge clk);
    do begin
      @(posedge clk);
      #3;
    end while (!x_in_r);
    $display("frames checked: %0d, %0d of them with correction off", frames, uncorrected_frames);
    $display("codes read in sleep: %0d", sleep_reads);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

  initial begin
    #(Clock * 90 * (Conversions + 30));
    $display("fail: time-out");
    $display("failures = %0d", failures + 1);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
