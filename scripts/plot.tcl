# Datasheet plots: small PNGs drawn from bench output as ImageMagick vector graphics (MVG), then
# rendered by `convert`. One plot a call:
#
#   tclsh scripts/plot.tcl energy OUT.png RUN_LOG TITLE
#       energy per bit against supply at one corner, auxiliary leg on and off (energy bench log)
#   tclsh scripts/plot.tcl energy-corners OUT.png RUN_FOLDER TITLE
#       the same at the five corners, each point marked with the legs that fired there; RUN_FOLDER
#       holds CORNER/run.log of the energy bench
#   tclsh scripts/plot.tcl energy-conventional OUT.png BOTH_LOG ENERGY_LOG TITLE
#       both legs firing at every supply (energy_both bench) beside the energy bench's two curves
#   tclsh scripts/plot.tcl pulse OUT.png WAVES TITLE [FROM_NS TO_NS]
#       received pulse and coil current, from the pulse bench's wrdata file (time, received, time,
#       coil current)
#   tclsh scripts/plot.tcl latency OUT.png TABLE TITLE
#       transmit latency against supply at each corner, the sampling window as a band; TABLE has
#       lines "corner vdd latency_ps window_ps", and # starts a comment
#
# A missing, short or garbled input stops the script with a message and exit status 1: it never
# draws a blank or zero curve.

# CORNERS: the locked ones, in the order and colours every plot uses
set corners {typical slow slow_cold fast fast_hot}
array set corner_colour {typical black slow royalblue slow_cold darkturquoise fast firebrick fast_hot darkorange}

# energy bench's supply steps: 1.00 + 0.04 N V, N = 0..8
set energy_steps 9
proc supply_of_step {step} {
    expr {1.0 + 0.04 * $step}
}

# ======================================================================================
# DRAWING
# ======================================================================================
namespace eval plot {
    variable draw {}
    variable width 560
    variable height 360
    # current panel: pixel box and data ranges
    variable box
}

# a fresh white canvas with its title on top
proc plot::canvas {title {width 560} {height 360}} {
    variable draw
    set plot::width $width
    set plot::height $height
    set draw [list "viewbox 0 0 $width $height" "fill white stroke none rectangle 0,0 $width,$height"]
    lappend draw "font DejaVu-Sans"
    plot::text [expr {$width / 2.0}] 20 $title 13 middle
}

