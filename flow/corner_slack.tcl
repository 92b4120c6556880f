# Worst slack of each check at the corner that binds it
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $report

foreach {check corner path_delay} {setup slow max hold fast min} {
  set channel [open $report a]
  puts $channel "\n=========================================================================="
  puts $channel "finish $check slack at corner $corner"
  puts $channel "--------------------------------------------------------------------------"
  close $channel
  report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $report
}

# Power at the carrier
# The constraint clock runs fifty times faster than the 1 MHz carrier, so the
# power is reported again with the clock at the carrier's period.
create_clock -name clk -period 1000.0 [get_ports clk]
foreach corner {slow fast} {
  set channel [open $report a]
  puts $channel "\n=========================================================================="
  puts $channel "carrier report_power at corner $corner"
  puts $channel "--------------------------------------------------------------------------"
  close $channel
  report_power -corner $corner >> $report
}
