# tclsh flow/run.tcl ?FOLDER?  (default build/flow; emptied first)

set root [file normalize [file dirname [file dirname [info script]]]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]

if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: FLOW_HOME does not hold the stock flow"
    exit 1
}

# CLEAN FOLDER
file delete -force $work
file mkdir $work
cd $work

# STOCK FLOW
# Run from the work folder, so that nothing lands in the installed flow
set env(LOGIC_ROOT) $root
set log [file join $work flow.log]
set started [clock seconds]
set failed [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 \
        finish >& $log
}]
puts "flow: [expr {[clock seconds] - $started}] s, log in $log"
if {$failed} {
    puts stderr "flow: the stock flow stopped, see $log"
    exit 1
}
