namespace eval runspice {
    variable levels {spice/tx_top.spice spice/coil_pair.spice spice/rx_top.spice spice/link.spice}
}

# The corner's models and parameters and the listed cells (tx_core among them, drawn or not); for a
# whole-link deck also the SPICE levels and the shared bench settings. header replaces the corner's
# own header file.
proc runspice::preamble {title {link 1} {header ""}} {
    global env root
    variable levels
    if {$header eq ""} {
        set header $env(SIGNOFF_HEADER)
    }
    set lines [list "* $title" ".include \"$header\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    if {$link} {
        foreach level $levels {
            lappend lines ".include \"[file join $root $level]\""
        }
        lappend lines ".include \"[file join $root benches common.spice]\""
        lappend lines ".include \"[file join $root benches start.spice]\""
    }
    lappend lines ".options method=gear klu"
    return $lines
}

# A project deck with the corner's header and cells, its includes made absolute, at a given
# supply; the deck's own title line is dropped
proc runspice::bench_deck {name supply {header ""}} {
    global root
    set channel [open [file join $root benches $name.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [preamble "$name deck at [format %.3f $supply] V" 0 $header]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set line ".include \"[file join $root [string trim $path \"]]\""
        }
        if {$line eq ".end"} {
            lappend deck [format ".param vdd=%.6g" $supply]
        }
        lappend deck $line
    }
    return [join $deck \n]
}

# A corner's header with its resistor and capacitor libraries moved to the opposite corner (wcs and
# bcs); returns the new text and that corner
proc runspice::cross_header {header} {
    foreach library {RES CAP} prefix {res cap} {
        set pattern "(corner${library}\\.lib\\s+${prefix}_)(wcs|bcs)\\M"
        set lines [regexp -all -line -inline -- $pattern $header]
        if {[llength $lines] != 3} {
            error "cross_header: the header needs one wcs or bcs line for corner$library.lib"
        }
        set opposite [expr {[lindex $lines 2] eq "wcs" ? "bcs" : "wcs"}]
        regsub -all -line -- $pattern $header "\\1$opposite" header
        lappend corners $opposite
    }
    if {[lindex $corners 0] ne [lindex $corners 1]} {
        error "cross_header: resistors and capacitors start at different corners"
    }
    return [list $header [lindex $corners 0]]
}

proc runspice::pwl {points} {
    set text {}
    foreach {t v} $points {
        append text [format " %.6g %.6g" $t $v]
    }
    return "pwl($text )"
}

