# Crossings bench: the corner's transistors against the opposite resistor and capacitor corner. Runs
# the vaux deck (both thresholds), the pulse deck at 1.0 and 1.32 V and the energy sweep with the auxiliary leg on.

set root [pwd]
source [file join $root scripts runspice.tcl]

# CROSSED HEADER
set channel [open $env(SIGNOFF_HEADER) r]
set header [read $channel]
close $channel
if {[catch {runspice::cross_header $header} result]} {
    puts stderr "crossings: $result"
    exit 1
}
lassign $result header opposite
set crossed_header [file join $env(SIGNOFF_DIR) crossed_header.spice]
set channel [open $crossed_header w]
puts -nonewline $channel $header
close $channel
puts "transistors $env(SIGNOFF_PROCESS) at $env(SIGNOFF_TEMP) C, resistors and capacitors $opposite"

# V_LO AND V_HI, run beside the pulse and energy decks and read after them
set searched {pr_r1 pr_f1 pr_r2 pr_f2 pc_r1 pc_f1 pc_r2 pc_f2 tg_r1 tg_f1}
set vaux_run [runspice::start [runspice::bench_deck vaux $env(SIGNOFF_VDD) $crossed_header] vaux]

# RECEIVED PEAK AND COIL CURRENT AT 1.0 V, DRAIN OVERSHOOT AT 1.32 V
set log [runspice::run [runspice::bench_deck pulse 1.0 $crossed_header] pulse_low]
set rx_peak [runspice::figure $log rx_peak_mv]
set coil_ipeak [runspice::figure $log coil_ipeak_ma]
set log [runspice::run [runspice::bench_deck pulse 1.32 $crossed_header] pulse_high]
set drain_over [runspice::figure $log drain_over_mv]

# ENERGY SWEEP, AUXILIARY LEG ON
set deck [runspice::bench_deck energy $env(SIGNOFF_VDD) $crossed_header]
if {[regsub -line -- {^set legs = \( 1 0 \)$} $deck {set legs = ( 1 )} deck] != 1} {
    puts stderr "crossings: the energy deck's list of legs was not found"
    exit 1
}
set log [runspice::run $deck energy]
set ratio [runspice::figure $log ratio]
set extra [runspice::figure $log extra_pulses]
set missing [runspice::figure $log missing_pulses]
set log [runspice::finish $vaux_run vaux $searched]
set v_lo [runspice::figure $log v_lo]
set v_hi [runspice::figure $log v_hi]
set cover [runspice::figure $log cover_ps]

puts [format "v_lo = %.4f" $v_lo]
puts [format "v_hi = %.4f" $v_hi]
puts [format "cover_ps = %.1f" $cover]
puts [format "rx_peak_mv = %.2f" $rx_peak]
puts [format "coil_ipeak_ma = %.3f" $coil_ipeak]
puts [format "drain_over_mv = %.2f" $drain_over]
puts [format "ratio = %.4f" $ratio]
puts [format "extra_pulses = %d" $extra]
puts [format "missing_pulses = %d" $missing]
