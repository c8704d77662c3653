// ----------------------------------------------------------------------------
// reset_tb: sb_ctrl reset with clocks running, stopped, late, mixed
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps
module reset_tb;
  // four copies: clocks running through reset; clocks never running; clocks starting after release;
  // the reference running and fb_clk, cnt_clk starting after release (power-up with the divider held)
  logic rst_n = 1'b1;
  logic ref_clk = 1'b0, fb_clk = 1'b0, cnt_clk = 1'b0;
  logic late_run = 1'b0;
  logic ref_late, fb_late, cnt_late;

  always #2000 ref_clk = ~ref_clk;    // 250 MHz
  always #1700 fb_clk  = ~fb_clk;     // unrelated to ref
  always #700  cnt_clk = ~cnt_clk;    // 1.4 ns

  assign ref_late = ref_clk & late_run;
  assign fb_late  = fb_clk  & late_run;
  assign cnt_late = cnt_clk & late_run;

  `define SB_DUT(NAME, REF, FB, CNT) \
    sb_ctrl NAME ( \
      .rst_n(rst_n), .ref_clk(REF), .fb_clk(FB), .cnt_clk(CNT), .upl(1'b0), .dnl(1'b0), \
      .cnt_bits(7'd0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(3'd0), .pwdata(8'd0), \
      .prdata(), .pready(), .band(), .p(), .isel(), .pd(), .cal(), .cp_en(), .pfd_rst(), \
      .div_rst(), .cnt_en(), .cnt_clr(), .lock(), .cal_done(), .cal_err(), .ref_lost());

  `SB_DUT(dut_run,  ref_clk, fb_clk, cnt_clk)
  `SB_DUT(dut_stop, 1'b0, 1'b0, 1'b0)
  `SB_DUT(dut_late, ref_late, fb_late, cnt_late)
  `SB_DUT(dut_mix,  ref_clk, fb_late, cnt_late)

  // checkpoints: every variable of the three copies, dumped at once
  initial begin
    $dumpfile(`VCD);
    $dumpvars(0, dut_run, dut_stop, dut_late, dut_mix);
    $dumpoff;
    #1000   rst_n = 1'b0;                 // power-up: reset asserted
    #30000  $dumpon; $dumpall; $dumpoff;  // checkpoint "in reset"
    #1000   rst_n = 1'b1;                 // release
    #40000  $dumpon; $dumpall; $dumpoff;  // checkpoint "after release"
    late_run = 1'b1;                      // dut_late's and dut_mix's clocks start
    #40000  $dumpon; $dumpall; $dumpoff;  // checkpoint "clocks started"
    $display("reset_tb done");
    $finish;
  end
endmodule
