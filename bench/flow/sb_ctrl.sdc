# ----------------------------------------------------------------------------
# sb_ctrl.sdc: clocks, crossings, port delays and derate of sb_ctrl
# ----------------------------------------------------------------------------
# units: ps and fF (asap7 Liberty)
current_design sb_ctrl

# clocks: 250 MHz reference; divider feedback and counter clock at their 1.4 ns floor
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name fb_clk  -period 1400 [get_ports fb_clk]
create_clock -name cnt_clk -period 1400 [get_ports cnt_clk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# crossings: each through sb_sync2 or a word held still for a period before it is read
set_clock_groups -asynchronous -group {ref_clk} -group {fb_clk} -group {cnt_clk}

# ports: driven and loaded as by the analog blocks' 2-fin gates
set data_in [list rst_n upl dnl cnt_bits* psel penable pwrite paddr* pwdata*]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [get_ports $data_in]
set_load 2.0 [all_outputs]

# inputs on ref_clk: 20% of the period late
set ref_in [get_ports {upl cnt_bits* psel penable pwrite paddr* pwdata*}]
set_input_delay -clock ref_clk -max 800 $ref_in
# APB and cnt_bits (held still while read): 2.5% early
set_input_delay -clock ref_clk -min 100 [get_ports {cnt_bits* psel penable pwrite paddr* pwdata*}]
# upl: the pfd's level from ref + t_ld (70 ps least) to the next
set_input_delay -clock ref_clk -min 70 [get_ports upl]

# dnl: the pfd's level from fb + t_ld (70 ps least); read by sb_refloss on fb_clk, by sb_sync2 on ref_clk
set_input_delay -clock fb_clk -max 280 [get_ports dnl]
set_input_delay -clock fb_clk -min 70 [get_ports dnl]

# rst_n: asserted at any time; released through sb_rstsync on ref_clk, while div_rst and cnt_clr (both 1
# from reset) still hold the fb_clk and cnt_clk flops
set_input_delay -clock ref_clk -max 800 [get_ports rst_n]
set_input_delay -clock ref_clk -min 0 [get_ports rst_n]
# rst_n: its release is asynchronous to the synchroniser's clock, so no removal (hold) check; recovery kept
set_false_path -hold -from [get_ports rst_n]

# outputs on ref_clk: 20% of the period
set_output_delay -clock ref_clk -max 800 [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]

# outputs gated by the reference-lost flag of fb_clk: also against fb_clk
set fb_out [get_ports {cp_en pfd_rst lock ref_lost}]
set_output_delay -clock fb_clk -max 280 -add_delay $fb_out
set_output_delay -clock fb_clk -min 0 -add_delay $fb_out

# derate: 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
