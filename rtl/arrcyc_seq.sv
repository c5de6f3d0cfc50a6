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
  localparam int BitCycles = 10;
  localparam int SumClock = 4 + 4 * BitCycles;

  typedef enum logic [1:0] {Sleep, Wake, Convert} state_t;

  state_t      state;
  logic [5:0]  count;
  logic        corr;
  logic        rp, rn;
  logic [11:0] sum;

  // phase of the current clock
  logic ph_rst, ph_trk, ph_xi, ph_hi, ph_in, ph_xp, ph_db, ph_hp, ph_rt;
  logic in_cycles;

  assign in_cycles = state == Convert && count >= 4 && count < SumClock;
  assign ph_rst = state == Wake || (state == Convert && count >= SumClock);
  assign ph_trk = state == Convert && count == 0;
  assign ph_xi  = state == Convert && count == 1;
  assign ph_hi  = state == Convert && count == 2;
  assign ph_in  = state == Convert && count == 3;
  assign ph_xp  = in_cycles && count[1:0] == 2'd0;
  assign ph_db  = in_cycles && count[1:0] == 2'd1;
  assign ph_hp  = in_cycles && count[1:0] == 2'd2;
  assign ph_rt  = in_cycles && count[1:0] == 2'd3;

  // state and timeline
  always_ff @(posedge clk) begin
    if (!en) begin
      state <= Sleep;
      count <= '0;
    end else begin
      case (state)
        Sleep: begin
          state <= Wake;
          count <= '0;
        end
        Wake: begin
          if (count == WakeClocks - 1) begin
            state <= Convert;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end
        default: count <= (count == ConversionClocks - 1) ? '0 : count + 1'b1;
      endcase
    end
  end

  // correction is off for a session that starts in test mode
  always_ff @(posedge clk) begin
    if (!en) corr <= 1'b1;
    else if (state == Sleep) corr <= !tmode;
  end

  // decision capture and rsd sum
  always_ff @(posedge clk) begin
    if (!en || state != Convert) begin
      rp  <= 1'b0;
      rn  <= 1'b0;
      sum <= '0;
    end else if (count == 0) begin
      rp  <= 1'b0;
      rn  <= 1'b0;
      sum <= '0;
    end else if (ph_in || ph_rt) begin
      rp  <= dh && dl;
      rn  <= !dh && !dl;
      sum <= {sum[10:0], 1'b0} + ((dh && dl) ? 12'd1 : (!dh && !dl) ? 12'hfff : 12'd0);
    end
  end

  // code and done
  logic signed [12:0] offset_sum;
  logic signed [12:0] shifted;
  assign offset_sum = $signed({sum[11], sum}) + 13'sd2048;
  assign shifted = offset_sum >>> 2;

  always_ff @(posedge clk) begin
    if (!en) begin
      code <= '0;
      done <= 1'b0;
    end else begin
      done <= state == Convert && count == SumClock;
      if (state == Convert && count == SumClock) begin
        if (shifted < 0) code <= 10'd0;
        else if (shifted > 1023) code <= 10'd1023;
        else code <= shifted[9:0];
      end
    end
  end

  assign pd = state == Sleep;
  assign tdo = 1'b0;

  // x2 switch requests
  assign x_rst_r   = ph_rst | ph_trk | ph_hi | ph_hp;
  assign x_cxg_r   = ph_in | ph_db | ph_rt;
  assign x_cxi_r   = ph_rst | ph_trk | ph_xi | ph_hi | ph_xp | ph_hp;
  assign x_crg_r   = ph_in | ph_db;
  assign x_cri_r   = ph_rst | ph_trk | ph_xp | ph_hp | ph_rt;
  assign x_czg_r   = (ph_xp & corr) | ph_db | ph_rt;
  assign x_czi_r   = ph_rst | ph_trk | ph_xi | ph_hi | ph_in | (ph_xp & !corr);
  assign x_cea_r   = (ph_xi | ph_in | ph_xp | ph_rt) & corr;
  assign x_ceai_r  = ph_rst | ph_trk | !corr;
  assign x_cex_r   = (ph_xi | ph_xp) & corr;
  assign x_cebi_r  = !x_cex_r;
  assign x_cera_r  = (ph_xp | ph_db) & corr;
  assign x_cerai_r = !x_cera_r;
  assign x_cerx_r  = ph_xp & corr;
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
  assign s_cea_r  = (ph_hi | ph_hp | ph_xp | ph_db) & corr;
  assign s_ceai_r = ph_rst | ph_trk | !corr;
  assign s_cex_r  = (ph_hi | ph_hp) & corr;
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
