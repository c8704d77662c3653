// ----------------------------------------------------------------------------
// sb_wraps: saturating count of the ripple's wraps on cnt_clk
// ----------------------------------------------------------------------------
module sb_wraps #(
  parameter int W = 7
) (
  input  logic         cnt_clk,
  input  logic         clr_n,     // rst_n and not cnt_clr: released while the ripple is held clear
  output logic [W-1:0] c
);
  always_ff @(posedge cnt_clk or negedge clr_n)
    if (!clr_n)       c <= '0;
    else if (~&c)     c <= c + 1'b1;   // saturate, never wrap
endmodule
