// ----------------------------------------------------------------------------
// sb_refwd: reference watchdog of a counting window, on cnt_clk
// ----------------------------------------------------------------------------
module sb_refwd #(
  parameter int N_QUIET = 5         // cnt_clk edges without a change of the count: >= 7 ns at 1.4 ns, against
                                    // at most 3 edges (4 ns + a period) between changes of a running reference
) (
  input  logic       cnt_clk,
  input  logic       clr_n,         // rst_n and not cnt_clr: released while the ripple is held clear
  input  logic [2:0] ref_gray,      // reference periods, Gray code, ref_clk's falling edge
  output logic       quiet          // the reference stopped inside this window; still once the gate stops
);
  localparam int WQ = $clog2(N_QUIET + 1);
  localparam logic [WQ-1:0] QUIET_LAST = WQ'(N_QUIET - 1);

  // a count of 8 periods, not a toggle: a cnt_clk of 8 ns (2 GHz) would see a toggle still; the count
  // comes back to a value only after 32 ns (cnt_clk at 0.5 GHz)
  logic [2:0]    gray_s, gray_p;
  logic [WQ-1:0] n_same;

  // one bit changes at a time: each through its own synchroniser
  sb_sync2 u_gray[2:0] (.clk(cnt_clk), .rst_n(clr_n), .d(ref_gray), .q(gray_s));

  always_ff @(posedge cnt_clk or negedge clr_n)
    if (!clr_n) begin
      gray_p <= 3'd0;
      n_same <= '0;
      quiet  <= 1'b0;
    end else begin
      gray_p <= gray_s;
      if (gray_s != gray_p)          n_same <= '0;
      else if (n_same == QUIET_LAST) quiet  <= 1'b1;    // sticky until the next clear
      else                           n_same <= n_same + 1'b1;
    end
endmodule
