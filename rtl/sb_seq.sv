// ----------------------------------------------------------------------------
// sb_seq: start-up, close, lock, recalibration and reference-loss sequencer
// ----------------------------------------------------------------------------
module sb_seq #(
  parameter int T_SETTLE = 100,     // periods for bias, vreg, ring and vcal to settle (DR3, R4-10): vreg's filter
                                    // charges within its one-shot, 360 ns at ss
  parameter int T_WAIT   = 500      // 2 us at 250 MHz: auto_recal timeout (R2-2)
) (
  input  logic       clk,           // ref_clk
  input  logic       rst_n,
  // registers
  input  logic       enable,
  input  logic       force_band,
  input  logic       auto_recal,
  input  logic       recal_req,     // CTRL.recal or a new N
  input  logic [4:0] n_reg,
  input  logic [4:0] k_reg,
  // calibration
  input  logic       cal_fin,       // sb_cal in its last period
  input  logic       cal_bad,       // with cal_fin: R = 0 or 63
  output logic       cal_start,
  output logic       cal_abort,
  output logic [3:0] p,             // N - 16, taken through SETTLE: fixed when a calibration starts
  output logic [4:0] k,
  // lock detector
  input  logic       lock_det,
  output logic       run,           // lock detector counts
  // reference loss, synchronised to ref_clk
  input  logic       rl,
  input  logic       back,
  output logic       ack,
  // loop
  output logic       pd,
  output logic       cal,
  output logic       cp_en,
  output logic       pfd_rst,
  output logic       div_rst,
  output logic       locked,
  output logic       waiting,       // in the wait for lock (the reference-loss detector's second arming)
  output logic       cal_done,
  output logic       cal_err,
  output logic       lol_set
);
  typedef enum logic [3:0] {
    S_OFF, S_SETTLE, S_CAL, S_CLOSE, S_WAIT, S_LOCKED, S_HOLD, S_ACK, S_REALIGN, S_ERR
  } state_t;

  localparam logic [8:0] SETTLE_LAST = 9'(T_SETTLE - 1);
  localparam logic [8:0] WAIT_LAST   = 9'(T_WAIT - 1);

  state_t     st, st_d;
  logic [8:0] tmr, tmr_d;
  logic       pend, pend_in, pend_d;
  logic       prst_p, prst_n;       // pfd reset: set on a rising edge, released on a falling edge

  assign pend_in = pend | recal_req;

  // loop tied to vcal, pump off, divider held
  function automatic logic cal_of(state_t s);
    return s == S_OFF || s == S_SETTLE || s == S_CAL || s == S_ERR;
  endfunction

  // loop closed: pump on, pfd and divider running
  function automatic logic closed(state_t s);
    return s == S_CLOSE || s == S_WAIT || s == S_LOCKED;
  endfunction

  // next state
  always_comb begin
    st_d      = st;
    tmr_d     = tmr == 9'h1ff ? tmr : tmr + 9'd1;
    pend_d    = pend_in;
    cal_start = 1'b0;
    cal_abort = 1'b0;
    lol_set   = 1'b0;
    case (st)
      S_OFF:     if (enable) st_d = S_SETTLE;
      S_SETTLE:  if (pend_in) tmr_d = 9'd0;           // settle again from the start
                 else if (tmr == SETTLE_LAST) begin
                   if (force_band) st_d = S_CLOSE;
                   else begin
                     st_d      = S_CAL;
                     cal_start = 1'b1;
                   end
                 end
      S_CAL:     if (pend_in) begin
                   st_d      = S_SETTLE;
                   cal_abort = 1'b1;
                 end else if (cal_fin) begin
                   if (cal_bad) st_d = S_ERR;
                   else         st_d = S_CLOSE;
                 end
      S_CLOSE:   if (rl) st_d = S_HOLD;
                 else    st_d = S_WAIT;
      S_WAIT:    if (rl)                st_d = S_HOLD;
                 else if (pend_in)      st_d = S_SETTLE;
                 else if (lock_det)     st_d = S_LOCKED;
                 else if (tmr >= WAIT_LAST && auto_recal) st_d = S_SETTLE;
      S_LOCKED:  if (rl) begin
                   st_d    = S_HOLD;
                   lol_set = 1'b1;
                 end else if (pend_in) st_d = S_SETTLE;
                 else if (!lock_det) begin
                   st_d    = S_WAIT;
                   lol_set = 1'b1;
                 end
      S_HOLD:    if (back) st_d = S_ACK;
      S_ACK:     if (!rl && !back) st_d = S_REALIGN;
      S_REALIGN: st_d = S_CLOSE;
      S_ERR:     if (pend_in) st_d = S_SETTLE;    // terminal until CTRL.recal or a new N (DR4)
      default:   st_d = S_OFF;
    endcase
    if (!enable) begin
      st_d      = S_OFF;
      cal_abort = 1'b1;
    end
    if (st_d != st) tmr_d = 9'd0;                 // every entry starts the timer, WAIT included
    if (st_d == S_SETTLE || st_d == S_OFF) pend_d = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st       <= S_OFF;
      tmr      <= 9'd0;
      pend     <= 1'b0;
      p        <= 4'd4;
      k        <= 5'd16;
      pd       <= 1'b1;
      cal      <= 1'b1;
      cp_en    <= 1'b0;
      prst_p   <= 1'b1;
      div_rst  <= 1'b1;
      locked   <= 1'b0;
      waiting  <= 1'b0;
      ack      <= 1'b0;
      cal_done <= 1'b0;
      cal_err  <= 1'b0;
    end else begin
      st     <= st_d;
      tmr    <= tmr_d;
      pend   <= pend_d;
      if (st == S_SETTLE) begin         // divider held: p settles before its release
        p <= 4'(n_reg - 5'd16);
        k <= k_reg;
      end
      pd      <= st_d == S_OFF;
      cal     <= cal_of(st_d);
      cp_en   <= closed(st_d);
      prst_p  <= !closed(st_d);
      div_rst <= cal_of(st_d) || st_d == S_REALIGN;
      locked  <= st_d == S_LOCKED;
      waiting <= st_d == S_WAIT;
      ack     <= st_d == S_ACK;
      if (st_d == S_SETTLE || st_d == S_OFF) begin
        cal_done <= 1'b0;
        cal_err  <= 1'b0;
      end
      if (st == S_CAL && st_d == S_CLOSE) cal_done <= 1'b1;
      if (st == S_CAL && st_d == S_ERR)   cal_err  <= 1'b1;
    end

  // pfd released on the falling edge after the divider's release
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) prst_n <= 1'b1;
    else        prst_n <= prst_p;

  assign pfd_rst = prst_p | prst_n;
  assign run     = st == S_WAIT || st == S_LOCKED;
endmodule
