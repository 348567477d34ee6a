# Tests of the link bench's own measurement code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts linklib.tcl]
source [file join $root scripts runspice.tcl]
set cases [file join $root tests cases]
set failures 0
set count 0

proc check {name condition} {
    global failures count
    incr count
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass  $name"
    } else {
        puts "FAIL  $name"
        incr failures
    }
}

proc fails {name script pattern} {
    global failures count
    incr count
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        puts "pass  $name"
    } else {
        puts "FAIL  $name: [expr {[info exists message] ? $message : "no error"}]"
        incr failures
    }
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# PRBS7
# The first 16 bits and the run structure of x^7 + x^6 + 1 from the all-ones state
set bits [linklib::prbs7 254]
check "prbs7 starts with seven ones then six zeros" {[join [lrange $bits 0 15] ""] eq "1111111000000100"}
check "prbs7 repeats after 127 bits" {[lrange $bits 0 126] eq [lrange $bits 127 253]}
set ones 0
foreach bit [lrange $bits 0 126] { incr ones $bit }
check "prbs7 holds 64 ones in 127 bits" {$ones == 64}
check "prbs7 holds 64 edges from an idle 0" {[llength [linklib::edge_times [lrange $bits 0 126] 0 1]] == 64}

# NRZ STIMULUS
set points [linklib::nrz_pwl {1 1 0 1} 1e-9 1e-9 30e-12 1.2]
check "nrz_pwl idles at 0 and makes three edges" {[llength $points] == 2 + 3 * 4}
check "nrz_pwl centres the first rising edge on its boundary" \
    {[near [lindex $points 2] 0.985e-9 1e-15] && [lindex $points 3] == 0 && [near [lindex $points 4] 1.015e-9 1e-15] && [lindex $points 5] == 1.2}
check "nrz_pwl falls at the third boundary, not the second" \
    {[near [lindex $points 6] 2.985e-9 1e-15] && [lindex $points 9] == 0}
fails "nrz_pwl refuses a bit that is not 0 or 1" {linklib::nrz_pwl {1 2} 0 1e-9 30e-12 1.2} "*bit 1 is '2'*"
check "edge_times of 0 1 1 0 from idle" {[linklib::edge_times {0 1 1 0} 0 1] eq {1 3}}

# WAVEFORMS
lassign [linklib::read_wrdata [file join $cases pulses.txt] 1] times values
check "read_wrdata reads nine rows" {[llength $times] == 9 && [llength $values] == 9}
check "value_at interpolates halfway up a ramp" {[near [linklib::value_at $times $values 1.1e-10] 0.025 1e-12]}
fails "value_at refuses a time outside the waveform" {linklib::value_at $times $values 3e-9} "*outside*"
fails "read_wrdata refuses a garbled number" {linklib::read_wrdata [file join $cases garbled.txt] 1} "*not a number*"
fails "read_wrdata refuses a short row" {linklib::read_wrdata [file join $cases short_row.txt] 1} "*fields*"
fails "read_wrdata refuses a missing file" {linklib::read_wrdata [file join $cases absent.txt] 1} "*missing*"

# WINDOW
# 50 mV trapezoid from 120 ps to 160 ps, 100 mV triangle peaking at 1.15 ns; level 25 mV
set interval [linklib::interval_above $times $values 0.025 0 1e-9]
check "interval_above finds the trapezoid's 25 mV points" \
    {[near [lindex $interval 0] 1.1e-10 1e-15] && [near [lindex $interval 1] 1.7e-10 1e-15]}
check "interval_above sees nothing below its level" {[linklib::interval_above $times $values 0.2 0 2e-9] eq {}}
# edges at 0 and 1 ns: the trapezoid spans 110-170 ps after its edge, the triangle 135-180 ps after its own
set window [linklib::common_window $times $values 0.025 {0 1e-9} 0 1e-9]
check "common_window takes the latest start and the earliest end" \
    {[near [lindex $window 0] 1.35e-10 1e-15] && [near [lindex $window 1] 1.7e-10 1e-15]}
set window [linklib::common_window $times $values 0.025 {1e-9 0} 0 1e-9]
check "common_window gives the same window with the edges in the other order" \
    {[near [lindex $window 0] 1.35e-10 1e-15] && [near [lindex $window 1] 1.7e-10 1e-15]}