# text in MVG's single quotes; a quote in a label would end the string
proc plot::quote {label} {
    if {[string first ' $label] >= 0} {
        error "plot label \"$label\" holds a single quote"
    }
    return '$label'
}

proc plot::text {x y label {size 11} {anchor start} {colour black}} {
    variable draw
    lappend draw [format "push graphic-context fill %s stroke none font-size %s text-anchor %s text %.1f,%.1f %s pop graphic-context" \
        $colour $size $anchor $x $y [plot::quote $label]]
}

# the panel that later coordinates map into: pixel box left top right bottom, data ranges
proc plot::panel {left top right bottom xmin xmax ymin ymax} {
    variable box
    if {$xmax <= $xmin || $ymax <= $ymin} {
        error "empty plot range x $xmin..$xmax, y $ymin..$ymax"
    }
    array set box [list left $left top $top right $right bottom $bottom \
        xmin $xmin xmax $xmax ymin $ymin ymax $ymax]
}

proc plot::X {x} {
    variable box
    expr {$box(left) + ($x - $box(xmin)) / ($box(xmax) - $box(xmin)) * ($box(right) - $box(left))}
}

proc plot::Y {y} {
    variable box
    expr {$box(bottom) - ($y - $box(ymin)) / ($box(ymax) - $box(ymin)) * ($box(bottom) - $box(top))}
}

# round steps (1, 2 or 5 times a power of ten) that cover low..high in about `count` steps:
# returns {first last step}
proc plot::nice {low high {count 5}} {
    if {$high <= $low} {
        set high [expr {$low + (abs($low) > 0 ? abs($low) * 0.1 : 1.0)}]
    }
    set raw [expr {($high - $low) / double($count)}]
    set magnitude [expr {pow(10, floor(log10($raw)))}]
    set ratio [expr {$raw / $magnitude}]
    set step [expr {($ratio < 1.5 ? 1 : ($ratio < 3 ? 2 : ($ratio < 7 ? 5 : 10))) * $magnitude}]
    set first [expr {floor($low / $step + 1e-9) * $step}]
    set last [expr {ceil($high / $step - 1e-9) * $step}]
    list $first $last $step
}

# decimals that show a step of this size
proc plot::decimals {step} {
    expr {max(0, int(-floor(log10($step) + 1e-9)))}
}

# grid, frame and tick labels of the current panel; xstep and ystep apart, labels as formatted
proc plot::axes {xstep ystep xlabel ylabel {xformat ""} {yformat ""}} {
    variable draw
    variable box
    if {$xformat eq ""} { set xformat %.[plot::decimals $xstep]f }
    if {$yformat eq ""} { set yformat %.[plot::decimals $ystep]f }
    lappend draw "push graphic-context stroke-width 1 fill none"
    set count [expr {int(round(($box(xmax) - $box(xmin)) / $xstep))}]
    for {set i 0} {$i <= $count} {incr i} {
        set value [expr {$box(xmin) + $i * $xstep}]
        set x [plot::X $value]
        lappend draw [format "stroke gainsboro line %.1f,%.1f %.1f,%.1f" $x $box(top) $x $box(bottom)]
        plot::text $x [expr {$box(bottom) + 15}] [format $xformat $value] 11 middle
    }
    set count [expr {int(round(($box(ymax) - $box(ymin)) / $ystep))}]
    for {set i 0} {$i <= $count} {incr i} {
        set value [expr {$box(ymin) + $i * $ystep}]
        set y [plot::Y $value]
        lappend draw [format "stroke gainsboro line %.1f,%.1f %.1f,%.1f" $box(left) $y $box(right) $y]
        plot::text [expr {$box(left) - 5}] [expr {$y + 4}] [format $yformat $value] 11 end
    }
    lappend draw [format "stroke black fill none rectangle %.1f,%.1f %.1f,%.1f" \
        $box(left) $box(top) $box(right) $box(bottom)]
    lappend draw "pop graphic-context"
    if {$xlabel ne ""} {
        plot::text [expr {($box(left) + $box(right)) / 2.0}] [expr {$box(bottom) + 31}] $xlabel 11 middle
    }
    set middle [expr {($box(top) + $box(bottom)) / 2.0}]
    lappend draw [format "push graphic-context translate %.1f,%.1f rotate -90 fill black stroke none font-size 11 text-anchor middle text 0,0 %s pop graphic-context" \
        [expr {$box(left) - 44}] $middle [plot::quote $ylabel]]
}

# a curve in data coordinates; dash is "" (solid) or an MVG dash array such as "6 4"
proc plot::polyline {xs ys colour {dash ""} {marks 0} {stroke 1.8}} {
    variable draw
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a curve needs two or more points and as many x as y ([llength $xs], [llength $ys])"
    }
    set points {}
    foreach x $xs y $ys {
        lappend points [format "%.1f,%.1f" [plot::X $x] [plot::Y $y]]
    }
    set style "fill none stroke $colour stroke-width $stroke stroke-linejoin round"
    if {$dash ne ""} {
        append style " stroke-dasharray $dash"
    }
    lappend draw "push graphic-context $style polyline [join $points] pop graphic-context"
    if {$marks} {
        foreach point $points {
            lassign [split $point ,] x y
            lappend draw [format "push graphic-context fill %s stroke none circle %s,%s %.1f,%s pop graphic-context" \
                $colour $x $y [expr {$x + 2.5}] $y]
        }
    }
}

# drive state of each point of a curve: a filled circle where both auxiliary legs fire (2), a
# filled square where the upper leg alone does (1), nothing where the main leg drives alone (0)
proc plot::states {xs ys states colour} {
    foreach x $xs y $ys state $states {
        plot::mark [plot::X $x] [plot::Y $y] $state $colour
    }
}

