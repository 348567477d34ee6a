# Model bench: block runs of the link at this corner give the model's tables against supply, one a
# drive state, and a search between the steps gives each auxiliary leg's threshold. The model then runs a 63-bit PRBS at this supply, and so
# does the whole link on transistors, and their transmitter energies per bit are compared. Writes
# coiltx.par (the model's parameters) and latency.txt in the run's folder.

set root [pwd]
source [file join $root scripts linklib.tcl]
source [file join $root scripts runspice.tcl]

set period 1e-9
set edge_time 30e-12
set level 0.025
set steps {1.00 1.08 1.16 1.24 1.32}
set searches 3
set hysteresis 0.016
set folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)

# START-UP
# The clock stays low, so the receiver only loads the coil; rst falls early and the data waits
# for the transmitter to settle from its operating point.
set rst_fall 1.5e-9
set data_start 4.5e-9

# BLOCK RUN
# Back-to-back pulses, edges after a run and a quiet tail, clock held low, auxiliary leg enabled.
# Returns energy per edge, idle power, gm width, coil peak, latency, window and spread of the
# received pulse, and the numbers of pulses on which the lower (ga) and upper (gu) auxiliary gates
# fired.
set pattern {1 0 1 0 0 0 1 1 0 0 0}
proc block_run {step_supply name} {
    global pattern period edge_time rst_fall data_start level folder
    set stop [expr {$data_start + ([llength $pattern] + 1) * $period}]
    set gm v(xlink.xtx.xcore.gm)
    set ga v(xlink.xtx.xcore.ga)
    set gu v(xlink.xtx.xcore.gu)
    set coil i(l.xlink.xcoil.ltx)
    set deck [runspice::link_deck \
        -title "model block run, [format %.3f $step_supply] V" \
        -din [linklib::nrz_pwl $pattern $data_start $period $edge_time vdd] \
        -clock off -period $period -rst_fall $rst_fall -stop $stop -supply $step_supply \
        -probes [list i(vsup) $coil $gm $ga $gu] \
        -save [list {v(xlink.inp)-v(vcm)} i(vsup) $coil $gm $ga $gu] -data $name.txt]
    runspice::run $deck $name
    lassign [linklib::read_wrdata [file join $folder $name.txt] 6] times received supply_current coil_current gm ga gu

    # idle power before the first edge, energy over the pattern less that
    set idle_from [expr {$data_start - 1.5 * $period}]
    set idle_to [expr {$data_start - 0.5 * $period}]
    set idle_charge [linklib::integral $times $supply_current $idle_from $idle_to]
    set idle_power [expr {-$idle_charge * $step_supply / ($idle_to - $idle_from)}]
    set edges [linklib::edge_times $pattern $data_start $period]
    set from [expr {$data_start - 0.5 * $period}]
    set to [expr {$data_start + ([llength $pattern] - 0.5) * $period}]
    set charge [linklib::integral $times $supply_current $from $to]
    set energy [expr {(-$charge * $step_supply - $idle_power * ($to - $from)) / [llength $edges]}]

    # gm width, coil peak and auxiliary firings, pulse by pulse; gm can follow its edge by most of
    # a bit, so each pulse is sought around the first pulse's delay after its own edge
    set half [expr {$step_supply / 2.0}]
    set first [lindex $edges 0]
    set first_gm [linklib::interval_above $times $gm $half $first [expr {$first + 3 * $period}]]
    if {$first_gm eq ""} {
        error "block run $name: no gm pulse after the first edge"
    }
    set gm_delay [expr {[lindex $first_gm 0] - $first}]
    set widths {}
    set peaks {}
    # the first pulse after power-up is not counted for the legs: it clears whichever latch the
    # operating point left set (design notes, "pr latch set at power-up at fast_hot")
    set fired_lower 0
    set fired_upper 0
    set counted 0
    foreach edge $edges {
        set from [expr {$edge + $gm_delay - 0.3 * $period}]
        set to [expr {$edge + $gm_delay + 0.7 * $period}]
        set pulse [linklib::interval_above $times $gm $half $from $to]
        if {$pulse eq ""} {
            error "block run $name: no gm pulse after the edge at [format %.4g $edge]"
        }
        lappend widths [expr {[lindex $pulse 1] - [lindex $pulse 0]}]
        set peak_at [linklib::peak_time $times $coil_current $from $to]
        lappend peaks [linklib::value_at $times $coil_current $peak_at]
        if {[incr counted] == 1} {
            continue
        }
        if {[linklib::interval_above $times $ga $half $from $to] ne ""} {
            incr fired_lower
        }
        if {[linklib::interval_above $times $gu $half $from $to] ne ""} {
            incr fired_upper
        }
    }

    # latency from the first pulse, after a long idle; then the common window of all pulses
    set first_pulse [linklib::interval_above $times $received $level $first [expr {$first + 4 * $period}]]
    if {$first_pulse eq ""} {
        error "block run $name: the first pulse never reaches [expr {$level * 1e3}] mV"
    }
    set search_from [expr {[lindex $first_pulse 0] - $first - $period / 2.0}]
    lassign [linklib::common_window $times $received $level $edges $search_from $period] window_start window_end
    set window [expr {$window_end - $window_start}]
    if {$window <= 0} {
        error "block run $name: the pulses share no window above [expr {$level * 1e3}] mV"
    }
    set latency [expr {($window_start + $window_end) / 2.0}]

    # spread of the pulses' own centres: what a clock forwarded through a replica of the path
    # can't follow, because its edges keep one pattern
    set centres {}
    foreach edge $edges {
        set from [expr {$edge + $search_from}]
        lassign [linklib::interval_above $times $received $level $from [expr {$from + $period}]] begin end
        lappend centres [expr {($begin + $end) / 2.0 - $edge}]
    }
    set spread [expr {[tcl::mathfunc::max {*}$centres] - [tcl::mathfunc::min {*}$centres]}]

    return [list $energy $idle_power [linklib::mean $widths] [linklib::mean $peaks] $latency $window $spread $fired_lower $fired_upper]
}

