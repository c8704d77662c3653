// ----------------------------------------------------------------------------
// sb_regs: APB register block on ref_clk
// ----------------------------------------------------------------------------
module sb_regs (
  input  logic       clk,
  input  logic       rst_n,
  // APB
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [2:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  // control
  output logic       enable,
  output logic       force_band,
  output logic       auto_recal,
  output logic       recal_req,    // one period: CTRL.recal or an accepted N
  output logic [4:0] n_reg,
  output logic [4:0] k_reg,
  output logic [5:0] band_force,
  output logic [1:0] isel,
  // status
  input  logic [5:0] band_used,
  input  logic       st_lock,
  input  logic       st_cal_done,
  input  logic       st_cal_err,
  input  logic       st_ref_lost,
  input  logic       lol_set,
  input  logic [7:0] least_diff
);
  localparam logic [2:0] A_CTRL = 3'd0, A_N = 3'd1, A_K = 3'd2, A_BAND = 3'd3,
                         A_ICP = 3'd4, A_STATUS = 3'd5, A_LEASTDIFF = 3'd6;

  logic lol_sticky, bad_write;
  logic wr;
  logic ok;     // the written value is in range

  assign pready = 1'b1;
  assign wr     = psel & penable & pwrite;

  // range of each register
  always_comb
    case (paddr)
      A_CTRL:   ok = pwdata[7:4] == 4'd0;
      A_N:      ok = pwdata >= 8'd16 && pwdata <= 8'd20;
      A_K:      ok = pwdata >= 8'd1 && pwdata <= 8'd31;
      A_BAND:   ok = pwdata[7:6] == 2'd0;
      A_ICP:    ok = pwdata[7:2] == 6'd0;
      A_STATUS: ok = 1'b1;                 // write 1 clears a sticky bit, the rest read-only
      default:  ok = 1'b0;                 // LEASTDIFF read-only, 7 absent
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable     <= 1'b0;
      force_band <= 1'b0;
      auto_recal <= 1'b1;
      recal_req  <= 1'b0;
      n_reg      <= 5'd20;
      k_reg      <= 5'd16;
      band_force <= 6'd32;
      isel       <= 2'b01;
      lol_sticky <= 1'b0;
      bad_write  <= 1'b0;
    end else begin
      recal_req <= 1'b0;
      if (lol_set) lol_sticky <= 1'b1;
      if (wr && !ok) bad_write <= 1'b1;
      if (wr && ok)
        case (paddr)
          A_CTRL: begin
            enable     <= pwdata[0];
            recal_req  <= pwdata[1];
            force_band <= pwdata[2];
            auto_recal <= pwdata[3];
          end
          A_N: begin
            n_reg     <= pwdata[4:0];
            recal_req <= 1'b1;             // a new N starts a new calibration
          end
          A_K:    k_reg      <= pwdata[4:0];
          A_BAND: band_force <= pwdata[5:0];
          A_ICP:  isel       <= pwdata[1:0];
          A_STATUS: begin
            if (pwdata[4] && !lol_set) lol_sticky <= 1'b0;
            if (pwdata[5])             bad_write  <= 1'b0;
          end
          default: ;
        endcase
    end

  // read
  always_comb
    case (paddr)
      A_CTRL:      prdata = {4'd0, auto_recal, force_band, 1'b0, enable};
      A_N:         prdata = {3'd0, n_reg};
      A_K:         prdata = {3'd0, k_reg};
      A_BAND:      prdata = {2'd0, band_used};
      A_ICP:       prdata = {6'd0, isel};
      A_STATUS:    prdata = {2'd0, bad_write, lol_sticky, st_ref_lost, st_cal_err, st_cal_done, st_lock};
      A_LEASTDIFF: prdata = least_diff;
      default:     prdata = 8'd0;
    endcase
endmodule