# one such mark at a pixel
proc plot::mark {px py state colour} {
    variable draw
    switch -- $state {
        2 {lappend draw [format "push graphic-context fill %s stroke none circle %.1f,%.1f %.1f,%.1f pop graphic-context" \
               $colour $px $py [expr {$px + 3.2}] $py]}
        1 {lappend draw [format "push graphic-context fill %s stroke none rectangle %.1f,%.1f %.1f,%.1f pop graphic-context" \
               $colour [expr {$px - 2.8}] [expr {$py - 2.8}] [expr {$px + 2.8}] [expr {$py + 2.8}]]}
        0 {}
        default {error "drive state $state is none of 0, 1, 2"}
    }
}

# a filled band between two curves over the same x
proc plot::band {xs lows highs colour {opacity 0.18}} {
    variable draw
    set points {}
    foreach x $xs y $lows {
        lappend points [format "%.1f,%.1f" [plot::X $x] [plot::Y $y]]
    }
    foreach x [lreverse $xs] y [lreverse $highs] {
        lappend points [format "%.1f,%.1f" [plot::X $x] [plot::Y $y]]
    }
    lappend draw "push graphic-context fill $colour fill-opacity $opacity stroke none polygon [join $points] pop graphic-context"
}

# legend on a white ground: entries of {colour dash label}, one a line; x y is its top left corner,
# or its top right corner if x is negative (pixels from the right edge)
proc plot::legend {x y entries {longest 0}} {
    variable draw
    if {$longest == 0} {
        foreach entry $entries {
            set longest [expr {max($longest, [string length [lindex $entry 2]])}]
        }
    }
    set w [expr {40 + 6.3 * $longest}]
    if {$x < 0} {
        set x [expr {$plot::width + $x - $w}]
    }
    set h [expr {15 * [llength $entries] + 6}]
    lappend draw [format "push graphic-context fill white fill-opacity 0.85 stroke gray stroke-width 0.5 rectangle %.1f,%.1f %.1f,%.1f pop graphic-context" \
        $x $y [expr {$x + $w}] [expr {$y + $h}]]
    set row 0
    foreach entry $entries {
        lassign $entry colour dash label
        set yy [expr {$y + 11 + 15 * $row}]
        set style "fill none stroke $colour stroke-width 1.8"
        if {$dash ne ""} {
            append style " stroke-dasharray $dash"
        }
        lappend draw [format "push graphic-context %s line %.1f,%.1f %.1f,%.1f pop graphic-context" \
            $style [expr {$x + 5}] $yy [expr {$x + 29}] $yy]
        plot::text [expr {$x + 34}] [expr {$yy + 4}] $label 10.5
        incr row
    }
}

# a dashed horizontal marker across the current panel, labelled at its left end
proc plot::hline {y colour label} {
    variable draw
    variable box
    set py [plot::Y $y]
    lappend draw [format "push graphic-context fill none stroke %s stroke-width 1 stroke-dasharray 3 3 line %.1f,%.1f %.1f,%.1f pop graphic-context" \
        $colour $box(left) $py $box(right) $py]
    plot::text [expr {$box(left) + 4}] [expr {$py - 4}] $label 10 start $colour
}

# MVG to a small palette PNG through convert; nothing is left behind if convert fails
proc plot::write {output} {
    variable draw
    variable width
    variable height
    set vectors [file rootname $output].mvg
    set channel [open $vectors w]
    puts $channel [join $draw \n]
    close $channel
    set partial $output.part.png
    set failed [catch {exec convert -size ${width}x${height} mvg:$vectors -strip -colors 64 PNG8:$partial} message]
    file delete $vectors
    if {$failed || ![file exists $partial] || [file size $partial] == 0} {
        file delete $partial
        error "convert failed for $output: $message"
    }
    file rename -force $partial $output
}

# ======================================================================================
# INPUT
# ======================================================================================
# a finite number as ngspice or a table writes it (Tcl's own test also takes nan and inf)
proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# one number printed as "NAME = number" exactly once in a run log
proc log_value {text name path} {
    set hits [regexp -all -inline -line "^${name} = (\\S+)\\s*$" $text]
    if {[llength $hits] == 0} {
        error "$name is missing from $path"
    }
    if {[llength $hits] != 2} {
        error "$name is printed [expr {[llength $hits] / 2}] times in $path"
    }
    set value [lindex $hits 1]
    if {![is_number $value]} {
        error "$name in $path is '$value', not a number"
    }
    return $value
}

