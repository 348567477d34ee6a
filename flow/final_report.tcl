# WORST SLACK AT EACH CORNER
# The flow's own metrics give the worst over both corners only
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set ends [find_timing_paths -corner $corner -path_delay $side -group_path_count 1 -sort_by_slack]
        if {![llength $ends]} {
            error "no $check path at the $corner corner"
        }
        puts $report "$corner $check [sta::format_time [[lindex $ends 0] slack] 4]"
    }
}
close $report