# A whole-link deck: the bench's supplies, straps and sources, the link, and a wrdata of the saved
# vectors. Options: -title -din -clock on|off -period -phase -rst_fall -stop -save -data -energy
# -supply -aux 1|0 (aux_en high or low) -probes (more vectors to save)
proc runspice::link_deck {args} {
    global env
    array set option {-clock off -phase 0 -energy {} -supply "" -aux 1 -probes {}}
    array set option $args
    set period $option(-period)
    set vdd [expr {$option(-supply) eq "" ? $env(SIGNOFF_VDD) : $option(-supply)}]
    set vdd_rx $env(SIGNOFF_VDD_RX)
    set lines [preamble $option(-title)]

    # SUPPLIES AND STRAPS
    lappend lines [format "vsup vdd 0 %.6g" $vdd]
    lappend lines "vsuprx vdd_rx 0 {vdd_rx}"
    lappend lines [format "vstrap1 t1 0 {trim_t1 * %.6g}" $vdd]
    lappend lines [format "vstrap0 t0 0 {trim_t0 * %.6g}" $vdd]
    lappend lines [format "vauxen aux_en 0 %.6g" [expr {$option(-aux) ? $vdd : 0.0}]]

    # DATA, CLOCK AND RESET THROUGH 50 OHM
    set din {}
    foreach {t v} $option(-din) {
        lappend din $t [expr {$v eq "vdd" ? $vdd : $v}]
    }
    lappend lines "vdin din_source 0 [pwl $din]"
    lappend lines "rdin din_source din 50"
    if {$option(-clock) eq "on"} {
        set delay [expr {fmod($option(-phase) - 15e-12, $period)}]
        if {$delay < 0} {
            set delay [expr {$delay + $period}]
        }
        lappend lines [format "vclk clk_source 0 pulse(0 {vdd_rx} %.6g 30p 30p %.6g %.6g)" \
            $delay [expr {$period / 2.0 - 30e-12}] $period]
    } else {
        lappend lines "vclk clk_source 0 0"
    }
    lappend lines "rclk clk_source clk 50"
    set fall $option(-rst_fall)
    lappend lines [format "vrst rst_source 0 pwl(0 {vdd_rx} %.6g {vdd_rx} %.6g 0)" \
        [expr {$fall - 15e-12}] [expr {$fall + 15e-12}]]
    lappend lines "rrst rst_source rst 50"
    lappend lines "vvcm vcm 0 {vcm}"
    lappend lines "vvth vth 0 {vth}"

    # LINK
    lappend lines "xlink din t1 t0 aux_en clk rst vcm vth dout vdd vdd_rx 0 link"

    # RUN
    lappend lines ".control" "set wr_singlescale"
    set saved [list v(xlink.inp) v(vcm) v(dout)]
    if {[llength $option(-energy)] == 2} {
        lappend saved i(vsup) i(vsuprx)
    }
    lappend saved {*}$option(-probes)
    lappend lines "save [join $saved]"
    lappend lines [format "tran 1p %.6g 0 10p" $option(-stop)]
    lappend lines "wrdata $option(-data) [join $option(-save)]"
    if {[llength $option(-energy)] == 2} {
        lassign $option(-energy) from to
        lappend lines [format "meas tran supply_charge integ i(vsup) from=%.6g to=%.6g" $from $to]
        lappend lines [format "let energy_j = -supply_charge * %.6g" $vdd]
        lappend lines {echo "energy_j = $&energy_j"}
        lappend lines [format "meas tran rx_charge integ i(vsuprx) from=%.6g to=%.6g" $from $to]
        lappend lines "let rx_energy_j = -rx_charge * $vdd_rx"
        lappend lines {echo "rx_energy_j = $&rx_energy_j"}
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Run a deck in $SIGNOFF_DIR; return its log, or stop the bench when ngspice failed. Failed
# measures named in may_fail are a search's expected misses and are let through.
proc runspice::run {deck name {may_fail {}}} {
    return [finish [start $deck $name] $name $may_fail]
}

# start writes the deck and starts ngspice on it without waiting, so that a bench can run two
# decks side by side; finish waits for that run and returns its log as run does
proc runspice::start {deck name} {
    global env
    set folder $env(SIGNOFF_DIR)
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return [open |[list sh -c "cd '$folder' && ngspice -b '$name.sp' < /dev/null > '$name.log' 2>&1"] w]
}

proc runspice::finish {run name {may_fail {}}} {
    global env
    set folder $env(SIGNOFF_DIR)
    set log [file join $folder $name.log]
    set status [catch {close $run} message]
    set text ""
    if {[file exists $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$status != 0} {
        puts stderr "$name: ngspice failed: $message"
        exit 1
    }
    set bad [first_error $text $may_fail]
    if {$bad ne ""} {
        puts stderr "$name: ngspice reported '$bad'; see $log"
        exit 1
    }
    return $text
}

# A "name = value" line of a log; a missing or unparsed one stops the bench
proc runspice::figure {text name} {
    if {![regexp -line -- "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        puts stderr "figure $name is missing from the log"
        exit 1
    }
    if {![string is double -strict $value]} {
        puts stderr "figure $name reads '$value', not a number"
        exit 1
    }
    return $value
}

# The first line of an ngspice log that voids its results, or "" for a clean log
proc runspice::first_error {text may_fail} {
    set patterns {{^\s*Error\M} {^\s*error:} {Timestep too small} {simulation\(s\) aborted}
                  {interrupted due to error} {failed!\s*$} {^\s*Fatal}}
    foreach line [split $text \n] {
        set expected 0
        foreach measure $may_fail {
            if {[regexp -nocase -- "^\\s*error: measure\\s+$measure\\s" $line]
                || [regexp -nocase -- "^\\s*\\.?meas(ure)?\\s+\\w+\\s+$measure\\s.*failed!\\s*$" $line]} {
                set expected 1
            }
        }
        if {$expected} {
            continue
        }
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}
