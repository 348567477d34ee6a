package require json

set work [file join $env(SIGNOFF_DIR) flow]
set design ihp-sg13g2/coiltx_logic/base

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} {
        stop "the flow wrote no [file tail $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc metric {metrics key} {
    if {![dict exists $metrics $key] || ![string is double -strict [dict get $metrics $key]]} {
        stop "no number under $key in the flow's metrics"
    }
    return [dict get $metrics $key]
}

# STOCK FLOW
set started [clock seconds]
if {[catch {exec tclsh flow/run.tcl $work >@ stdout 2>@ stderr}]} {
    stop "the flow script failed"
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# ROUTING
# Detailed router's DRC count from its metrics, held against its own report; antenna nets add to it
set route [json::json2dict [slurp [file join $work logs $design 5_2_route.json]]]
set drc [metric $route detailedroute__route__drc_errors]
set antenna [metric $route detailedroute__antenna__violating__nets]
set listed [regexp -all -line {^\s*violation type:} [slurp [file join $work reports $design 5_route_drc.rpt]]]
if {$listed != $drc} {
    stop "the router's metrics give $drc violations, its report lists $listed"
}
if {![file exists [file join $work results $design 6_final.odb]]} {
    stop "the flow wrote no routed database"
}

# SLACK AT EACH CORNER
set slack {}
foreach line [split [string trim [slurp [file join $work reports $design 6_corner_slack.rpt]]] \n] {
    if {![regexp {^(slow|fast) (setup|hold) (-?[0-9.]+)$} $line -> corner check value]} {
        stop "unread line in the corner slack report: $line"
    }
    dict set slack $check $corner $value
}
foreach check {setup hold} {
    foreach corner {slow fast} {
        if {![dict exists $slack $check $corner]} {
            stop "no $check slack at the $corner corner"
        }
    }
}
set worst_setup [expr {min([dict get $slack setup slow], [dict get $slack setup fast])}]
set worst_hold [expr {min([dict get $slack hold slow], [dict get $slack hold fast])}]

# The flow's own worst over both corners must agree
set final [json::json2dict [slurp [file join $work logs $design 6_report.json]]]
foreach {check worst} [list setup $worst_setup hold $worst_hold] {
    set flow_worst [metric $final finish__timing__${check}__ws]
    if {abs($flow_worst - $worst) > 0.001} {
        stop "worst $check slack $worst ns at the two corners, the flow's metrics give $flow_worst"
    }
}

puts [format "flow_minutes = %.1f" $minutes]
puts "drc_violations = $drc"
puts "antenna_nets = $antenna"
puts "violations = [expr {$drc + $antenna}]"
foreach check {setup hold} {
    foreach corner {slow fast} {
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [dict get $slack $check $corner]]
    }
}
puts [format "setup_slack_ns = %.4f" $worst_setup]
puts [format "hold_slack_ns = %.4f" $worst_hold]
