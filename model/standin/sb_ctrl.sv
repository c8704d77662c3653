// ----------------------------------------------------------------------------
// sb_ctrl stand-in: the contract's ports until rtl/ lands
// ----------------------------------------------------------------------------
// The model's own stand-in for h-rtl's sb_ctrl (rtl/sb_ctrl.sv), built only while that file is absent.
// Ports and registers as the contract; the real logic replaces it, and this file goes then.
module sb_ctrl (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       cnt_clk,
    input  logic       upl,
    input  logic       dnl,
    input  logic [6:0] cnt_bits,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic [5:0] band,
    output logic [3:0] p,
    output logic [1:0] isel,
    output logic       pd,
    output logic       cal,
    output logic       cp_en,
    output logic       pfd_rst,
    output logic       div_rst,
    output logic       cnt_en,
    output logic       cnt_clr,
    output logic       lock,
    output logic       cal_done,
    output logic       cal_err,
    output logic       ref_lost
);

  // registers
  logic       enable, force_band, auto_recal, recal_req, n_written;
  logic [4:0] n_reg, k_reg;
  logic [5:0] band_forced;
  logic [1:0] isel_reg;
  logic       lol_sticky, bad_write;
  logic [7:0] least_diff;
  wire        wr = psel & penable & pwrite;

  // sequencer states
  typedef enum logic [3:0] {S_OFF, S_SETTLE, S_CAL, S_CLOSE, S_WAIT, S_LOCKED, S_ERR, S_RLREC} state_t;
  state_t     state;
  logic [9:0] timer;

  // calibration
  logic [4:0]  n_cal, k_cal;
  logic [2:0]  bit_i;          // bit under trial, 5..0
  logic [1:0]  phase;          // 0 apply, 1 count, 2 decide
  logic [4:0]  kcnt;
  logic [5:0]  sar, trial, best;
  logic [13:0] best_diff;
  logic [1:0]  fin;            // 0 start, 1 trials, 2 finish
  logic        cal_q, cp_en_q, pfd_rst_q, div_rst_q, pd_q, cnt_en_q, cnt_clr_q, lock_q, cal_done_q, cal_err_q;

  // count: cnt_clk edges after cnt_clr fell, and the ripple's bits
  logic [7:0] c_cnt;
  always_ff @(posedge cnt_clk or posedge cnt_clr or negedge rst_n)
    if (!rst_n || cnt_clr) c_cnt <= '0;
    else if (c_cnt != 8'hff) c_cnt <= c_cnt + 1'b1;

  wire [3:0]  q   = cnt_bits[6:3];
  wire        qa  = cnt_bits[2], qb = cnt_bits[1], qf = cnt_bits[0];
  wire [12:0] h_a = {c_cnt, q, 1'b0} + {12'd0, qa};                  // 2 (16 c + q) + qa
  wire [13:0] n_q = (qa == qb) ? {h_a, 1'b0} : (qf ? {h_a, 1'b1} : {h_a, 1'b0} - 14'd1);
  wire [13:0] target = 14'(4 * n_cal * k_cal);
  wire [13:0] diff = (n_q > target) ? n_q - target : target - n_q;

  // lock detector
  logic dnl_s1, dnl_s2;
  logic [5:0] good;
  logic [2:0] bad;
  wire late = upl | dnl_s2;
  wire det_on = (state == S_WAIT || state == S_LOCKED) && !pfd_rst && !cal;

  // reference loss (fb_clk domain)
  logic locked_f1, locked_f2, dnl_prev, rl, tog, t1, t2, t3, back, clr_f1, clr_f2, rl_clr;
  logic [2:0] chg;
  logic rl_r1, rl_r2, back_r1, back_r2;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) tog <= 1'b0; else tog <= ~tog;

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      {locked_f1, locked_f2, dnl_prev, rl, t1, t2, t3, back, clr_f1, clr_f2} <= '0;
      chg <= '0;
    end else begin
      locked_f1 <= (state == S_LOCKED); locked_f2 <= locked_f1;
      clr_f1 <= rl_clr; clr_f2 <= clr_f1;
      t1 <= tog; t2 <= t1; t3 <= t2;
      dnl_prev <= dnl;
      if (clr_f2) begin
        rl <= 1'b0; back <= 1'b0; chg <= '0;
      end else if (!rl) begin
        if (locked_f2 && dnl && dnl_prev) rl <= 1'b1;
        chg <= '0;
      end else if (t2 != t3) begin
        if (chg == 3'd3) back <= 1'b1;
        else chg <= chg + 1'b1;
      end
    end

  // registers on ref_clk
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 0; force_band <= 0; auto_recal <= 1; recal_req <= 0; n_written <= 0;
      n_reg <= 5'd20; k_reg <= 5'd16; band_forced <= '0; isel_reg <= 2'b01;
      lol_sticky <= 0; bad_write <= 0;
    end else begin
      recal_req <= 0;
      n_written <= 0;
      if (state == S_LOCKED && bad == 3'd3 && late) lol_sticky <= 1;
      if (wr) case (paddr)
        3'd0: begin enable <= pwdata[0]; recal_req <= pwdata[1]; force_band <= pwdata[2]; auto_recal <= pwdata[3]; end
        3'd1: if (pwdata >= 8'd16 && pwdata <= 8'd20) begin n_reg <= pwdata[4:0]; n_written <= 1; end else bad_write <= 1;
        3'd2: if (pwdata >= 8'd1 && pwdata <= 8'd31) k_reg <= pwdata[4:0]; else bad_write <= 1;
        3'd3: if (pwdata <= 8'd63) band_forced <= pwdata[5:0]; else bad_write <= 1;
        3'd4: if (pwdata <= 8'd3) isel_reg <= pwdata[1:0]; else bad_write <= 1;
        3'd5: begin if (pwdata[4]) lol_sticky <= 0; if (pwdata[5]) bad_write <= 0; end
        default: bad_write <= 1;
      endcase
    end

  always_comb begin
    case (paddr)
      3'd0: prdata = {4'd0, auto_recal, force_band, 1'b0, enable};
      3'd1: prdata = {3'd0, n_reg};
      3'd2: prdata = {3'd0, k_reg};
      3'd3: prdata = {2'd0, band};
      3'd4: prdata = {6'd0, isel_reg};
      3'd5: prdata = {2'd0, bad_write, lol_sticky, ref_lost, cal_err, cal_done, lock};
      3'd6: prdata = least_diff;
      default: prdata = 8'd0;
    endcase
  end
  assign pready = 1'b1;

  // sequencer and calibration on ref_clk
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_OFF; timer <= '0;
      {dnl_s1, dnl_s2} <= '0; good <= '0; bad <= '0;
      {rl_r1, rl_r2, back_r1, back_r2} <= '0; rl_clr <= 0;
      n_cal <= 5'd20; k_cal <= 5'd16; bit_i <= 3'd5; phase <= '0; kcnt <= '0; fin <= '0;
      sar <= '0; trial <= '0; best <= '0; best_diff <= '1; least_diff <= 8'hff;
      cal_q <= 1; cp_en_q <= 0; div_rst_q <= 1; pd_q <= 1; cnt_en_q <= 0; cnt_clr_q <= 0;
      lock_q <= 0; cal_done_q <= 0; cal_err_q <= 0;
    end else begin
      dnl_s1 <= dnl; dnl_s2 <= dnl_s1;
      rl_r1 <= rl; rl_r2 <= rl_r1; back_r1 <= back; back_r2 <= back_r1;
      // lock detector: 32 periods in a row with late low; loss after 4 in a row with late high
      if (!det_on) begin good <= '0; bad <= '0; end
      else if (late) begin good <= '0; if (bad != 3'd7) bad <= bad + 1'b1; end
      else begin bad <= '0; if (good != 6'd63) good <= good + 1'b1; end

      timer <= timer + 1'b1;
      case (state)
        S_OFF: if (enable) begin state <= S_SETTLE; pd_q <= 0; timer <= '0; end
        S_SETTLE: if (timer == 10'd15) begin
          n_cal <= n_reg; k_cal <= k_reg;
          if (force_band) begin best <= band_forced; state <= S_CLOSE; end
          else begin
            state <= S_CAL; fin <= 2'd0; trial <= 6'b100000;
            bit_i <= 3'd5; phase <= 2'd0; sar <= '0; best_diff <= '1; cal_done_q <= 0;
          end
        end
        S_CAL: begin
          if (fin == 2'd0) begin
            fin <= 2'd1;  // start period
            trial <= 6'b100000;
            cnt_clr_q <= 1;
          end else if (fin == 2'd1) begin
            case (phase)
              2'd0: begin cnt_clr_q <= 0; cnt_en_q <= 1; kcnt <= 5'd1; phase <= 2'd1; end
              2'd1: if (kcnt == k_cal) begin cnt_en_q <= 0; phase <= 2'd2; end else kcnt <= kcnt + 1'b1;
              default: begin
                // decide: keep the bit when the count is above target; keep the least difference
                if (diff < best_diff || (diff == best_diff && trial > best)) begin
                  best <= trial; best_diff <= diff;
                end
                if (n_q > target) sar <= trial; else sar <= sar;
                if (bit_i == 3'd0) begin fin <= 2'd2; phase <= 2'd0; end
                else begin
                  trial <= ((n_q > target) ? trial : sar) | (6'b1 << (bit_i - 1'b1));
                  bit_i <= bit_i - 1'b1;
                  cnt_clr_q <= 1; phase <= 2'd0;
                end
              end
            endcase
          end else begin  // finish: load the optimal code
            least_diff <= (best_diff > 14'd255) ? 8'hff : best_diff[7:0];
            cal_done_q <= 1;
            if (best == 6'd0 || best == 6'd63) begin cal_err_q <= 1; state <= S_ERR; end
            else state <= S_CLOSE;
          end
        end
        S_CLOSE: begin
          cal_q <= 0; cp_en_q <= 1; div_rst_q <= 0; state <= S_WAIT; timer <= '0;
        end
        S_WAIT: begin
          if (good == 6'd31 && !late) begin state <= S_LOCKED; lock_q <= 1; end
          else if (auto_recal && timer == 10'd499) begin
            state <= S_CAL; fin <= 2'd0; trial <= 6'b100000; bit_i <= 3'd5; phase <= '0; sar <= '0; best_diff <= '1;
            cal_q <= 1; cp_en_q <= 0; div_rst_q <= 1; cal_done_q <= 0;
          end
        end
        S_LOCKED: if (bad == 3'd3 && late) begin state <= S_WAIT; lock_q <= 0; timer <= '0; end
        S_RLREC: begin  // clear ref_lost through fb_clk, then realign the divider
          rl_clr <= 1;
          if (!rl_r2 && rl_clr) begin rl_clr <= 0; div_rst_q <= 1; state <= S_CLOSE; end
        end
        S_ERR: ;
        default: state <= S_OFF;
      endcase
      // reference back after a loss: realign the divider, no new search
      if (rl_r2 && back_r2 && state != S_RLREC && state != S_ERR) begin
        state <= S_RLREC; lock_q <= 0; cp_en_q <= 0;
      end
      if (recal_req || (n_written && state != S_OFF)) begin
        state <= S_CAL; fin <= 2'd0; trial <= 6'b100000; bit_i <= 3'd5; phase <= '0; sar <= '0; best_diff <= '1;
        cal_q <= 1; cp_en_q <= 0; div_rst_q <= 1; lock_q <= 0; cal_done_q <= 0; cal_err_q <= 0;
      end
      if (state != S_CAL) begin cnt_en_q <= 0; cnt_clr_q <= 0; end
    end

  // pfd released on the falling edge after the divider
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) pfd_rst_q <= 1'b1;
    else pfd_rst_q <= div_rst_q | cal_q;

  assign band     = (state == S_CAL) ? trial : best;
  assign p        = 4'(n_cal - 5'd16);
  assign isel     = isel_reg;
  assign pd       = pd_q;
  assign cal      = cal_q;
  assign cp_en    = cp_en_q & ~rl;
  assign pfd_rst  = pfd_rst_q | rl;
  assign div_rst  = div_rst_q;
  assign cnt_en   = cnt_en_q;
  assign cnt_clr  = cnt_clr_q;
  assign lock     = lock_q & ~rl;
  assign cal_done = cal_done_q;
  assign cal_err  = cal_err_q;
  assign ref_lost = rl;

endmodule
