// ----------------------------------------------------------------------------
// sb_refloss: reference-loss detector and its return, on fb_clk
// ----------------------------------------------------------------------------
module sb_refloss #(
  parameter int N_BACK  = 4,        // changes of the reference toggle that mean it is back
  parameter int N_QUIET = 3         // fb edges in a row with no new reference period: lost while waiting;
                                    // a running reference (fb at 0.75 .. 1.5 f_ref) leaves at most 1
) (
  input  logic fb_clk,
  input  logic rst_n,               // rst_n and not div_rst: released only while fb_clk is stopped
  input  logic dnl,                 // dn sampled at fb + t_ld: a level held for the period, taken at fb's fall
  input  logic locked,              // sequencer's locked state, ref_clk
  input  logic waiting,             // sequencer's wait for lock, ref_clk
  input  logic [2:0] ref_gray,      // reference periods, Gray code, ref_clk's falling edge
  input  logic ref_tog,             // toggled by each falling reference edge, ref_clk
  input  logic ack,                 // sequencer has taken the hold over, ref_clk
  output logic ref_lost,
  output logic back                 // reference back: request to the sequencer
);
  localparam int WN = $clog2(N_BACK + 1);
  localparam logic [WN-1:0] BACK_LAST = WN'(N_BACK - 1);
  localparam int WQ = $clog2(N_QUIET + 1);
  localparam logic [WQ-1:0] QUIET_N = WQ'(N_QUIET);

  logic locked_s, waiting_s, tog_s, ack_s;
  logic dnl_f, dnl_p, tog_p;
  logic [WN-1:0] n_chg;
  logic [2:0]    gray_s, gray_p;
  logic [1:0]    primed;            // two fb edges after the release: gray_s and gray_p hold real samples
  logic [WQ-1:0] n_same;
  logic          quiet;

  sb_sync2 u_locked  (.clk(fb_clk), .rst_n(rst_n), .d(locked),  .q(locked_s));
  sb_sync2 u_waiting (.clk(fb_clk), .rst_n(rst_n), .d(waiting), .q(waiting_s));
  sb_sync2 u_tog     (.clk(fb_clk), .rst_n(rst_n), .d(ref_tog), .q(tog_s));
  sb_sync2 u_ack     (.clk(fb_clk), .rst_n(rst_n), .d(ack),     .q(ack_s));
  // one bit changes at a time: each through its own synchroniser
  sb_sync2 u_gray[2:0] (.clk(fb_clk), .rst_n(rst_n), .d(ref_gray), .q(gray_s));

  // the reference's count still for N_QUIET fb edges in a row: no reference edge for over two periods, which
  // a pull-in lead of fb (under a period) never gives
  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      gray_p <= 3'd0;
      primed <= 2'd0;
      n_same <= '0;
    end else begin
      gray_p <= gray_s;
      if (primed != 2'd3)       primed <= primed + 2'd1;
      if (primed != 2'd3 || gray_s != gray_p) n_same <= '0;
      else if (n_same != QUIET_N)             n_same <= n_same + 1'b1;
    end
  assign quiet = n_same == QUIET_N;

  // dnl on fb's falling edge, one oscillator period after its rise: still from fb + t_ld to the next fb + t_ld
  always_ff @(negedge fb_clk or negedge rst_n)
    if (!rst_n) dnl_f <= 1'b0;
    else        dnl_f <= dnl;

  // {back, ref_lost}: 00 watching, 01 lost, 11 back and waiting for ack
  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      dnl_p    <= 1'b0;
      tog_p    <= 1'b0;
      n_chg    <= '0;
      ref_lost <= 1'b0;
      back     <= 1'b0;
    end else begin
      dnl_p <= dnl_f;
      tog_p <= tog_s;
      if (!ref_lost) begin
        // locked: no reference edge for a period, dnl high at two fb edges in a row; waiting for lock (fb may
        // lead by most of a period): the reference's count still for N_QUIET fb edges
        n_chg <= '0;
        if (!ack_s && ((locked_s && dnl_f && dnl_p) || (waiting_s && quiet))) ref_lost <= 1'b1;
      end else if (!back) begin
        // return: the toggle changes N_BACK times
        if (tog_s != tog_p) begin
          n_chg <= n_chg + 1'b1;
          if (n_chg == BACK_LAST) back <= 1'b1;
        end
      end else if (ack_s) begin
        ref_lost <= 1'b0;
        back     <= 1'b0;
      end
    end
endmodule
