// ----------------------------------------------------------------------------
// sb_lockdet: lock and loss-of-lock detector on ref_clk
// ----------------------------------------------------------------------------
module sb_lockdet #(
  parameter int N_LOCK = 32,    // periods in a row with late low to lock
  parameter int N_LOSS = 4      // periods in a row with late high to lose lock
) (
  input  logic clk,
  input  logic rst_n,
  input  logic upl,             // up sampled at ref + t_ld: a level held for the period, taken at ref's fall
  input  logic dnl,             // dn sampled at fb + t_ld: fb's domain
  input  logic run,             // waiting for lock or locked
  input  logic clr,             // pfd_rst, cal or reference lost
  output logic lock
);
  logic upl_f, dnl_s, late;
  localparam int WO = $clog2(N_LOCK), WB = $clog2(N_LOSS);
  localparam logic [WO-1:0] OK_LAST  = WO'(N_LOCK - 1);
  localparam logic [WB-1:0] BAD_LAST = WB'(N_LOSS - 1);
  logic [WO-1:0] n_ok;
  logic [WB-1:0] n_bad;

  sb_sync2 u_dnl (.clk(clk), .rst_n(rst_n), .d(dnl), .q(dnl_s));

  // upl on the falling edge: still from ref + t_ld to the next ref + t_ld, no race with its own rising edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) upl_f <= 1'b0;
    else        upl_f <= upl;

  assign late = upl_f | dnl_s;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n_ok  <= '0;
      n_bad <= '0;
      lock  <= 1'b0;
    end else if (clr || !run) begin
      n_ok  <= '0;
      n_bad <= '0;
      lock  <= 1'b0;
    end else if (!late) begin
      n_bad <= '0;
      if (!lock) begin
        if (n_ok == OK_LAST) lock <= 1'b1;
        n_ok <= n_ok + 1'b1;
      end
    end else begin
      n_ok <= '0;
      if (lock) begin
        if (n_bad == BAD_LAST) lock <= 1'b0;
        n_bad <= n_bad + 1'b1;
      end
    end
endmodule
