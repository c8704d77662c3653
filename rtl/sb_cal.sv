// ----------------------------------------------------------------------------
// sb_cal: band calibration, binary search with least difference
// ----------------------------------------------------------------------------
module sb_cal #(
  parameter int WC = 7              // wraps counter width (sb_wraps)
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,      // one period: the search begins next period
  input  logic          abort,
  input  logic [3:0]    p,          // N - 16, latched by sb_seq
  input  logic [4:0]    k,          // latched by sb_seq
  input  logic          force_band,
  input  logic [5:0]    band_force,
  input  logic [WC-1:0] c,          // wraps, cnt_clk: still for the read period
  input  logic          quiet,      // sb_refwd, cnt_clk: the reference stopped in the window; still likewise
  input  logic [6:0]    cnt_bits,   // {q3, q2, q1, q0, qa, qb, qf}: still once the gate stopped
  output logic [5:0]    band,
  output logic          cnt_en,
  output logic          cnt_clr,
  output logic          busy,       // 6(k+2)+3 periods from start
  output logic          done,       // last period: band and err valid
  output logic          err,        // result R = 0 or 63: target outside the bank
  output logic [7:0]    least_diff  // quarter counts, saturating
);
  typedef enum logic [2:0] {
    S_IDLE, S_START, S_APPLY, S_COUNT, S_READ, S_LOAD, S_FINISH
  } state_t;

  state_t st, st_d;
  logic [2:0]  bit_q;               // trial bit, b5 down to b0
  logic [4:0]  per_q;               // counting periods
  logic [5:0]  sar_q, sar_d;        // bits kept so far
  logic [5:0]  code_d;
  logic [12:0] target_q;            // 4 N k
  logic [9:0]  nk;
  logic [12:0] best_q;              // least |count - target|
  logic [5:0]  best_code_q;
  logic [1:0]  tries_q;             // searches left for a coarse result
  logic [12:0] n_keep_q, n_drop_q;  // counts of the last trial kept (R) and the last dropped (R + 1)
  logic [12:0] n_kprev_q;           // count of the kept trial before it (K: R less its lowest set bit)

  // count in quarter cycles (contract): n = 4 (16 c + q) + 2 qa + d
  logic [3:0]  q;
  logic        qa, qb, qf;
  logic [12:0] n1, n, diff;
  logic        keep, overrun, better, coarse;
  logic [5:0]  trial;
  logic [12:0] bound, best_d, n_keep_d, n_drop_d, step, diff_r, diff_r1;
  logic [5:0]  best_code_d;
  logic        off_r, off_k, has_k;
  logic [12:0] n_kprev_d, span_k;
  logic [2:0]  tz;                  // R - K = 2^tz
  logic [18:0] step_sh;

  assign {q, qa, qb, qf} = cnt_bits;
  assign nk      = {5'd0, 1'b1, p} * {5'd0, k};   // N = 16 + p, p = 0..4
  assign n1      = {c, q, 2'b00} + {11'd0, qa, 1'b0} + {12'd0, qa != qb && qf};
  assign n       = (qa != qb && !qf && n1 != 13'd0) ? n1 - 13'd1 : n1;
  assign diff    = n > target_q ? n - target_q : target_q - n;
  assign keep    = n > target_q;            // f too high: keep the bit, more capacitance
  assign overrun = &c | quiet;              // the reference stopped in the window: a void count
  assign trial   = band;
  assign better  = diff < best_q || (diff == best_q && trial > best_code_q);   // tie to the higher code
  // coarse: a decision spoilt by a reference stop too short for sb_refwd (R2-2). A stop only lengthens a
  // window, so the spoilt trial reads high: kept, it is R (every later trial is slower, dropped); dropped
  // with a count near the target, it wins the least difference away from R and R + 1.
  //   least difference above bound: target/32 (3.1%) + 2 counts, over half the bank's largest step near
  //     4..5 GHz (4.5% at ss, 2.8% at tt) with the count's quantisation
  //   step n(R) - n(R + 1) above 2 bound: more than the bank's largest step
  //   least difference below both R's and R + 1's: in a monotonic bank no code is nearer than both (a tie
  //     of equal counts away from them, at small k, is not coarse)
  //   step n(R) - n(R + 1) above twice the mean step from K to R, n(K) - n(R) over 2^tz codes: R read high
  //     (a local step up to twice the mean passes: 1.5 at most near the targets at tt)
  assign bound    = {5'd0, target_q[12:5]} + 13'd2;
  assign best_d   = better ? diff : best_q;
  assign n_keep_d = keep ? n : n_keep_q;
  assign n_drop_d = keep ? n_drop_q : n;
  assign step     = n_keep_d - n_drop_d;
  assign best_code_d = better ? trial : best_code_q;
  assign diff_r   = n_keep_d - target_q;
  assign diff_r1  = target_q - n_drop_d;
  assign off_r    = best_d < diff_r && best_d < diff_r1;
  assign n_kprev_d = keep ? n_keep_q : n_kprev_q;
  assign has_k    = (sar_d & (sar_d - 6'd1)) != 6'd0;
  always_comb begin
    tz = 3'd5;
    for (int i = 4; i >= 0; i--) if (sar_d[i]) tz = 3'(i);
  end
  assign span_k   = n_kprev_d - n_keep_d;
  assign step_sh  = {6'd0, step} << tz;
  assign off_k    = has_k && (n_kprev_d <= n_keep_d || step_sh > {5'd0, span_k, 1'b0});
  assign coarse   = best_d > bound || step > {bound[11:0], 1'b0} || off_r || off_k;

  // next state
  always_comb begin
    st_d   = st;
    sar_d  = sar_q;
    code_d = band;
    case (st)
      S_IDLE:   if (start) st_d = S_START;
                else if (force_band) code_d = band_force;
      S_START:  begin st_d = S_APPLY; sar_d = 6'd0; code_d = 6'b100000; end
      S_APPLY:  st_d = S_COUNT;
      S_COUNT:  if (per_q == k - 5'd1) st_d = S_READ;
      S_READ:   if (overrun) st_d = S_START;             // search again from b5
                else begin
                  sar_d = keep ? trial : sar_q;
                  if (bit_q == 3'd0) begin
                    if (sar_d != 6'd0 && sar_d != 6'd63 && coarse && tries_q != 2'd0)
                      st_d = S_START;                    // search again from b5, at most twice
                    else begin
                      st_d   = S_LOAD;
                      code_d = best_code_d;
                    end
                  end else begin
                    st_d   = S_APPLY;
                    code_d = sar_d | (6'd1 << (bit_q - 3'd1));
                  end
                end
      S_LOAD:   st_d = S_FINISH;
      S_FINISH: st_d = S_IDLE;
      default:  st_d = S_IDLE;
    endcase
    if (abort) st_d = S_IDLE;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st          <= S_IDLE;
      bit_q       <= 3'd5;
      per_q       <= 5'd0;
      sar_q       <= 6'd0;
      target_q    <= 13'd0;
      best_q      <= '1;
      best_code_q <= 6'd0;
      tries_q     <= 2'd0;
      n_keep_q    <= 13'd0;
      n_kprev_q   <= 13'd0;
      n_drop_q    <= 13'd0;
      band        <= 6'd32;
      cnt_en      <= 1'b0;
      cnt_clr     <= 1'b1;
      err         <= 1'b0;
    end else begin
      st      <= st_d;
      sar_q   <= sar_d;
      band    <= code_d;
      cnt_en  <= st_d == S_COUNT;           // exactly k periods
      cnt_clr <= st_d != S_COUNT && st_d != S_READ;
      per_q   <= st == S_COUNT ? per_q + 5'd1 : 5'd0;
      if (st == S_IDLE && st_d == S_START)                    tries_q <= 2'd2;
      else if (st == S_READ && st_d == S_START && !overrun)   tries_q <= tries_q - 2'd1;
      case (st)
        S_START: begin
          bit_q    <= 3'd5;
          target_q <= {1'b0, nk, 2'b00};
          best_q   <= '1;
          best_code_q <= 6'd0;
          n_keep_q <= '0;
          n_kprev_q <= '0;
          n_drop_q <= '0;
          err      <= 1'b0;
        end
        S_READ: if (!overrun) begin
          if (better) begin
            best_q      <= diff;
            best_code_q <= trial;
          end
          if (keep) begin
            n_kprev_q <= n_keep_q;
            n_keep_q  <= n;
          end else    n_drop_q <= n;
          bit_q <= bit_q - 3'd1;
        end
        S_LOAD: err <= sar_q == 6'd0 || sar_q == 6'd63;
        default: ;
      endcase
    end

  assign busy       = st != S_IDLE;
  assign done       = st == S_FINISH;
  assign least_diff = |best_q[12:8] ? 8'hff : best_q[7:0];
endmodule