# the energy bench's series NAME_0 .. NAME_8 (pJ), each positive
proc energy_series {path name} {
    global energy_steps
    set text [read_text $path]
    set values {}
    for {set step 0} {$step < $energy_steps} {incr step} {
        set value [log_value $text ${name}_$step $path]
        if {$value <= 0} {
            error "${name}_$step in $path is $value pJ, not a positive energy"
        }
        lappend values $value
    }
    return $values
}

# drive state at each step of the energy bench (state_N: 0 main alone, 1 upper leg, 2 both legs)
proc energy_states {path} {
    global energy_steps
    set text [read_text $path]
    set states {}
    for {set step 0} {$step < $energy_steps} {incr step} {
        set state [log_value $text state_$step $path]
        if {$state ni {0 1 2}} {
            error "state_$step in $path is $state, none of 0, 1, 2"
        }
        lappend states $state
    }
    return $states
}

proc supplies {} {
    global energy_steps
    set result {}
    for {set step 0} {$step < $energy_steps} {incr step} {
        lappend result [supply_of_step $step]
    }
    return $result
}

# a grid step that divides a supply range into 3 to 8 equal parts, else a round one
proc supply_step {low high} {
    if {$high <= $low} {
        error "the supplies span nothing ($low to $high V)"
    }
    foreach step {0.02 0.04 0.05 0.08 0.1 0.2} {
        set parts [expr {($high - $low) / $step}]
        if {abs($parts - round($parts)) < 1e-6 && $parts >= 3 && $parts <= 8} {
            return $step
        }
    }
    error "the supplies $low to $high V fall on no grid of 0.02 to 0.2 V"
}

proc ratio {values} {
    expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}
}

# the energy plots' frame: supply 1.00-1.32 V across, energy up from a round value below the data
proc energy_frame {title all_values {right_margin 20}} {
    plot::canvas $title
    lassign [plot::nice [expr {[tcl::mathfunc::min {*}$all_values] * 0.95}] \
        [expr {[tcl::mathfunc::max {*}$all_values] * 1.03}] 5] low high step
    plot::panel 62 34 [expr {560 - $right_margin}] 318 1.0 1.32 $low $high
    plot::axes 0.08 $step "transmitter supply (V)" "energy per bit (pJ)" %.2f
}

# ======================================================================================
# PLOTS
# ======================================================================================
proc plot_energy {output log title} {
    set aux [energy_series $log energy_aux_pj]
    set noaux [energy_series $log energy_noaux_pj]
    energy_frame $title [concat $aux $noaux] 24
    plot::polyline [supplies] $aux firebrick "" 1
    plot::polyline [supplies] $noaux steelblue "6 4" 1
    plot::legend 70 40 [list \
        [list firebrick "" [format "auxiliary legs enabled, max/min %.2f" [ratio $aux]]] \
        [list steelblue "6 4" [format "aux_en low, main leg alone, max/min %.2f" [ratio $noaux]]]]
    plot::write $output
}

proc plot_energy_corners {output folder title} {
    global corners corner_colour
    set all {}
    foreach corner $corners {
        set log [file join $folder $corner run.log]
        set aux($corner) [energy_series $log energy_aux_pj]
        set noaux($corner) [energy_series $log energy_noaux_pj]
        set states($corner) [energy_states $log]
        lappend all {*}$aux($corner) {*}$noaux($corner)
    }
    energy_frame $title $all 150
    set entries {}
    foreach corner $corners {
        plot::polyline [supplies] $aux($corner) $corner_colour($corner) "" 0
        plot::states [supplies] $aux($corner) $states($corner) $corner_colour($corner)
        plot::polyline [supplies] $noaux($corner) $corner_colour($corner) "5 3" 0 1.4
        lappend entries [list $corner_colour($corner) "" $corner]
        lappend ratios($corner) [ratio $aux($corner)] [ratio $noaux($corner)]
    }
    plot::legend 420 34 $entries 10
    plot::legend 420 126 [list {gray30 "" "auxiliary legs on"} {gray30 "5 3" "aux_en low"}] 14
    plot::mark 428 280 2 gray30
    plot::text 438 284 "both auxiliary legs" 10
    plot::mark 428 296 1 gray30
    plot::text 438 300 "upper leg alone" 10
    # max over min of each curve, auxiliary leg on / main leg alone
    plot::text 420 188 "max/min, on / alone:" 10
    set row 0
    foreach corner $corners {
        lassign $ratios($corner) on alone
        set y [expr {203 + 14 * $row}]
        plot::text 424 $y $corner 10 start $corner_colour($corner)
        plot::text 486 $y [format "%.2f / %.2f" $on $alone] 10 start $corner_colour($corner)
        incr row
    }
    plot::write $output
}

