# Worst slack at each corner

set report [file join $::env(REPORTS_DIR) corner_slack.rpt]
set channel [open $report w]
puts $channel "time_unit [sta::unit_scale time]"
foreach corner $::env(CORNERS) {
    puts $channel "$corner setup [worst_slack -corner $corner -max]"
    puts $channel "$corner hold [worst_slack -corner $corner -min]"
}
close $channel
puts "corner slack written to $report"
