# Energy per bit against supply, auxiliary leg on and off, from an energy bench log; draws a PNG
# through ImageMagick's vector format. Usage: tclsh scripts/plot_energy.tcl RUN_LOG OUTPUT.png TITLE

lassign $argv log output title
if {$output eq "" || ![file exists $log]} {
    puts stderr "usage: tclsh scripts/plot_energy.tcl RUN_LOG OUTPUT.png TITLE (the log must exist)"
    exit 2
}
set channel [open $log r]
set text [read $channel]
close $channel

# STEPS 1.00 TO 1.32 V
foreach series {aux noaux} {
    set values($series) {}
    for {set step 0} {$step < 9} {incr step} {
        if {![regexp -line "^energy_${series}_pj_$step = (\\S+)\\s*$" $text -> value]
            || ![string is double -strict $value]} {
            puts stderr "energy_${series}_pj_$step is missing from $log"
            exit 1
        }
        lappend values($series) $value
    }
}

# AXES
set width 560
set height 360
set left 70
set right 20
set top 40
set bottom 50
set low 0.0
set high [expr {ceil(max([tcl::mathfunc::max {*}$values(aux)], [tcl::mathfunc::max {*}$values(noaux)]) * 2) / 2.0}]
proc x_of {supply} {
    global width left right
    expr {$left + ($supply - 1.0) / 0.32 * ($width - $left - $right)}
}
proc y_of {energy} {
    global height top bottom low high
    expr {$height - $bottom - ($energy - $low) / ($high - $low) * ($height - $top - $bottom)}
}

set draw [list "viewbox 0 0 $width $height" "fill white rectangle 0,0 $width,$height"]
lappend draw "font DejaVu-Sans" "stroke none fill black font-size 14 text-anchor middle"
lappend draw "text [expr {$width / 2}],22 '$title'"

# GRID AND LABELS
lappend draw "font-size 12 stroke-width 1"
foreach supply {1.00 1.08 1.16 1.24 1.32} {
    set x [x_of $supply]
    lappend draw [format "stroke lightgray line %.1f,%.1f %.1f,%.1f" $x [y_of $low] $x [y_of $high]]
    lappend draw [format "stroke none text-anchor middle text %.1f,%.1f '%s'" $x [expr {[y_of $low] + 18}] $supply]
}
for {set energy $low} {$energy <= $high + 1e-9} {set energy [expr {$energy + 0.5}]} {
    set y [y_of $energy]
    lappend draw [format "stroke lightgray line %d,%.1f %d,%.1f" $left $y [expr {$width - $right}] $y]
    lappend draw [format "stroke none text-anchor end text %d,%.1f '%.1f'" [expr {$left - 6}] [expr {$y + 4}] $energy]
}
lappend draw [format "stroke black line %d,%.1f %d,%.1f" $left [y_of $low] [expr {$width - $right}] [y_of $low]]
lappend draw [format "stroke black line %d,%.1f %d,%.1f" $left [y_of $low] $left [y_of $high]]
lappend draw "stroke none text-anchor middle text [expr {$width / 2}],[expr {$height - 10}] 'transmitter supply (V)'"
lappend draw "push graphic-context translate 18,[expr {$height / 2}] rotate -90 text 0,0 'energy per bit (pJ)' pop graphic-context"

# CURVES
foreach series {aux noaux} colour {firebrick steelblue} label {{auxiliary leg on} {auxiliary leg off (conventional)}} row {0 1} {
    set points {}
    set step 0
    foreach value $values($series) {
        lappend points [format "%.1f,%.1f" [x_of [expr {1.0 + 0.04 * $step}]] [y_of $value]]
        incr step
    }
    lappend draw "fill none stroke $colour stroke-width 2 polyline [join $points]"
    foreach point $points {
        lassign [split $point ,] x y
        lappend draw [format "fill %s stroke none circle %s,%s %.1f,%s" $colour $x $y [expr {$x + 3}] $y]
    }
    set y [expr {$top + 14 + 18 * $row}]
    lappend draw "fill none stroke $colour stroke-width 2 line [expr {$left + 14}],$y [expr {$left + 40}],$y"
    lappend draw "fill black stroke none text-anchor start text [expr {$left + 46}],[expr {$y + 4}] '$label'"
}

set vectors [file rootname $output].mvg
set channel [open $vectors w]
puts $channel [join $draw \n]
close $channel
if {[catch {exec convert -size ${width}x${height} mvg:$vectors $output} message]} {
    puts stderr "convert failed: $message"
    exit 1
}
file delete $vectors
