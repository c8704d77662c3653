// ----------------------------------------------------------------------------
// sb_refwd: reference watchdog of a counting window, on cnt_clk
// ----------------------------------------------------------------------------
module sb_refwd #(
  parameter int N_QUIET = 5         // cnt_clk edges without a toggle change: >= 7 ns at 1.4 ns, against
                                    // at most 3 edges (4 ns + a period) between changes of a running reference
) (
  input  logic cnt_clk,
  input  logic clr_n,               // rst_n and not cnt_clr: released while the ripple is held clear
  input  logic ref_tog,             // toggled by each falling reference edge, ref_clk
  output logic quiet                // the reference stopped inside this window; still once the gate stops
);
  localparam int WQ = $clog2(N_QUIET + 1);
  localparam logic [WQ-1:0] QUIET_LAST = WQ'(N_QUIET - 1);

  logic          tog_s, tog_p;
  logic [WQ-1:0] n_same;

  sb_sync2 u_tog (.clk(cnt_clk), .rst_n(clr_n), .d(ref_tog), .q(tog_s));

  always_ff @(posedge cnt_clk or negedge clr_n)
    if (!clr_n) begin
      tog_p  <= 1'b0;
      n_same <= '0;
      quiet  <= 1'b0;
    end else begin
      tog_p <= tog_s;
      if (tog_s != tog_p)            n_same <= '0;
      else if (n_same == QUIET_LAST) quiet  <= 1'b1;    // sticky until the next clear
      else                           n_same <= n_same + 1'b1;
    end
endmodule
