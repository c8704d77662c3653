// ----------------------------------------------------------------------------
// sb_refloss: reference-loss detector and its return, on fb_clk
// ----------------------------------------------------------------------------
module sb_refloss #(
  parameter int N_BACK = 4          // changes of the reference toggle that mean it is back
) (
  input  logic fb_clk,
  input  logic rst_n,               // rst_n and not div_rst: released only while fb_clk is stopped
  input  logic dnl,                 // dn sampled at fb + t_ld: a level held for the period, taken at fb's fall
  input  logic locked,              // sequencer's locked state, ref_clk
  input  logic ref_tog,             // toggled by each falling reference edge, ref_clk
  input  logic ack,                 // sequencer has taken the hold over, ref_clk
  output logic ref_lost,
  output logic back                 // reference back: request to the sequencer
);
  localparam int WN = $clog2(N_BACK + 1);
  localparam logic [WN-1:0] BACK_LAST = WN'(N_BACK - 1);

  logic locked_s, tog_s, ack_s;
  logic dnl_f, dnl_p, tog_p;
  logic [WN-1:0] n_chg;

  sb_sync2 u_locked (.clk(fb_clk), .rst_n(rst_n), .d(locked),  .q(locked_s));
  sb_sync2 u_tog    (.clk(fb_clk), .rst_n(rst_n), .d(ref_tog), .q(tog_s));
  sb_sync2 u_ack    (.clk(fb_clk), .rst_n(rst_n), .d(ack),     .q(ack_s));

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
        // no reference edge for a period: dnl high at two fb edges in a row
        n_chg <= '0;
        if (locked_s && !ack_s && dnl_f && dnl_p) ref_lost <= 1'b1;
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