# the triangle sought 1 ns after an edge at 0 lands at 135-180 ps past that search's start
set window [linklib::common_window $times $values 0.025 {0} 1e-9 0.5e-9]
check "common_window searches from its offset after each edge" \
    {[near [lindex $window 0] 1.135e-9 1e-15] && [near [lindex $window 1] 1.18e-9 1e-15]}
fails "common_window refuses an edge with no pulse" {linklib::common_window $times $values 0.075 {0 1e-9} 0 1e-9} "*no pulse*"
fails "common_window refuses an empty edge list" {linklib::common_window $times $values 0.025 {} 0 1e-9} "*no data edges*"

check "peak_time finds the triangle's top" {[near [linklib::peak_time $times $values 1e-9 2e-9] 1.15e-9 1e-15]}
check "peak_time finds the trapezoid's first top sample" {[near [linklib::peak_time $times $values 0 1e-9] 1.2e-10 1e-15]}
fails "peak_time refuses an empty span" {linklib::peak_time $times $values 3e-9 4e-9} "*no sample*"

# ERRORS AND RESIDUAL
set dout_times {0 1e-9 2e-9 3e-9 4e-9}
set dout_values {0 1.2 1.2 0 0}
check "count_errors finds no error in the bits sent" \
    {[linklib::count_errors $dout_times $dout_values {1 1 0} {1e-9 2e-9 3e-9} 0.6] == 0}
check "count_errors counts an inverted bit" \
    {[linklib::count_errors $dout_times $dout_values {1 0 0} {1e-9 2e-9 3e-9} 0.6] == 1}
check "count_errors counts every bit of an inverted stream" \
    {[linklib::count_errors $dout_times $dout_values {0 0 1} {1e-9 2e-9 3e-9} 0.6] == 3}
fails "count_errors refuses unequal lists" {linklib::count_errors $dout_times $dout_values {1 1} {1e-9} 0.6} "*bits but*"
check "largest_at takes the larger magnitude, negative first" \
    {[near [linklib::largest_at {0 1 2} {-0.3 0.2 0} {0 1}] 0.3 1e-12]}
check "largest_at takes the larger magnitude, negative last" \
    {[near [linklib::largest_at {0 1 2} {0.2 -0.3 0} {0 1}] 0.3 1e-12]}

# NGSPICE LOGS
set clean "No. of Data Rows : 3058\nenergy_j = 1.2e-12\n"
set searched "Error: measure  pr_r1  when(WHEN) : out of interval\n meas tran pr_r1 when v(pr)=h rise=1 failed!\n"
check "first_error passes a clean log" {[runspice::first_error $clean {}] eq ""}
check "first_error lets a searched measure fail" {[runspice::first_error $clean$searched {pr_r1 pr_f1}] eq ""}
check "first_error stops on a failed measure nobody expects" \
    {[string match "Error: measure*pr_r1*" [runspice::first_error $clean$searched {pr_f1}]]}
check "first_error stops on a failed measure whose name only starts alike" \
    {[runspice::first_error $clean$searched {pr_r}] ne ""}
check "first_error stops on a time step too small" \
    {[string match "*Timestep too small*" [runspice::first_error "doAnalyses: TRAN:  Timestep too small\n" {}]]}
check "first_error stops on a missing model" \
    {[string match "Error*" [runspice::first_error "Error on line 265 or its substitute:\n" {}]]}

set figures "peak = 0.5\nrx_peak_mv = 71.84\nbad_mv = 7x\n"
check "figure reads a name = value line" {[runspice::figure $figures rx_peak_mv] == 71.84}

# CROSSED CORNER HEADERS
set channel [open [file join $cases header_slow.spice] r]
set slow [read $channel]
close $channel
lassign [runspice::cross_header $slow] crossed opposite
check "cross_header moves resistors and capacitors from wcs to bcs" \
    {$opposite eq "bcs" && [regexp {cornerRES.lib res_bcs\n} $crossed] && [regexp {cornerCAP.lib cap_bcs\n} $crossed]}
check "cross_header leaves the transistors and the bipolar corner alone" \
    {[regexp {mos_ss\n} $crossed] && [regexp {hbt_wcs\n} $crossed] && [string length $crossed] == [string length $slow]}