proc plot_energy_conventional {output both_log energy_log title} {
    set both [energy_series $both_log energy_both_pj]
    set aux [energy_series $energy_log energy_aux_pj]
    set noaux [energy_series $energy_log energy_noaux_pj]
    energy_frame $title [concat $both $aux $noaux] 24
    # drawn wide and first: below V_aux the auxiliary-leg curve lies on it
    plot::polyline [supplies] $both mediumseagreen "" 1 4.5
    plot::polyline [supplies] $aux firebrick "" 1
    plot::polyline [supplies] $noaux steelblue "6 4" 1
    plot::legend 70 40 [list \
        [list mediumseagreen "" [format "every leg at every pulse (conventional), max/min %.2f" [ratio $both]]] \
        [list firebrick "" [format "auxiliary legs below V_hi and V_lo, max/min %.2f" [ratio $aux]]] \
        [list steelblue "6 4" [format "main leg alone, max/min %.2f" [ratio $noaux]]]]
    plot::write $output
}

# wrdata of two vectors without wr_singlescale: time, received (V), time, coil current (A)
proc read_waves {path} {
    set text [read_text $path]
    set times {}
    set received {}
    set current {}
    set row 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        incr row
        if {[llength $fields] != 4} {
            error "line $row of $path has [llength $fields] fields, not 4 (time, received, time, coil current)"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "line $row of $path has '$field', not a number"
            }
        }
        lassign $fields t1 v t2 i
        if {abs($t1 - $t2) > 1e-15} {
            error "line $row of $path has two different times, $t1 and $t2"
        }
        if {$row > 1 && $t1 <= [lindex $times end]} {
            error "line $row of $path goes back in time"
        }
        lappend times $t1
        lappend received $v
        lappend current $i
    }
    if {$row < 10} {
        error "$path holds $row rows, too few for a waveform"
    }
    list $times $received $current
}

proc plot_pulse {output waves title from_ns to_ns} {
    lassign [read_waves $waves] times received current
    set xs {}
    set mv {}
    set ma {}
    foreach t $times v $received i $current {
        set ns [expr {$t * 1e9}]
        if {$ns >= $from_ns && $ns <= $to_ns} {
            lappend xs $ns
            lappend mv [expr {$v * 1e3}]
            lappend ma [expr {$i * 1e3}]
        }
    }
    if {[llength $xs] < 10 || [lindex $times 0] * 1e9 > $from_ns || [lindex $times end] * 1e9 < $to_ns} {
        error "$waves does not cover $from_ns to $to_ns ns"
    }
    plot::canvas $title
    # received pulse above, coil current below, on one time axis
    # 8 % headroom, so that a peak never runs along the frame
    lassign [plot::nice [expr {1.08 * [tcl::mathfunc::min 0 {*}$mv]}] [expr {1.08 * [tcl::mathfunc::max {*}$mv]}] 4] low high step
    plot::panel 62 34 536 166 $from_ns $to_ns $low $high
    set tstep [lindex [plot::nice $from_ns $to_ns 8] 2]
    plot::axes $tstep $step "" "inp - vcm (mV)" " "
    plot::hline 20 gray40 "threshold, vth - vcm = 20 mV"
    plot::polyline $xs $mv firebrick "" 0 1.5
    lassign [plot::nice [expr {1.08 * [tcl::mathfunc::min 0 {*}$ma]}] [expr {1.08 * [tcl::mathfunc::max {*}$ma]}] 4] low high step
    plot::panel 62 184 536 316 $from_ns $to_ns $low $high
    plot::axes $tstep $step "time (ns)" "coil current (mA)"
    plot::polyline $xs $ma steelblue "" 0 1.5
    plot::write $output
}

