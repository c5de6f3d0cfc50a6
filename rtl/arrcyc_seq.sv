`timescale 1ns / 1ps

module arrcyc_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       tmode,
    input  logic       dh,
    input  logic       dl,
    output logic       pd,
    output logic       x_rst_r, x_cxg_r, x_cxi_r, x_crg_r, x_cri_r, x_czg_r, x_czi_r,
    output logic       x_cea_r, x_ceai_r, x_cex_r, x_cebi_r, x_cera_r, x_cerai_r, x_cerx_r, x_cerbi_r,
    output logic       x_dfg_r, x_dfi_r, x_dxg_r, x_dxi_r,
    output logic       x_cx_s_r, x_cx_n_r, x_cx_o_r, x_cx_c_r, x_in_r, x_cr_c_r, x_cr_h_r, x_cr_l_r,
    output logic       x_cz_o_r, x_cz_c_r, x_df_o_r, x_df_c_r, x_dx_c_r, x_dr_h_r, x_dr_l_r,
    output logic       x_d1_c_r, x_d2_c_r, x_osh_r,
    output logic       s_rst_r, s_csg_r, s_csi_r, s_dsg_r, s_dsi_r, s_cea_r, s_ceai_r, s_cex_r, s_cebi_r,
    output logic       s_cs_x_r, s_cs_o_r, s_cs_c_r, s_ds_x_r, s_ds_o_r, s_ds_c_r, s_osh_r,
    output logic       pre_r, stb_r,
    output logic [9:0] code,
    output logic       done,
    output logic       tdo
);

  localparam int WakeClocks = 5;
  localparam int ConversionClocks = 50;
  localparam int TestConversionClocks = 90;
  localparam int BitCycles = 10;
  localparam int TestBitCycles = 20;
  localparam int SumClock = 4 + 4 * BitCycles;
  localparam int TestCyclesEnd = 4 + 4 * TestBitCycles;
  localparam int PairBits = 2 * (TestBitCycles + 1);
  localparam int Slots = 11;
  localparam int StartClock = 43;

  typedef enum logic [1:0] {Sleep, Wake, Convert} state_t;

  state_t      state, next_state;
  logic [6:0]  count, next_count;
  logic        test, next_test;
  logic        test_session;
  logic        corr;
  logic        rp, rn;
  logic [11:0] sum;

  // phase of the current clock, registered to keep the decode after the clock short
  logic ph_rst, ph_trk, ph_xi, ph_hi, ph_in, ph_xp, ph_db, ph_hp, ph_rt;

  // decisions are taken at the end of t3 and p4; a flip-flop of its own keeps the decision
  // registers' load off the request decode
  logic decide;

  // next step of the timeline
  logic [6:0] last_clock;
  assign last_clock = test ? 7'(TestConversionClocks - 1) : 7'(ConversionClocks - 1);

  always_comb begin
    next_state = state;
    next_count = count + 1'b1;
    next_test  = test;
    if (!en) begin
      next_state = Sleep;
      next_count = '0;
      next_test  = 1'b0;
    end else if (state == Sleep) begin
      next_state = Wake;
      next_count = '0;
    end else if (state == Wake && count == WakeClocks - 1) begin
      next_state = Convert;
      next_count = '0;
      next_test  = tmode;
    end else if (state == Convert && count == last_clock) begin
      next_count = '0;
      next_test  = tmode;
    end
  end

  // phase decode one clock ahead
  logic [6:0] next_cycles_end;
  logic       next_converting, next_cycles;
  assign next_cycles_end = next_test ? 7'(TestCyclesEnd) : 7'(SumClock);
  assign next_converting = next_state == Convert;
  assign next_cycles     = next_converting && next_count >= 4 && next_count < next_cycles_end;

  always_ff @(posedge clk) begin
    state  <= next_state;
    count  <= next_count;
    test   <= next_test;
    ph_rst <= next_state == Wake || (next_converting && next_count >= next_cycles_end);
    ph_trk <= next_converting && next_count == 0;
    ph_xi  <= next_converting && next_count == 1;
    ph_hi  <= next_converting && next_count == 2;
    ph_in  <= next_converting && next_count == 3;
    ph_xp  <= next_cycles && next_count[1:0] == 2'd0;
    ph_db  <= next_cycles && next_count[1:0] == 2'd1;
    ph_hp  <= next_cycles && next_count[1:0] == 2'd2;
    ph_rt  <= next_cycles && next_count[1:0] == 2'd3;
    decide <= next_converting && (next_count == 3 || (next_cycles && next_count[1:0] == 2'd3));
  end

  // correction is off in the test conversions of a session that starts in test mode
  always_ff @(posedge clk) begin
    if (!en) begin
      test_session <= 1'b0;
      corr <= 1'b1;
    end else if (state == Sleep) begin
      test_session <= tmode;
    end else if (next_converting && next_count == 0) begin
      corr <= !(tmode && test_session);
    end
  end

  // decision capture and rsd sum
  always_ff @(posedge clk) begin
    if (!en || state != Convert || count == 0) begin
      rp  <= 1'b0;
      rn  <= 1'b0;
      sum <= '0;
    end else if (decide) begin
      rp  <= dh && dl;
      rn  <= !dh && !dl;
      sum <= {sum[10:0], 1'b0} + ((dh && dl) ? 12'd1 : (!dh && !dl) ? 12'hfff : 12'd0);
    end
  end

  // code and done, code held in sleep
  logic signed [12:0] offset_sum;
  logic signed [12:0] shifted;
  assign offset_sum = $signed({sum[11], sum}) + 13'sd2048;
  assign shifted = offset_sum >>> 2;

  always_ff @(posedge clk) begin
    done <= en && state == Convert && count == SumClock;
    if (en && state == Sleep) begin
      code <= '0;
    end else if (en && state == Convert && count == SumClock) begin
      if (shifted < 0) code <= 10'd0;
      else if (shifted > 1023) code <= 10'd1023;
      else code <= shifted[9:0];
    end
  end

  // test-mode frame, each bit chosen one clock ahead
  logic [2*Slots-1:0] pairs;
  logic [6:0]         frame_index;
  logic [4:0]         made_slot, sent_slot, sent_bit;
  logic               framing, frame_bit, parity;
  assign framing     = state == Convert && test;
  assign frame_index = count - 7'(StartClock + 1);
  assign made_slot   = count[6:2] < Slots ? count[6:2] : count[6:2] - 5'(Slots);
  assign sent_slot   = frame_index[5:1] < Slots ? frame_index[5:1] : frame_index[5:1] - 5'(Slots);
  assign sent_bit    = 5'(2 * sent_slot) + frame_index[0];

  // decisions wait in slots because they come at half the rate that tdo sends them; a slot is
  // taken again eleven decisions later, which is always after its pair has gone out
  always_ff @(posedge clk)
    if (test && decide) pairs[2 * made_slot +: 2] <= {dl, dh};

  always_comb begin
    frame_bit = 1'b0;
    if (framing) begin
      if (count == StartClock - 1) frame_bit = 1'b1;
      else if (count == StartClock) frame_bit = corr;
      else if (count > StartClock && count <= StartClock + PairBits)
        frame_bit = pairs[sent_bit];
      else if (count == StartClock + PairBits + 1) frame_bit = parity;
    end
  end

  always_ff @(posedge clk) begin
    if (!en) begin
      tdo    <= 1'b0;
      parity <= 1'b0;
    end else begin
      tdo    <= frame_bit;
      parity <= count == 0 ? 1'b0 : parity ^ frame_bit;
    end
  end

  assign pd = state == Sleep;

  // x2 switch requests
  assign x_rst_r   = ph_rst | ph_trk | ph_hi | ph_hp;
  assign x_cxg_r   = ph_in | ph_db | ph_rt;
  assign x_cxi_r   = ph_rst | ph_trk | ph_xi | ph_hi | ph_xp | ph_hp;
  assign x_crg_r   = ph_in | ph_db;
  assign x_cri_r   = ph_rst | ph_trk | ph_xp | ph_hp | ph_rt;
  assign x_czg_r   = (ph_xp & corr) | ph_db | ph_rt;
  assign x_czi_r   = ph_rst | ph_trk | ph_xi | ph_hi | ph_in | (ph_xp & !corr);
  // with correction off the error capacitors still load the nodes in t1, and cer in p1 and p2, but
  // pass through vicm on both plates before a working phase or take the node's error on one plate
  // only, so that they return no charge and the loop keeps its feedback factor
  assign x_cea_r   = ph_xi | ((ph_in | ph_xp | ph_rt) & corr);
  assign x_ceai_r  = ph_rst | ph_trk | (!corr & !x_cea_r);
  assign x_cex_r   = ph_xi | (ph_xp & corr);
  assign x_cebi_r  = !x_cex_r;
  assign x_cera_r  = ph_xi | ph_xp | ph_db | (ph_in & corr);
  assign x_cerai_r = !x_cera_r & !(ph_hi & corr);
  assign x_cerx_r  = ph_xi | (ph_xp & corr);
  assign x_cerbi_r = !x_cerx_r;
  assign x_dfg_r   = ph_xi | ph_xp;
  assign x_dfi_r   = !x_dfg_r;
  assign x_dxg_r   = ph_xp;
  assign x_dxi_r   = !ph_xp;
  assign x_cx_s_r  = ph_xp;
  assign x_cx_n_r  = ph_db;
  assign x_cx_o_r  = ph_in | ph_rt;
  assign x_cx_c_r  = ph_rst | ph_trk | ph_xi | ph_hi | ph_hp;
  assign x_in_r    = ph_trk;
  assign x_cr_c_r  = ph_rst | ph_in | ph_hp | ph_rt | ((ph_xp | ph_db) & !rp & !rn);
  assign x_cr_h_r  = (ph_xp & rn) | (ph_db & rp);
  assign x_cr_l_r  = (ph_xp & rp) | (ph_db & rn);
  assign x_cz_o_r  = ph_db;
  assign x_cz_c_r  = ph_rst | ph_trk | ph_xi | ph_hi | ph_in | ph_xp | ph_rt;
  assign x_df_o_r  = ph_xi | ph_in | ph_xp | ph_rt;
  assign x_df_c_r  = !x_df_o_r;
  assign x_dx_c_r  = !ph_xp;
  assign x_dr_h_r  = ph_xp & rp;
  assign x_dr_l_r  = ph_xp & rn;
  assign x_d1_c_r  = !(ph_trk | (ph_xp & (rp | rn)));
  assign x_d2_c_r  = !(ph_xp & (rp | rn));
  assign x_osh_r   = ph_rst | ph_trk | ph_hi | ph_hp;

  // s&h switch requests
  assign s_rst_r  = ph_rst | ph_trk | ph_xi | ph_in | ph_rt;
  assign s_csg_r  = ph_xp | ph_db;
  assign s_csi_r  = !s_csg_r;
  assign s_dsg_r  = ph_hi | ph_hp;
  assign s_dsi_r  = !s_dsg_r;
  assign s_cea_r  = ph_hi | ph_hp | ph_xp | ph_db;
  assign s_ceai_r = ph_rst | ph_trk | (!corr & !s_cea_r);
  assign s_cex_r  = ph_hi | ph_hp;
  assign s_cebi_r = !s_cex_r;
  assign s_cs_x_r = ph_in | ph_rt;
  assign s_cs_o_r = ph_xp | ph_db;
  assign s_cs_c_r = ph_rst | ph_trk | ph_xi | ph_hi | ph_hp;
  assign s_ds_x_r = ph_xi | ph_db;
  assign s_ds_o_r = ph_hi | ph_hp;
  assign s_ds_c_r = ph_rst | ph_trk | ph_in | ph_xp | ph_rt;
  assign s_osh_r  = ph_rst | ph_trk | ph_xi | ph_in | ph_rt;

  // cmfb precharge and comparator strobe
  assign pre_r = ph_rst;
  assign stb_r = ph_in | ph_rt;

endmodule