lassign [runspice::cross_header $crossed] back opposite
check "cross_header moves bcs back to wcs" {$opposite eq "wcs" && $back eq $slow}
fails "cross_header refuses a typical header" \
    {runspice::cross_header [string map {res_wcs res_typ cap_wcs cap_typ} $slow]} "*needs one wcs or bcs line*"
fails "cross_header refuses resistors and capacitors at different corners" \
    {runspice::cross_header [string map {cap_wcs cap_bcs} $slow]} "*different corners*"
fails "cross_header refuses a header without a capacitor line" \
    {runspice::cross_header [string map {cornerCAP.lib cornerXYZ.lib} $slow]} "*cornerCAP.lib*"

# DECKS AT ANOTHER SUPPLY
set env(SIGNOFF_NETLIST) /run/cells.spice
set deck [split [string trimright [runspice::bench_deck pulse 1.32 /run/crossed_header.spice]] \n]
check "bench_deck takes the header it is given" {[lindex $deck 1] eq ".include \"/run/crossed_header.spice\""}
check "bench_deck makes the fixture's include absolute" \
    {[lsearch -exact $deck ".include \"[file join $root benches fixture.spice]\""] > 0}
check "bench_deck sets the supply just before the end" \
    {[lindex $deck end] eq ".end" && [lindex $deck end-1] eq ".param vdd=1.32"}

# DECKS SIDE BY SIDE
# Two resistor dividers started together, each read back from its own log
set env(SIGNOFF_DIR) [file join $root build side_by_side]
file delete -force $env(SIGNOFF_DIR)
file mkdir $env(SIGNOFF_DIR)
proc divider {ratio} {
    return "* divider\nv1 a 0 1\nr1 a b [expr {1000 * (1 - $ratio)}]\nr2 b 0 [expr {1000 * $ratio}]\n.control\nop\nlet vb = v(b)\necho \"vb = \$&vb\"\n.endc\n.end"
}
set half [runspice::start [divider 0.5] half]
set quarter [runspice::start [divider 0.25] quarter]
set log_quarter [runspice::finish $quarter quarter]
set log_half [runspice::finish $half half]
check "start and finish run two decks side by side, each with its own log" \
    {[near [runspice::figure $log_half vb] 0.5 1e-9] && [near [runspice::figure $log_quarter vb] 0.25 1e-9]}
check "run gives what start and finish give" {[near [runspice::figure [runspice::run [divider 0.75] three] vb] 0.75 1e-9]}
# a deck with an unknown model: finish must stop the bench with ngspice's error
set script [file join $env(SIGNOFF_DIR) broken.tcl]
set channel [open $script w]
puts $channel "source [list [file join $root scripts runspice.tcl]]"
puts $channel {set run [runspice::start "* broken\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end" broken]}
puts $channel {runspice::finish $run broken}
puts $channel {puts "finish returned"}
close $channel
fails "finish stops the bench on a deck ngspice refuses" {exec tclsh $script} "*broken: ngspice*"
file delete -force $env(SIGNOFF_DIR)

# INTEGRAL AND MEAN
check "integral of a trapezoid over its whole span" {[near [linklib::integral {0 1 2 3} {0 2 2 0} 0 3] 4.0 1e-12]}
check "integral with both ends interpolated" {[near [linklib::integral {0 1 2 3} {0 2 2 0} 0.5 2.5] 3.5 1e-12]}
check "integral of a lopsided triangle up to its falling side" {[near [linklib::integral {0 1 2 3} {0 4 0 0} 0 1.5] 3.5 1e-12]}
check "integral of a negative current keeps its sign" {[near [linklib::integral {0 1} {-1 -3} 0 1] -2.0 1e-12]}
fails "integral refuses a window that ends before it starts" {linklib::integral {0 1 2} {0 1 0} 2 1} "*ends before*"
fails "integral refuses a window outside the waveform" {linklib::integral {0 1 2} {0 1 0} 1 3} "*outside*"
check "mean of unequal values" {[near [linklib::mean {1 2 6}] 3.0 1e-12]}
fails "mean refuses an empty list" {linklib::mean {}} "*no values*"

