// ----------------------------------------------------------------------------
// sb_cal_tb: bench wrapper of sb_cal for d_cosim (bench cal)
// ----------------------------------------------------------------------------
// Bench only, not product RTL. sb_cal with sb_wraps and sb_refwd wired as sb_ctrl wires them, N = 20 and k = 2
// fixed, code 32 from reset; one search started on the second ref_clk edge after the reset's release.
// d_cosim gets one input vector and one output vector (vlnggen reorders ports); the first node of each list
// in the deck is the vector's top bit.
//   in  [9:0]  {rst_n, ref_clk, cnt_clk, q3, q2, q1, q0, qa, qb, qf}
//   out [28:0] {band[5:0], cnt_en, cnt_clr, busy, done, err, void_q, reads[3:0], n_q[12:0]}
//     reads  trials read so far (mod 16), counted at the edge that ends each read period
//     n_q    the count that sb_cal read at that edge (quarter cycles, its own rule), held until the next read
//     void_q the reference watchdog or the wraps' saturation voided that read (sb_cal searches again)
module sb_cal_tb #(
  parameter int N = 20,
  parameter int K = 2
) (
  input  logic [9:0]  in,
  output logic [28:0] out
);
  localparam int WC = 7;            // wraps counter width, as sb_ctrl

  logic       rst_n, ref_clk, cnt_clk;
  logic [6:0] cnt_bits;             // {q3, q2, q1, q0, qa, qb, qf}
  assign {rst_n, ref_clk, cnt_clk, cnt_bits} = in;

  // resets: ref_clk released on the clock; cnt_clk held while the ripple is held clear (as sb_ctrl)
  logic rst_ref_n, rst_cnt_n;
  logic [5:0] band;
  logic cnt_en, cnt_clr, busy, done, err;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] least_diff;          // not read by the bench
  /* verilator lint_on UNUSEDSIGNAL */
  sb_rstsync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  assign rst_cnt_n = rst_n & ~cnt_clr;

  // start: one period, on the first edge after the reset's release
  logic start, started;
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      start   <= 1'b0;
      started <= 1'b0;
    end else begin
      start   <= !started;
      started <= 1'b1;
    end

  // reference periods in Gray code on ref_clk's falling edge, for sb_refwd (as sb_ctrl)
  logic [2:0] ref_cnt, ref_gray;
  always_ff @(negedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_cnt  <= 3'd0;
      ref_gray <= 3'd0;
    end else begin
      ref_cnt  <= ref_cnt + 3'd1;
      ref_gray <= (ref_cnt + 3'd1) ^ ((ref_cnt + 3'd1) >> 1);
    end

  logic [WC-1:0] wraps;
  logic          quiet;
  sb_wraps #(.W(WC)) u_wraps (.cnt_clk, .clr_n(rst_cnt_n), .c(wraps));
  sb_refwd u_refwd (.cnt_clk, .clr_n(rst_cnt_n), .ref_gray, .quiet);

  sb_cal #(.WC(WC)) u_cal (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .start, .abort(1'b0), .p(4'(N - 16)), .k(5'(K)),
    .force_band(1'b0), .band_force(6'd0), .c(wraps), .quiet, .cnt_bits,
    .band, .cnt_en, .cnt_clr, .busy, .done, .err, .least_diff
  );

  // the read period: busy, the gate stopped (cnt_en low) and the ripple not cleared (cnt_clr low)
  logic       reading, void_q;
  logic [3:0] reads;
  logic [12:0] n_q;
  assign reading = busy && !cnt_en && !cnt_clr;
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      reads  <= 4'd0;
      n_q    <= 13'd0;
      void_q <= 1'b0;
    end else if (reading) begin
      reads  <= reads + 4'd1;
      n_q    <= u_cal.n;              // the count sb_cal decides on at this edge
      void_q <= &wraps | quiet;       // sb_cal's overrun
    end

  // outputs held at their reset values while rst_n is low (the flops take their reset at a ref_clk edge)
  assign out = rst_n ? {band, cnt_en, cnt_clr, busy, done, err, void_q, reads, n_q}
                     : {6'd32, 1'b0, 1'b1, 3'b000, 1'b0, 4'd0, 13'd0};
endmodule
