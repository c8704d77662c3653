# ----------------------------------------------------------------------------
# sta_corner: time the routed sb_ctrl at one corner
# ----------------------------------------------------------------------------
# openroad -no_init -exit sta_corner.tcl, with in the environment:
#   STA_CORNER   slow | fast
#   STA_LIBS     that corner's Liberty files, space-separated
#   STA_RESULTS  the flow's results folder (6_final.odb, 6_final.spef)
#   STA_SDC      the project's constraint file (clocks, groups, port delays, derate)
#   STA_REPORT   the report written here, read by bench/flow/run.py
foreach key {STA_CORNER STA_LIBS STA_RESULTS STA_SDC STA_REPORT} {
  if { ![info exists ::env($key)] || $::env($key) eq "" } {
    puts stderr "sta_corner: $key is not set"
    exit 1
  }
}
set rpt $::env(STA_REPORT)
set res $::env(STA_RESULTS)

# one corner's Liberty alone, then the routed block
foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_db $res/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
# parasitics: the flow's extraction of the routed nets
read_spef $res/6_final.spef

set f [open $rpt w]
puts $f "corner $::env(STA_CORNER)"
close $f
set f [open $rpt a]
puts $f "time unit [sta::unit_scale time] s"
close $f
report_tns >> $rpt
report_tns -min >> $rpt
report_worst_slack -max >> $rpt
report_worst_slack -min >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt
set f [open $rpt a]
puts $f "max slew violation count [sta::max_slew_violation_count]"
puts $f "max cap violation count [sta::max_capacitance_violation_count]"
puts $f "max fanout violation count [sta::max_fanout_violation_count]"
puts $f "setup violation count [sta::endpoint_violation_count max]"
puts $f "hold violation count [sta::endpoint_violation_count min]"
puts $f "end of report"
close $f
report_checks -path_delay max -format full_clock_expanded >> $rpt
report_checks -path_delay min -format full_clock_expanded >> $rpt
