// ----------------------------------------------------------------------------
// sb_rstsync: reset asserted at once, released on the clock
// ----------------------------------------------------------------------------
module sb_rstsync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);
  logic meta;

  // a stopped clock keeps the domain in reset until two edges have come
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, meta} <= 2'b00;
    else        {rst_sync_n, meta} <= {meta, 1'b1};
endmodule
