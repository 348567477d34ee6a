# Link bench: the receive phase from one short run at this corner and supply, then the 127-bit PRBS
# through the whole link on transistors. Usage: tclsh benches/link.tcl RATE (bits per second)

set root [pwd]
source [file join $root scripts linklib.tcl]
source [file join $root scripts runspice.tcl]

set rate [lindex $argv 0]
if {![string is double -strict $rate] || $rate <= 0} {
    puts stderr "link.tcl: give the bit rate, as in 'tclsh benches/link.tcl 1e9'"
    exit 2
}
set period [expr {1.0 / $rate}]
set vdd_rx $env(SIGNOFF_VDD_RX)

# START-UP CONTRACT
# The clock starts low with the latch precharged, rst holds dout low for three clocks with the clock
# running, and the first data edge comes at least two clocks after rst falls.
set rst_fall [expr {3.25 * $period + 1e-9}]
set data_start [expr {$rst_fall + 3.25 * $period}]
set edge_time 30e-12
set threshold_offset 0.02
set window_margin 0.005

# PHASE RUN
# Single pulses, back-to-back pulses and an edge after a long run, with the clock held low
set pattern {1 0 1 0 0 0 1 1 0 1 1 1 0 0 0 0}
set phase_stop [expr {$data_start + ([llength $pattern] + 3) * $period}]
set phase_deck [runspice::link_deck \
    -title "link phase run" \
    -din [linklib::nrz_pwl $pattern $data_start $period $edge_time vdd] \
    -clock off -period $period -rst_fall $rst_fall \
    -stop $phase_stop -save {v(xlink.inp)-v(vcm)} -data phase.txt]
runspice::run $phase_deck phase

lassign [linklib::read_wrdata [file join $env(SIGNOFF_DIR) phase.txt] 1] times received
set edges [linklib::edge_times $pattern $data_start $period]
set level [expr {$threshold_offset + $window_margin}]

# The first edge follows a long idle, so its pulse gives the latency; each pulse is then sought
# within half a bit of that latency after its own edge, which can be more than a bit at 1.0 V.
set first [lindex $edges 0]
set first_pulse [linklib::interval_above $times $received $level $first [expr {$first + 4 * $period}]]
if {$first_pulse eq ""} {
    set latency [expr {[linklib::peak_time $times $received $first [expr {$first + 4 * $period}]] - $first}]
} else {
    set latency [expr {[lindex $first_pulse 0] - $first}]
}
set search_from [expr {$latency - $period / 2.0}]

# a pulse that never reaches the level closes the window; the phase then falls back to the
# pulses' mean peak
if {[catch {linklib::common_window $times $received $level $edges $search_from $period} window_ends]} {
    if {![string match "*no pulse*" $window_ends]} {
        puts stderr "phase run: $window_ends"
        exit 1
    }
    set offsets {}
    foreach edge $edges {
        set from [expr {$edge + $search_from}]
        lappend offsets [expr {[linklib::peak_time $times $received $from [expr {$from + $period}]] - $edge}]
    }
    set phase [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    set window 0.0
    puts stderr "phase run: $window_ends; phase from the mean peak"
} else {
    lassign $window_ends window_start window_end
    set window [expr {$window_end - $window_start}]
    set phase [expr {($window_start + $window_end) / 2.0}]
}

# residual at the sampling instant of every bit without an edge
set quiet_times {}
set k 0
set previous 0
foreach bit $pattern {
    if {$bit == $previous} {
        lappend quiet_times [expr {$data_start + $k * $period + $phase}]
    }
    set previous $bit
    incr k
}
set residual [linklib::largest_at $times $received $quiet_times]

# PRBS RUN
# rst falls a quarter period after the clock's fourth rising edge, so the flip-flop is cleared with
# the clock running and released well away from a toggle
set first_rise [expr {fmod($data_start + $phase, $period)}]
set prbs_rst_fall [expr {$first_rise + 3.25 * $period}]
if {$data_start < $prbs_rst_fall + 2 * $period} {
    puts stderr "link.tcl: the first data edge comes less than two clocks after rst falls"
    exit 1
}
set bits [linklib::prbs7 127]
set prbs_stop [expr {$data_start + 129 * $period + $phase + 0.1 * $period}]
set prbs_deck [runspice::link_deck \
    -title "link PRBS run" \
    -din [linklib::nrz_pwl $bits $data_start $period $edge_time vdd] \
    -clock on -period $period -phase [expr {$data_start + $phase}] -rst_fall $prbs_rst_fall \
    -stop $prbs_stop -save {v(dout)} -data prbs.txt \
    -energy [list $data_start [expr {$data_start + 127 * $period}]]]
set log [runspice::run $prbs_deck prbs]

lassign [linklib::read_wrdata [file join $env(SIGNOFF_DIR) prbs.txt] 1] times dout
# dout toggles at the rising clock after the decision on bit k; it is read at the rising clock
# after that, as a flip-flop downstream would read it
set sample_times {}
for {set k 0} {$k < 127} {incr k} {
    lappend sample_times [expr {$data_start + ($k + 2) * $period + $phase}]
}
set errors [linklib::count_errors $times $dout $bits $sample_times [expr {$vdd_rx / 2.0}]]
set energy [runspice::figure $log energy_j]
set rx_energy [runspice::figure $log rx_energy_j]
set duration [expr {127 * $period}]

puts [format "errors = %d" $errors]
puts [format "phase_ps = %.1f" [expr {$phase * 1e12}]]
puts [format "window_ps = %.1f" [expr {$window * 1e12}]]
puts [format "resid_mv = %.2f" [expr {$residual * 1e3}]]
puts [format "energy_pj = %.4f" [expr {$energy / 127 * 1e12}]]
puts [format "tx_prbs_mw = %.4f" [expr {$energy / $duration * 1e3}]]
puts [format "rx_mw = %.4f" [expr {$rx_energy / $duration * 1e3}]]
