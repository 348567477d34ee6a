# Results table of the datasheet from a sign-off run: each row of the configurations with its limit,
# the range of its figures, where the worst one sits, the view it was judged on and its bench. Writes
# the table between the datasheet's two marker lines.
# Usage: tclsh scripts/datasheet.tcl DATASHEET (CONFIG VALUES_CSV)...

if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh scripts/datasheet.tcl DATASHEET CONFIG VALUES_CSV ?CONFIG VALUES_CSV ...?"
    exit 2
}
set datasheet [lindex $argv 0]
set begin_marker "<!-- results: written by make datasheet (scripts/datasheet.tcl) from the last signoff run -->"
set end_marker "<!-- end of results -->"

proc read_file {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ROWS OF A CONFIGURATION AND ITS INCLUDED LIMITS
proc spec_rows {config} {
    set text [read_file $config]
    set files [list $config]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        lappend files $included
    }
    set rows {}
    foreach path $files {
        set inside 0
        foreach line [concat [split [read_file $path] \n] {[[end]]}] {
            if {[regexp {^\[\[?(\w+)\]?\]} $line -> section]} {
                if {$inside} {
                    lappend rows $row
                }
                set inside [expr {$section eq "spec"}]
                set row [dict create]
                continue
            }
            if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                dict set row $key [string trim $value \"]
            }
        }
    }
    return $rows
}

# One line of comma-separated values, a field in double quotes holding commas of its own
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    foreach character [split $line ""] {
        if {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "," && !$quoted} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "an unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# FIGURES OF A RUN: row -> list of {where value unit netlist}
proc run_values {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path: unreadable line '$line'"
        }
        lassign $fields row where value unit netlist
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

# signoff's netlist column names the configuration's netlists as a whole, so the view follows the bench
proc view {bench} {
    switch -- $bench {
        model { return "model against transistors" }
        rtl { return "model and RTL" }
        flow { return "logic, routed" }
        offset { return "schematic (receiver)" }
        coil { return "extracted tx_core alone" }
    }
    return "extracted tx_core"
}

proc number {value} {
    return [format %.4g $value]
}

# TABLE
set table [list "| row | limit | result | worst at | view | bench |" "|---|---|---|---|---|---|"]
foreach {config csv} [lrange $argv 1 end] {
    if {[catch {spec_rows $config} rows]} {
        puts stderr "datasheet: $rows"
        exit 1
    }
    if {[catch {run_values $csv} values]} {
        puts stderr "datasheet: $values"
        exit 1
    }
    foreach row $rows {
        set name [dict get $row name]
        set figure [dict get $row figure]
        set bench [lindex [split $figure .] 0]
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        set limit {}
        if {[dict exists $row min]} {
            lappend limit "at least [dict get $row min]$unit"
        }
        if {[dict exists $row max]} {
            lappend limit "at most [dict get $row max]$unit"
        }
        set limit [join $limit ", "]
        if {[dict exists $row stretch]} {
            append limit " (stretch)"
        }
        if {[dict exists $row statistic]} {
            append limit " ([dict get $row statistic] of [dict get $row samples] samples)"
        }
        if {![dict exists $values $name]} {
            lappend table "| $name | $limit | not measured in this run | | | $bench |"
            continue
        }
        set entries [dict get $values $name]
        set numbers [lmap entry $entries {lindex $entry 1}]
        set least [tcl::mathfunc::min {*}$numbers]
        set greatest [tcl::mathfunc::max {*}$numbers]
        # the worst figure is the one nearest its bound
        set worst [lindex $entries 0]
        set worst_margin ""
        foreach entry $entries {
            set value [lindex $entry 1]
            set margins {}
            if {[dict exists $row min]} {
                lappend margins [expr {$value - [dict get $row min]}]
            }
            if {[dict exists $row max]} {
                lappend margins [expr {[dict get $row max] - $value}]
            }
            set margin [tcl::mathfunc::min {*}$margins]
            if {$worst_margin eq "" || $margin < $worst_margin} {
                set worst_margin $margin
                set worst $entry
            }
        }
        set result [expr {$least == $greatest ? [number $least] : "[number $least] to [number $greatest]"}]
        if {[dict exists $row statistic] && [dict get $row statistic] eq "3sigma"} {
            set result "mean - 3 sigma to mean + 3 sigma: $result"
        }
        lappend table [format "| %s | %s | %s%s | %s | %s | %s |" $name $limit $result $unit \
            [lindex $worst 0] [view $bench] $bench]
    }
}

# INTO THE DATASHEET
set text [read_file $datasheet]
set first [string first $begin_marker $text]
set last [string first $end_marker $text]
if {$first < 0 || $last < $first} {
    puts stderr "datasheet: $datasheet lacks its two marker lines"
    exit 1
}
set text "[string range $text 0 [expr {$first + [string length $begin_marker] - 1}]]\n[join $table \n]\n[string range $text $last end]"
set channel [open $datasheet w]
puts -nonewline $channel $text
close $channel
puts "datasheet: [expr {[llength $table] - 2}] rows written to $datasheet"