# WHOLE LINK ON TRANSISTORS, 63-BIT PRBS AT THIS SUPPLY
# It needs nothing from the block runs, so it runs beside them and is read after them.
set count 63
set bits [linklib::prbs7 $count]
set from [expr {$data_start - 0.5 * $period}]
set to [expr {$data_start + ($count + 3.5) * $period}]
set prbs_deck [runspice::link_deck \
    -title "model comparison, $count-bit PRBS on transistors" \
    -din [linklib::nrz_pwl $bits $data_start $period $edge_time vdd] \
    -clock off -period $period -rst_fall $rst_fall -stop [expr {$to + 0.1 * $period}] \
    -save {v(xlink.inp)-v(vcm)} -data prbs.txt -energy [list $from $to]]
set prbs_run [runspice::start $prbs_deck prbs]

# BLOCK RUNS AT EVERY STEP
# A run joins the table of the legs that fired on every pulse: both auxiliary legs, the upper one
# alone, or neither (the main leg alone). A leg that fires on some pulses only, or the lower leg
# without the upper, is a fault of the transmitter.
proc characterise {supply} {
    global figures_at state_at pattern
    set name [format "block_%d" [expr {round($supply * 1000)}]]
    if {[catch {block_run $supply $name} figures]} {
        puts stderr $figures
        exit 1
    }
    lassign [lrange $figures end-1 end] lower upper
    set edges [expr {[llength [linklib::edge_times $pattern 0 1]] - 1}]
    foreach {leg fired} [list lower $lower upper $upper] {
        if {$fired != 0 && $fired != $edges} {
            puts stderr "block run at $supply V: the $leg auxiliary gate fired on $fired of $edges pulses"
            exit 1
        }
    }
    if {$lower == $edges && $upper == 0} {
        puts stderr "block run at $supply V: the lower auxiliary leg fired without the upper one"
        exit 1
    }
    set figures_at($supply) [lrange $figures 0 end-2]
    set state_at($supply) [expr {$lower == $edges ? 2 : $upper == $edges ? 1 : 0}]
    return $state_at($supply)
}

foreach step $steps {
    characterise $step
}
set previous ""
foreach step $steps {
    if {$previous ne "" && $state_at($step) > $state_at($previous)} {
        puts stderr "more legs fire at $step V than at $previous V"
        exit 1
    }
    set previous $step
}

# THRESHOLDS: HALVING THE STEP AROUND EACH LEG'S LAST FIRING
# A leg fires in states of at least its own: the upper in 1 and 2, the lower in 2.
proc threshold {least name} {
    global steps state_at searches
    set below ""
    set above ""
    foreach step $steps {
        if {$state_at($step) >= $least} {
            set below $step
        } elseif {$above eq ""} {
            set above $step
        }
    }
    if {$below eq ""} {
        puts stderr "the $name auxiliary leg never fires; its threshold is taken below the range"
        return [expr {[lindex $steps 0] - 0.04}]
    }
    if {$above eq ""} {
        puts stderr "the $name auxiliary leg fires at every step; its threshold is taken above the range"
        return [expr {[lindex $steps end] + 0.04}]
    }
    for {set k 0} {$k < $searches} {incr k} {
        set middle [expr {($below + $above) / 2.0}]
        if {[characterise $middle] >= $least} {
            set below $middle
        } else {
            set above $middle
        }
    }
    return [expr {($below + $above) / 2.0}]
}
set v_hi [threshold 1 upper]
set v_lo [threshold 2 lower]

