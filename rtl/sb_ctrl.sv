// ----------------------------------------------------------------------------
// sb_ctrl: control logic of saved-band, top level
// ----------------------------------------------------------------------------
module sb_ctrl (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       cnt_clk,
  input  logic       upl,
  input  logic       dnl,
  input  logic [6:0] cnt_bits,     // {q3, q2, q1, q0, qa, qb, qf}
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [2:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic [5:0] band,
  output logic [3:0] p,
  output logic [1:0] isel,
  output logic       pd,
  output logic       cal,
  output logic       cp_en,
  output logic       pfd_rst,
  output logic       div_rst,
  output logic       cnt_en,
  output logic       cnt_clr,
  output logic       lock,
  output logic       cal_done,
  output logic       cal_err,
  output logic       ref_lost
);
  localparam int WC = 7;           // wraps: 2047 cycles, twice the longest true window

  // resets, one a clock domain
  logic rst_ref_n, rst_fb_n, rst_cnt_n;

  // registers
  logic       enable, force_band, auto_recal, recal_req;
  logic [4:0] n_reg, k_reg, k_lat;
  logic [5:0] band_force;
  logic [7:0] least_diff;

  // sequencer, calibration, detectors
  logic cal_start, cal_abort, cal_fin, cal_bad;
  logic lock_det, run, locked, waiting, ack, lol_set;
  logic cp_en_seq, pfd_rst_seq;
  logic ref_tog, rl_fb, back_fb, rl_ref, back_ref;
  logic [WC-1:0] wraps;
  logic ref_quiet;
  logic [2:0] ref_cnt, ref_gray;   // reference periods for sb_refwd
  logic cal_busy /* verilator public_flat_rd */;   // the calibration's periods, for the bench

  // ref_clk: released on the clock; a stopped reference keeps it in reset
  sb_rstsync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  // fb_clk: held while the divider is held, so released while fb_clk is stopped
  assign rst_fb_n  = rst_n & ~div_rst;
  // cnt_clk: held while the ripple is held clear, so released while cnt_clk is stopped
  assign rst_cnt_n = rst_n & ~cnt_clr;

  sb_regs u_regs (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .enable, .force_band, .auto_recal, .recal_req, .n_reg, .k_reg, .band_force, .isel,
    .band_used(band), .st_lock(locked & ~rl_ref), .st_cal_done(cal_done), .st_cal_err(cal_err),
    .st_ref_lost(rl_ref), .lol_set, .least_diff
  );

  sb_seq u_seq (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .enable, .force_band, .auto_recal, .recal_req, .n_reg, .k_reg,
    .cal_fin, .cal_bad, .cal_start, .cal_abort, .p, .k(k_lat),
    .lock_det, .run,
    .rl(rl_ref), .back(back_ref), .ack,
    .pd, .cal, .cp_en(cp_en_seq), .pfd_rst(pfd_rst_seq), .div_rst,
    .locked, .waiting, .cal_done, .cal_err, .lol_set
  );

  sb_cal #(.WC(WC)) u_cal (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .start(cal_start), .abort(cal_abort), .p, .k(k_lat),
    .force_band, .band_force, .c(wraps), .quiet(ref_quiet), .cnt_bits,
    .band, .cnt_en, .cnt_clr, .busy(cal_busy), .done(cal_fin), .err(cal_bad), .least_diff
  );

  sb_wraps #(.W(WC)) u_wraps (.cnt_clk, .clr_n(rst_cnt_n), .c(wraps));
  sb_refwd u_refwd (.cnt_clk, .clr_n(rst_cnt_n), .ref_gray, .quiet(ref_quiet));

  sb_lockdet u_lockdet (
    .clk(ref_clk), .rst_n(rst_ref_n), .upl, .dnl, .run,
    .clr(pfd_rst_seq | cal | rl_ref), .lock(lock_det)
  );

  // reference toggle for the return and the window's watchdog, on its falling edge
  always_ff @(negedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_tog  <= 1'b0;
      ref_cnt  <= 3'd0;
      ref_gray <= 3'd0;
    end else begin
      ref_tog  <= ~ref_tog;
      ref_cnt  <= ref_cnt + 3'd1;
      ref_gray <= (ref_cnt + 3'd1) ^ ((ref_cnt + 3'd1) >> 1);
    end

  sb_refloss u_refloss (
    .fb_clk, .rst_n(rst_fb_n), .dnl, .locked, .waiting, .ref_gray, .ref_tog, .ack,
    .ref_lost(rl_fb), .back(back_fb)
  );

  sb_sync2 u_rl   (.clk(ref_clk), .rst_n(rst_ref_n), .d(rl_fb),   .q(rl_ref));
  sb_sync2 u_back (.clk(ref_clk), .rst_n(rst_ref_n), .d(back_fb), .q(back_ref));

  // reference lost: pump off, pfd held, lock down at once, without ref_clk (DR2)
  assign cp_en    = cp_en_seq & ~rl_fb;
  assign pfd_rst  = pfd_rst_seq | rl_fb;
  assign lock     = locked & ~rl_fb;
  assign ref_lost = rl_fb;
endmodule