# "corner vdd latency_ps window_ps" lines; every corner named must be a known one, and have two or
# more supplies
proc read_latency {path} {
    global corners
    set text [read_text $path]
    set row 0
    set table [dict create]
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "line $row of $path has [llength $fields] fields, not 4 (corner vdd latency_ps window_ps)"
        }
        lassign $fields corner vdd latency window
        if {$corner ni $corners} {
            error "line $row of $path names corner '$corner', not one of $corners"
        }
        foreach value [list $vdd $latency $window] {
            if {![is_number $value] || $value <= 0} {
                error "line $row of $path has '$value', not a positive number"
            }
        }
        if {[dict exists $table $corner $vdd]} {
            error "line $row of $path repeats $corner at $vdd V"
        }
        dict set table $corner $vdd [list $latency $window]
    }
    if {[dict size $table] == 0} {
        error "$path holds no latency lines"
    }
    dict for {corner points} $table {
        if {[dict size $points] < 2} {
            error "$path holds only one supply for $corner"
        }
    }
    return $table
}

proc plot_latency {output path title} {
    global corners corner_colour
    set table [read_latency $path]
    set all {}
    set supplies {}
    dict for {corner points} $table {
        dict for {vdd pair} $points {
            lassign $pair latency window
            lappend all [expr {$latency - $window / 2.0}] [expr {$latency + $window / 2.0}]
            lappend supplies $vdd
        }
    }
    plot::canvas $title
    lassign [plot::nice [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] 5] low high step
    set vlow [tcl::mathfunc::min {*}$supplies]
    set vhigh [tcl::mathfunc::max {*}$supplies]
    set vstep [supply_step $vlow $vhigh]
    plot::panel 62 34 536 318 $vlow $vhigh $low $high
    plot::axes $vstep $step "transmitter supply (V)" "data edge to window centre (ps)"
    set entries {}
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            continue
        }
        set xs [lsort -real [dict keys [dict get $table $corner]]]
        set ys {}
        set lows {}
        set highs {}
        foreach vdd $xs {
            lassign [dict get $table $corner $vdd] latency window
            lappend ys $latency
            lappend lows [expr {$latency - $window / 2.0}]
            lappend highs [expr {$latency + $window / 2.0}]
        }
        plot::band $xs $lows $highs $corner_colour($corner)
        plot::polyline $xs $ys $corner_colour($corner) "" 1 1.4
        lappend entries [list $corner_colour($corner) "" $corner]
    }
    lappend entries {gray60 "" "band: sampling window"}
    plot::legend -30 40 $entries
    plot::write $output
}

# ======================================================================================
# MAIN
# ======================================================================================
set usage "usage: tclsh scripts/plot.tcl energy OUT.png RUN_LOG TITLE
       tclsh scripts/plot.tcl energy-corners OUT.png RUN_FOLDER TITLE
       tclsh scripts/plot.tcl energy-conventional OUT.png BOTH_LOG ENERGY_LOG TITLE
       tclsh scripts/plot.tcl pulse OUT.png WAVES TITLE \[FROM_NS TO_NS\]
       tclsh scripts/plot.tcl latency OUT.png TABLE TITLE"

set arguments [lassign $argv kind output]
set shapes {energy 2 energy-corners 2 energy-conventional 3 pulse {2 4} latency 2}
if {![dict exists $shapes $kind] || [llength $arguments] ni [dict get $shapes $kind]
        || [file extension $output] ne ".png"} {
    puts stderr $usage
    exit 2
}
if {[catch {
    switch -- $kind {
        energy { plot_energy $output {*}$arguments }
        energy-corners { plot_energy_corners $output {*}$arguments }
        energy-conventional { plot_energy_conventional $output {*}$arguments }
        pulse {
            lassign $arguments waves title from_ns to_ns
            if {$from_ns eq ""} {
                set from_ns 3.5
                set to_ns 7.5
            }
            if {![is_number $from_ns] || ![is_number $to_ns] || $to_ns <= $from_ns} {
                error "the time window '$from_ns' to '$to_ns' ns is not a window"
            }
            plot_pulse $output $waves $title $from_ns $to_ns
        }
        latency { plot_latency $output {*}$arguments }
    }
} message]} {
    puts stderr "plot.tcl $kind: $message"
    exit 1
}
puts "wrote $output"
