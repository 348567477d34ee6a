set work $env(SIGNOFF_DIR)
set sources [list rtl/prbs7_gen.sv rtl/prbs7_chk.sv]
set supplies {1.0 1.2 1.32}

proc stop {message} {
    puts stderr "rtl: $message"
    exit 1
}

# Compile with iverilog
proc compile {name files} {
    global work
    set image [file join $work $name.vvp]
    set log [file join $work $name.compile.log]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$files >& $log}]} {
        stop "$name does not compile, see $log"
    }
    return $image
}

# Run with vvp from the project's root, where the model finds its tables. start returns the run's
# pipe at once, so that runs go side by side; finish waits for it and returns its log.
proc start {image log args} {
    return [open |[list vvp -n $image {*}$args >& $log] w]
}

proc finish {run image log} {
    if {[catch {close $run}]} {
        stop "[file tail $image] stopped with an error, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

proc simulate {image log args} {
    return [finish [start $image $log {*}$args] $image $log]
}

# Every PASS and FAIL line of one run, held against its closing line
proc count_checks {log text} {
    if {![regexp -line {^done: (\d+) checks, (\d+) failed$} $text -> checks failed]} {
        stop "$log has no closing line"
    }
    set passes [regexp -all -line {^PASS  } $text]
    set fails [regexp -all -line {^FAIL  } $text]
    if {$passes + $fails != $checks || $fails != $failed} {
        stop "$log: $passes passed and $fails failed against its closing line of $checks and $failed"
    }
    if {$checks == 0} {
        stop "$log ran no check"
    }
    return [list $checks $fails]
}

# LINK AROUND THE MODEL, the three supplies side by side
set failures 0
set checks 0
set image [compile link [list model/coiltx_model.sv tb/prbs7_link_tb.sv {*}$sources]]
foreach supply $supplies {
    set runs($supply) [start $image [file join $work link_$supply.log] +vdd=$supply]
}
foreach supply $supplies {
    set log [file join $work link_$supply.log]
    set text [finish $runs($supply) $image $log]
    if {![regexp -line {^supply ([0-9.]+) V} $text -> printed] || abs($printed - $supply) > 1e-6} {
        stop "$log does not run at $supply V"
    }
    lassign [count_checks $log $text] run_checks run_failures
    incr checks $run_checks
    incr failures $run_failures
    puts "link at $supply V: $run_checks checks, $run_failures failed"
}

# RESET TEST
set image [compile reset [list tb/prbs7_reset_tb.sv {*}$sources]]
set log [file join $work reset.log]
set text [simulate $image $log]
lassign [count_checks $log $text] run_checks run_failures
incr checks $run_checks
incr failures $run_failures
if {![regexp -line {^(\d+) samples, (\d+) unknown$} $text -> samples printed_unknowns] || $samples == 0} {
    stop "$log has no count of sampled outputs"
}
set unknowns [regexp -all -line {^UNKNOWN  } $text]
if {$unknowns != $printed_unknowns} {
    stop "$log lists $unknowns unknown outputs against its count of $printed_unknowns"
}
puts "reset test: $run_checks checks, $run_failures failed, $unknowns unknown outputs in $samples samples"

puts "checks = $checks"
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
