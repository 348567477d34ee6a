# Picture of the drawn core for the docs (make layout-png): Magic plots the GDS as PNM, ImageMagick
# makes it a PNG with a caption and a key of the layers.
# LAYOUT_GDS=... LAYOUT_PNG=... LAYOUT_WORK=folder magic -dnull -noconsole -rcfile /dev/null layout/png.tcl
#
# Under -dnull Magic loads no colour map, so the kit's plot style ("default": the display colours)
# paints nothing. The script loads a copy of the kit's technology file whose plot section names its
# own colours, one a layer, from the layer's first display style.

set gds $env(LAYOUT_GDS)
set png $env(LAYOUT_PNG)
set work $env(LAYOUT_WORK)
set width 720
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic]

proc stop {message} {
    puts stderr "layout/png.tcl: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# COLOURS: display style -> key name and RGB. Colours blend as put + have/2 - 127, so on white each
# shows as given and overlaps darken.
set palette {
    nwell            {"n-well"        236 232 196}
    ndiff_in_nwell   {diffusion       150 214 150}
    pdiff_in_pwell   {diffusion       150 214 150}
    ndiffusion       {diffusion       150 214 150}
    pdiffusion       {diffusion       150 214 150}
    ntransistor      {gate            226 110 110}
    ptransistor      {gate            226 110 110}
    polysilicon      {poly            240 150 150}
    poly_resist      {"poly resistor" 244 186 104}
    metal1           {metal1          140 170 255}
    metal2           {metal2          226 150 226}
    metal3           {metal3          150 222 232}
    metal4           {metal4          232 222 120}
    metal5           {metal5          200 200 200}
}
set cut {"contact, via" 70 70 70}

# LAYERS: the kit's styles section gives each layer its display styles; contacts and vias (their
# styles hold a cut) take the cut colour, the rest their first style's
set tech [slurp [file join $kit ihp-sg13g2.tech]]
if {![regexp {\nstyles\n(.*?)\nend\n} $tech -> styles]} {
    stop "no styles section in the kit's technology file"
}
set names [list]
set colours [list]
set draws [list]
foreach line [split $styles \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 2 || [lindex $fields 0] eq "styletype"} {
        continue
    }
    set layer [lindex $fields 0]
    if {[regexp {fill$|^obs|^error|^comment$|^fence$|^magnet$|^rotate$} $layer]} {
        continue
    }
    set entry ""
    if {[lsearch -regexp [lrange $fields 2 end] {contact_X'es|^via}] >= 0} {
        set entry $cut
    } elseif {[dict exists $palette [lindex $fields 1]]} {
        set entry [dict get $palette [lindex $fields 1]]
    }
    if {$entry eq ""} {
        continue
    }
    set key [lindex $entry 0]
    set index [lsearch -exact $names $key]
    if {$index < 0} {
        lappend names $key
        lappend colours [lrange $entry 1 3]
        set index [expr {[llength $names] - 1}]
    }
    lappend draws "     draw $layer plot$index"
}

# colour map and display styles for the plot section: style plotN is colour N
file mkdir $work
set cmap [file join $work plot.cmap]
set dstyle [file join $work plot.dstyle]
set lines [list]
foreach colour $colours {
    lappend lines [join $colour " "]
}
spit $cmap "[join $lines \n]\n"
set lines [list "" "display_styles 7"]
set k 0
foreach name $names {
    lappend lines "[expr {$k + 1}] 1 $k 0 solid 0 - plot$k"
    incr k
}
spit $dstyle "[join $lines \n]\n"

# the kit's technology with that plot section, its includes still read from the kit
regsub -all -line {^include\s+(\S+)} $tech "include [file join $kit {\1}]" tech
set section "plot\n  style pnm\n     color $cmap\n     dstyle $dstyle\n[join $draws \n]\nend\n"
if {[regsub {\nplot\n.*?\nend\n} $tech "\n$section" tech] != 1} {
    stop "no plot section in the kit's technology file"
}
set techfile [file join $work plot.tech]
spit $techfile $tech

# PLOT
tech load $techfile
if {[tech name] ne "ihp-sg13g2"} {
    stop "Magic did not load $techfile"
}
# Magic reads a resistor body as pres only where the EXTBlock marker covers it, and the marker lies
# in a cell of its own beside the resistor's: both are flattened into the core as they are read
gds flatglob rppd_*
gds flatglob eb_*
gds read $gds
set top [file rootname [file tail $gds]]
load $top
select top cell
expand
lassign [box values] x0 y0 x1 y1
set scale [lindex [cif scale out] 0]
set size [format "%.2f x %.2f um" [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}]]
plot parameters showCellNames false
set pnm [file join $work $top.pnm]
file delete $pnm
plot pnm $pnm $width
if {![file exists $pnm]} {
    stop "Magic wrote no $pnm"
}

# CAPTION AND KEY below the plot, five entries a row
set rows [expr {([llength $names] + 4) / 5}]
set band [expr {30 + 22 * $rows}]
set draw [list -font DejaVu-Sans -pointsize 14 -fill black \
    -draw "text 8,20 '$top, $size, drawn by layout/tx_core.tcl (Magic plot)'"]
set k 0
foreach name $names colour $colours {
    set x [expr {8 + 142 * ($k % 5)}]
    set y [expr {30 + 22 * ($k / 5)}]
    lassign $colour r g b
    lappend draw -fill "rgb($r,$g,$b)" -stroke gray40 \
        -draw "rectangle $x,$y [expr {$x + 24}],[expr {$y + 14}]" \
        -stroke none -fill black -draw "text [expr {$x + 30}],[expr {$y + 12}] '$name'"
    incr k
}
if {[catch {exec convert $pnm -background white -gravity north -splice 0x8 -gravity south \
        -splice 0x$band +gravity -strip \
        ( -size ${width}x$band xc:white {*}$draw ) -gravity south -composite -colors 128 PNG8:$png} message]} {
    stop "convert failed: $message"
}
puts "layout/png.tcl: $png, $size"
quit -noprompt
