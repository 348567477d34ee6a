namespace eval linklib {}

# PRBS7, x^7 + x^6 + 1, from the all-ones state; the first bit is the state's oldest bit
proc linklib::prbs7 {count} {
    set state 0x7f
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        lappend bits [expr {($state >> 6) & 1}]
        set feedback [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $feedback) & 0x7f}]
    }
    return $bits
}

# PWL points of an NRZ source that idles at 0 until start; each edge is centred on its bit boundary
proc linklib::nrz_pwl {bits start period edge high} {
    set points [list 0 0]
    set level 0
    set k 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "nrz_pwl: bit $k is '$bit', not 0 or 1"
        }
        if {$bit != $level} {
            set centre [expr {$start + $k * $period}]
            set target [expr {$bit ? $high : 0}]
            set from [expr {$level ? $high : 0}]
            lappend points [expr {$centre - $edge / 2.0}] $from [expr {$centre + $edge / 2.0}] $target
            set level $bit
        }
        incr k
    }
    return $points
}

# Times of the edges of a bit list that starts from an idle 0
proc linklib::edge_times {bits start period} {
    set times {}
    set level 0
    set k 0
    foreach bit $bits {
        if {$bit != $level} {
            lappend times [expr {$start + $k * $period}]
            set level $bit
        }
        incr k
    }
    return $times
}

# Columns of an ngspice wrdata file written with wr_singlescale: time, then one value per vector
proc linklib::read_wrdata {path vectors} {
    if {![file exists $path]} {
        error "read_wrdata: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set expected [expr {$vectors + 1}]
    for {set c 0} {$c < $expected} {incr c} {
        set column($c) {}
    }
    set row 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $expected} {
            error "read_wrdata: line $row of $path has [llength $fields] fields, not $expected"
        }
        set c 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "read_wrdata: line $row of $path has '$field', not a number"
            }
            lappend column($c) $field
            incr c
        }
    }
    if {$row < 2} {
        error "read_wrdata: $path holds $row rows"
    }
    set result {}
    for {set c 0} {$c < $expected} {incr c} {
        lappend result $column($c)
    }
    return $result
}

# Linear interpolation of a waveform at time t; times must rise
proc linklib::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "value_at: $t lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First stretch after start (and before stop) where the waveform lies above level, with its ends
# interpolated; returns {} when it never rises above level there
proc linklib::interval_above {times values level start stop} {
    set previous_t ""
    set previous_v ""
    set begin ""
    foreach t $times v $values {
        if {$t < $start} {
            set previous_t $t
            set previous_v $v
            continue
        }
        if {$t > $stop} {
            break
        }
        if {$begin eq ""} {
            if {$v > $level} {
                if {$previous_t eq "" || $previous_v > $level || $previous_t < $start} {
                    set begin $t
                } else {
                    set begin [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
                }
            }
        } elseif {$v <= $level} {
            set end [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            return [list $begin $end]
        }
        set previous_t $t
        set previous_v $v
    }
    if {$begin eq ""} {
        return {}
    }
    error "interval_above: the waveform is still above $level at [format %.4g $stop]"
}

# Common window of a set of pulses: the latest start and the earliest end, each taken relative to
# its own data edge and searched from offset to offset + span after it; a pulse that never crosses
# the level closes the window
proc linklib::common_window {times values level edges offset span} {
    if {[llength $edges] == 0} {
        error "common_window: no data edges"
    }
    set latest_start ""
    set earliest_end ""
    foreach edge $edges {
        set from [expr {$edge + $offset}]
        set interval [interval_above $times $values $level $from [expr {$from + $span}]]
        if {$interval eq ""} {
            error "common_window: no pulse above [format %.4g $level] after the edge at [format %.4g $edge]"
        }
        lassign $interval begin end
        set begin [expr {$begin - $edge}]
        set end [expr {$end - $edge}]
        if {$latest_start eq "" || $begin > $latest_start} {
            set latest_start $begin
        }
        if {$earliest_end eq "" || $end < $earliest_end} {
            set earliest_end $end
        }
    }
    return [list $latest_start $earliest_end]
}

# Bits received wrong: dout sampled once a bit against the data sent
proc linklib::count_errors {times values sent sample_times threshold} {
    if {[llength $sent] != [llength $sample_times]} {
        error "count_errors: [llength $sent] bits but [llength $sample_times] sampling times"
    }
    set errors 0
    foreach bit $sent t $sample_times {
        set received [expr {[value_at $times $values $t] > $threshold ? 1 : 0}]
        if {$received != $bit} {
            incr errors
        }
    }
    return $errors
}

# Largest magnitude of a waveform at the given times
proc linklib::largest_at {times values sample_times} {
    set largest 0.0
    foreach t $sample_times {
        set magnitude [expr {abs([value_at $times $values $t])}]
        if {$magnitude > $largest} {
            set largest $magnitude
        }
    }
    return $largest
}

# Time of the largest value between start and stop
proc linklib::peak_time {times values start stop} {
    set best ""
    set best_t ""
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        if {$best eq "" || $v > $best} {
            set best $v
            set best_t $t
        }
    }
    if {$best_t eq ""} {
        error "peak_time: no sample between $start and $stop"
    }
    return $best_t
}

# Trapezoidal integral of a waveform from start to stop, its ends interpolated
proc linklib::integral {times values start stop} {
    if {$stop <= $start} {
        error "integral: the window ends before it starts"
    }
    set sum 0.0
    set previous_t $start
    set previous_v [value_at $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set sum [expr {$sum + ($t - $previous_t) * ($v + $previous_v) / 2.0}]
        set previous_t $t
        set previous_v $v
    }
    set last [value_at $times $values $stop]
    return [expr {$sum + ($stop - $previous_t) * ($last + $previous_v) / 2.0}]
}

proc linklib::mean {values} {
    if {[llength $values] == 0} {
        error "mean: no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
