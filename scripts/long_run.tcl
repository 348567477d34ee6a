# The model's long runs: a PRBS15 at 1 Gb/s under the droop waveform at each corner, with the model's
# parameters from the model bench's runs, received with a forwarded clock and with a clock at a fixed
# phase (the window's centre at 1.32 V). The replica carries one pattern, so its latency lies within
# the data pulses' spread: the forwarded clock is run at plus and minus half the spread from the
# window's centre, and once at the whole spread as a bound.
# Writes a table of every run, failed runs too, and exits non-zero if any run failed.
# Usage: tclsh scripts/long_run.tcl MODEL_RUNS_FOLDER SUPPLY_WAVEFORM OUTPUT

lassign $argv runs waveform output
if {$output eq "" || ![file isdirectory $runs] || ![file exists $waveform]} {
    puts stderr "usage: tclsh scripts/long_run.tcl MODEL_RUNS_FOLDER SUPPLY_WAVEFORM OUTPUT"
    exit 2
}
set root [pwd]
set corners {typical slow slow_cold fast fast_hot}
set bits 32767
set top 1.32
set work [file join $root build long]
file mkdir $work

proc parameter {path key} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line -- "^$key\\s+(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "$path has no $key"
    }
    return $value
}

# latency of the main leg's top step, where the fixed clock is set
proc top_latency {path supply} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[llength $line] == 8 && [lindex $line 0] eq "main" && abs([lindex $line 1] - $supply) < 1e-6} {
            return [lindex $line 6]
        }
    }
    error "$path has no main step at $supply V"
}

proc figure {text name} {
    if {![regexp -line -- "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "the long run printed no $name"
    }
    return $value
}

# COMPILE
set binary [file join $work model_long.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root model coiltx_model.sv] \
        [file join $root benches model_long.sv]} message]} {
    puts stderr "long_run: Icarus failed: $message"
    exit 1
}

# RUNS
set rows {}
set failed 0
foreach corner $corners {
    set parameters [file join $runs ${corner}_vdd_1.0 coiltx.par]
    if {[catch {
        set spread [parameter $parameters latency_spread]
        set fixed [top_latency $parameters $top]
        set results {}
        foreach fraction {0.5 -0.5 1.0} {
            set mismatch [expr {$fraction * $spread}]
            set text [exec vvp -n $binary +coiltx_params=$parameters +supply=$waveform +bits=$bits \
                +mismatch_ps=$mismatch +fixed_ps=$fixed]
            lappend results [figure $text forwarded_bit_errors] [figure $text forwarded_pulse_errors]
            if {$fraction == 0.5} {
                set fixed_errors [figure $text fixed_pulse_errors]
                set first [figure $text fixed_first_error_vdd]
                set energy [figure $text energy_pj_per_bit]
            }
        }
        set tolerated [expr {$first < 0 ? "none failed" : [format "%.1f" [expr {($top - $first) * 1e3}]]}]
        lappend rows [format "| %s | %.1f | %d / %d | %d / %d | %d / %d | %.1f | %d | %s | %.4f |" $corner $spread \
            {*}$results $fixed $fixed_errors $tolerated $energy]
    } message]} {
        lappend rows "| $corner | run failed: [string map {\n { } | /} $message] ||||||||"
        set failed 1
    }
}

# TABLE
set channel [open $output w]
puts $channel "# Long runs of the link model"
puts $channel ""
puts $channel "Written by \`make long\` (scripts/long_run.tcl): model/coiltx_model.sv in Icarus, $bits bits of"
puts $channel "PRBS15 at 1 Gb/s under [file tail $waveform] (tests/cases), parameters from the model bench's"
puts $channel "runs at each corner at 1.0 V. The forwarded clock is delayed by the model's latency at the"
puts $channel "present supply, offset by half the pulses' latency spread either way (the replica carries one"
puts $channel "pattern, so it sits within that spread) and, as a bound, by the whole spread. The fixed clock"
puts $channel "sits at the window's centre at $top V. Pulse errors are missed or extra pulses; each inverts"
puts $channel "the later bits."
puts $channel ""
puts $channel "| corner | spread (ps) | forwarded, +spread/2: bit / pulse errors | forwarded, -spread/2 | forwarded, +spread | fixed phase (ps) | fixed: pulse errors | droop tolerated by the fixed clock (mV) | energy (pJ/bit) |"
puts $channel "|---|---|---|---|---|---|---|---|---|"
puts $channel [join $rows \n]
close $channel
puts [join $rows \n]
exit $failed
