# Near-V_aux bench: V_hi (the upper auxiliary leg's threshold) from the vaux deck at this corner, then
# the pulse deck and the link bench at the 40 mV supply steps just below and just above it, where the
# main leg first drives the coil alone: the weakest drive over the supply range.

set root [pwd]
source [file join $root scripts runspice.tcl]

# The link bench at another transmitter supply, in a folder of its own, started in the background;
# link_errors waits for it and returns its error count. Both steps' links run side by side.
proc link_start {supply name} {
    global env root
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set saved [list $env(SIGNOFF_VDD) $env(SIGNOFF_DIR)]
    set env(SIGNOFF_VDD) $supply
    set env(SIGNOFF_DIR) $folder
    set channel [open |[list tclsh [file join $root benches link.tcl] 1e9 2>@1] r]
    lassign $saved env(SIGNOFF_VDD) env(SIGNOFF_DIR)
    return $channel
}
proc link_errors {channel name} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        puts stderr "$name: the link bench failed: $output $message"
        exit 1
    }
    return [runspice::figure $output errors]
}

# V_HI AT THIS CORNER
set searched {pr_r1 pr_f1 pr_r2 pr_f2 pc_r1 pc_f1 pc_r2 pc_f2 tg_r1 tg_f1}
set log [runspice::run [runspice::bench_deck vaux $env(SIGNOFF_VDD)] vaux $searched]
set v_hi [runspice::figure $log v_hi]

# SUPPLY STEPS ON EACH SIDE
# v_hi is the lowest supply at which prh covers pc, so the step at v_hi itself already has the
# upper auxiliary leg off and counts as above
set above [expr {1.00 + 0.04 * ceil(($v_hi - 1.00) / 0.04 - 1e-6)}]
if {$above < 1.04} {
    set above 1.04
}
if {$above > 1.32} {
    set above 1.32
}
set below [expr {$above - 0.04}]

# the two pulse decks side by side, each writing its waves to a file of its own, then the two links
proc pulse_deck {supply name} {
    set deck [runspice::bench_deck pulse $supply]
    if {[regsub -line -- {^wrdata pulse_waves\.txt } $deck "wrdata ${name}_waves.txt " deck] != 1} {
        puts stderr "near_vaux: the pulse deck's wrdata line was not found"
        exit 1
    }
    return $deck
}
set pulse_below [runspice::start [pulse_deck $below pulse_below] pulse_below]
set pulse_above [runspice::start [pulse_deck $above pulse_above] pulse_above]
set peak_below [runspice::figure [runspice::finish $pulse_below pulse_below] rx_peak_mv]
set peak_above [runspice::figure [runspice::finish $pulse_above pulse_above] rx_peak_mv]

set run_below [link_start $below link_below]
set run_above [link_start $above link_above]
set errors_below [link_errors $run_below link_below]
set errors_above [link_errors $run_above link_above]

puts [format "v_hi = %.4f" $v_hi]
puts [format "step_below = %.2f" $below]
puts [format "step_above = %.2f" $above]
puts [format "rx_peak_below_mv = %.2f" $peak_below]
puts [format "rx_peak_above_mv = %.2f" $peak_above]
puts [format "errors_below = %d" $errors_below]
puts [format "errors_above = %d" $errors_above]