# PARAMETER FILE AND LATENCY TABLE
set lines [list "# coiltx model parameters, corner $env(SIGNOFF_CORNER), written by benches/model.tcl from its block runs" \
    "corner $env(SIGNOFF_CORNER)" [format "v_hi %.4f" $v_hi] [format "v_lo %.4f" $v_lo]]
# the detector's hysteresis as designed; the block runs do not measure it
lappend lines [format "hysteresis %.4f" $hysteresis]
set spreads {}
foreach step_supply [array names figures_at] {
    lappend spreads [lindex $figures_at($step_supply) 6]
}
lappend lines [format "latency_spread %.2f" [expr {[tcl::mathfunc::max {*}$spreads] * 1e12}]]
lappend lines "# state vdd energy_pj idle_uw width_ps ipeak_ma latency_ps window_ps"
set channel [open [file join $folder latency.txt] w]
foreach step_supply [lsort -real [array names figures_at]] {
    lassign $figures_at($step_supply) energy idle width peak latency window
    set state [lindex {main upper both} $state_at($step_supply)]
    lappend lines [format "%s %.4f %.5f %.3f %.2f %.3f %.2f %.2f" $state $step_supply \
        [expr {$energy * 1e12}] [expr {$idle * 1e6}] [expr {$width * 1e12}] [expr {$peak * 1e3}] \
        [expr {$latency * 1e12}] [expr {$window * 1e12}]]
    puts $channel [format "%s %.4f %.1f %.1f" $env(SIGNOFF_CORNER) $step_supply \
        [expr {$latency * 1e12}] [expr {$window * 1e12}]]
}
close $channel
set parameters [file join $folder coiltx.par]
set channel [open $parameters w]
puts $channel [join $lines \n]
close $channel

# WHOLE LINK ON TRANSISTORS, 63-BIT PRBS AT THIS SUPPLY (started before the block runs)
set log [runspice::finish $prbs_run prbs]
set transistor_energy [expr {[runspice::figure $log energy_j] / $count}]

# THE MODEL, SAME BITS AND WINDOW
set channel [open [file join $folder bits.txt] w]
puts $channel [join $bits \n]
close $channel
proc run_model {supply} {
    global folder root parameters period data_start from to
    set arguments [list +coiltx_params=$parameters +bits=[file join $folder bits.txt] +vdd=$supply \
        +period_ps=[expr {$period * 1e12}] +start_ps=[expr {$data_start * 1e12}] \
        +from_ps=[expr {$from * 1e12}] +to_ps=[expr {$to * 1e12}]]
    if {[catch {exec vvp -n [file join $folder model_energy.vvp] {*}$arguments} output]} {
        puts stderr "model run at $supply V failed: $output"
        exit 1
    }
    return [runspice::figure $output energy_j]
}
if {[catch {exec iverilog -g2012 -o [file join $folder model_energy.vvp] \
        [file join $root model coiltx_model.sv] [file join $root benches model_energy.sv]} message]} {
    puts stderr "model: Icarus failed: $message"
    exit 1
}
set model_energy [expr {[run_model $supply] / $count}]

# THE MODEL'S ENERGY RATIO OVER 1.00 TO 1.32 V IN 40 MV STEPS
set energies {}
for {set k 0} {$k <= 8} {incr k} {
    lappend energies [run_model [expr {1.0 + 0.04 * $k}]]
}
set ratio [expr {[tcl::mathfunc::max {*}$energies] / [tcl::mathfunc::min {*}$energies]}]

puts [format "energy_error_pct = %.3f" [expr {abs($model_energy - $transistor_energy) / $transistor_energy * 100}]]
puts [format "model_pj = %.4f" [expr {$model_energy * 1e12}]]
puts [format "transistor_pj = %.4f" [expr {$transistor_energy * 1e12}]]
puts [format "ratio = %.4f" $ratio]
puts [format "v_hi = %.4f" $v_hi]
puts [format "v_lo = %.4f" $v_lo]