# THE LINK MODEL ON A TABLE OF ROUND NUMBERS
# Four edges at 1.0 V (both legs, 2.0 pJ each) and 10 uW over 10 ns give 8.1 pJ; at 1.20 V (upper leg
# alone, halfway between 1.8 and 2.0 pJ, 15 uW) 4 x 1.9 pJ and 0.15 pJ, 7.75 pJ; at 1.26 V (main leg,
# halfway between 1.5 and 1.9 pJ, and between 20 and 40 uW) 4 x 1.7 pJ and 30 uW over 10 ns, 7.1 pJ.
# Without an upper table the state between the thresholds takes the main leg's: 4 x 1.5 + 0.2 pJ.
set model_binary [file join $root build model_energy_test.vvp]
exec iverilog -g2012 -o $model_binary [file join $root model coiltx_model.sv] [file join $root benches model_energy.sv]
proc model_energy {parameters supply} {
    global model_binary cases
    set output [exec vvp -n $model_binary +coiltx_params=[file join $cases $parameters] \
        +bits=[file join $cases model_bits.txt] +vdd=$supply +period_ps=1000 +start_ps=2000 \
        +from_ps=1500 +to_ps=11500]
    if {![regexp -line {^energy_j = (\S+)$} $output -> value]} {
        error "no energy in: $output"
    }
    return $value
}
check "model energy below both thresholds: four edges with both legs and the idle power" \
    {[near [model_energy model_steps.par 1.0] 8.1e-12 1e-16]}
check "model energy between the thresholds: the upper leg's table interpolated" \
    {[near [model_energy model_steps.par 1.20] 7.75e-12 1e-16]}
check "model energy above both thresholds: the main leg's table interpolated" \
    {[near [model_energy model_steps.par 1.26] 7.1e-12 1e-16]}
check "model energy between the thresholds without an upper table: the main leg's" \
    {[near [model_energy model_two_states.par 1.20] 6.2e-12 1e-16]}
fails "the model refuses a lower threshold above the upper one" \
    {model_energy model_thresholds_swapped.par 1.2} "*lies above*"
fails "the model refuses a table line without its window" {model_energy model_short_line.par 1.2} "*short main line*"
fails "the model refuses a missing table" {model_energy absent.par 1.2} "*cannot open*"
file delete $model_binary

# PARALLEL FINGERS OF THE EXTRACTED CORE
# Three 1 um fingers between a and b, one of them turned round, beside a 2 um device on the same nets
file mkdir [file join $root build]
set merged [file join $root build merged_fingers.spice]
exec tclsh [file join $root scripts merge_fingers.tcl] [file join $cases fingers.spice] $merged
set channel [open $merged r]
set lines [split [string trim [read $channel]] \n]
close $channel
file delete $merged
set x0 [lsearch -inline -glob $lines "X0 *"]
check "merge_fingers writes three parallel fingers as one instance of m=3" \
    {[string match "X0 a g b vss sg13_lv_nmos w=1u l=0.13u m=3 *" $x0]}
check "merge_fingers takes the drain side of a turned finger from its source" \
    {[string match "* ad=0.333333p as=0.366667p pd=3.33333u ps=3.66667u *" $x0]}
check "merge_fingers keeps a device of another width apart" \
    {[lsearch -glob $lines "X3 a g b vss sg13_lv_nmos w=2u l=0.13u m=1 *"] >= 0}
check "merge_fingers keeps a device of the other type apart" \
    {[lsearch -glob $lines "X4 vdd g a vdd sg13_lv_pmos w=1u l=0.13u m=1 *"] >= 0}
check "merge_fingers keeps a like device of another subcircuit apart" \
    {[lsearch -glob $lines "X5 a g b vss sg13_lv_nmos w=1u l=0.13u m=1 *"] >= 0}
check "merge_fingers leaves four instances of the six" \
    {[llength [lsearch -all -glob $lines "X*"]] == 4}
check "merge_fingers passes capacitors unchanged" {[lsearch -exact $lines "C0 a vss 1.5f"] >= 0}
fails "merge_fingers refuses a finger without its drain area" \
    {exec tclsh [file join $root scripts merge_fingers.tcl] [file join $cases fingers_no_ad.spice] $merged} \
    "*X0 has no ad*"
file delete $merged

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
