# TRANSMITTER CORE LAYOUT
# Draws tx_core (tx_pgc, tx_pgr, tx_xorbuf, tx_drv) from the kit's Magic device generators, with
# explicit wires and vias, and writes build/layout/tx_core.gds. Run from the project's root:
#   make layout, or magic -dnull -noconsole -rcfile \
#     $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tx_core.tcl
# Units are um.

set top tx_core
set outdir build/layout
file mkdir $outdir

drc off
snap internal
units microns
cellname create $top
load $top -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------------------------
# DRAWING HELPERS
# ---------------------------------------------------------------------------------------------

# grid 5 nm
proc q {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] \
        [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
    paint $layer
}

# wire of width w from (x1,y1) to (x2,y2), horizontal or vertical, ends square
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {abs($y1 - $y2) < 1e-6} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# via n (1: Metal1-Metal2 ... 5: Metal5-TopMetal1) over an area; Magic fills it with cuts
# (TopMetal1 encloses TopVia1 by 0.42 from its cuts, 0.32 from the area's edge)
proc via {n x1 y1 x2 y2} {
    rect via$n $x1 $y1 $x2 $y2
    set hi [expr {$n <= 4 ? 0.05 : 0.32}]
    rect metal$n [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal[expr {$n + 1}] [expr {$x1 - $hi}] [expr {$y1 - $hi}] [expr {$x2 + $hi}] [expr {$y2 + $hi}]
}

# via stack from metal a up to metal b over one area
proc stack {a b x1 y1 x2 y2} {
    for {set n $a} {$n < $b} {incr n} {
        if {$n == 5} {
            if {$x2 - $x1 < 0.82 || $y2 - $y1 < 0.82} {error "TopVia1 area under 0.62 at $x1 $y1"}
            via 5 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        } else {
            via $n $x1 $y1 $x2 $y2
        }
    }
}

# a small via at a point, with 0.4 um pads (Metal2-5 minimum area)
proc pvia {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal[expr {$n + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# via1 with pads narrow enough for terminals 0.51 um apart: Metal1 0.3 x 0.32, Metal2 0.3 x 0.5
proc nvia {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# port label on metal, in the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    label $name center $layer
    port make
}

# inner net label, for probes in the extracted netlist
proc tag {name layer x y} {
    box values [q $x] [q $y] [q $x] [q $y]
    label $name center $layer
}

# substrate tie strip (ptap) and n-well tie strip (ntap) with Metal1 over the contacts
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# supply rail: tie strip, Metal1, via1 and Metal2 over y1..y2
proc rail {kind x1 y1 x2 y2} {
    $kind [expr {$x1 + 0.4}] [expr {$y1 + 0.25}] [expr {$x2 - 0.4}] [expr {$y2 - 0.25}]
    rect metal1 $x1 $y1 $x2 $y2
    via 1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect metal2 $x1 $y1 $x2 $y2
}

# Magic writes no EXTBlock (111/0) over its rppd, and the kit's decks then see no resistor. Each
# resistor group gets a tiny GDS cell holding that rectangle, read back with 'gds readonly true'
# so that Magic copies it into its GDS untouched.
proc gdsrec {type dtype {data ""}} {
    return [binary format SccA* [expr {4 + [string length $data]}] $type $dtype $data]
}
proc gdsstr {s} {
    if {[string length $s] % 2} {append s "\0"}
    return $s
}
proc extblock {name x1 y1 x2 y2} {
    global outdir top
    set cell eb_$name
    set file $outdir/$cell.gds
    set now [binary format S12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
    set hw [expr {round(($x2 - $x1) * 500)}]
    set hh [expr {round(($y2 - $y1) * 500)}]
    set xy [binary format I10 [list [expr {-$hw}] [expr {-$hh}] $hw [expr {-$hh}] $hw $hh \
        [expr {-$hw}] $hh [expr {-$hw}] [expr {-$hh}]]]
    set f [open $file wb]
    puts -nonewline $f [gdsrec 0x00 0x02 [binary format S 600]]
    puts -nonewline $f [gdsrec 0x01 0x02 $now]
    puts -nonewline $f [gdsrec 0x02 0x06 [gdsstr $cell]]
    puts -nonewline $f [gdsrec 0x03 0x05 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]]
    puts -nonewline $f [gdsrec 0x05 0x02 $now]
    puts -nonewline $f [gdsrec 0x06 0x06 [gdsstr $cell]]
    puts -nonewline $f [gdsrec 0x08 0x00]
    puts -nonewline $f [gdsrec 0x0D 0x02 [binary format S 111]]
    puts -nonewline $f [gdsrec 0x0E 0x02 [binary format S 0]]
    puts -nonewline $f [gdsrec 0x10 0x03 $xy]
    puts -nonewline $f [gdsrec 0x11 0x00]
    puts -nonewline $f [gdsrec 0x07 0x00]
    puts -nonewline $f [gdsrec 0x04 0x00]
    close $f
    gds readonly true
    gds read $file
    load $top -silent
    place $cell ${cell}_0 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# ---------------------------------------------------------------------------------------------
# DEVICES
# ---------------------------------------------------------------------------------------------

array set D {}
array set gencells {}
array set geom {}

proc gencell {kind args} {
    global gencells
    set key "$kind $args"
    if {![info exists gencells($key)]} {
        set gencells($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    return $gencells($key)
}

proc place {cell name x y {orient 0}} {
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [q $x] [q $y]
    } else {
        getcell $cell $orient child 0 0 parent [q $x] [q $y]
    }
    identify $name
    select clear
}

# centre y of one layer's paint in a generated cell, relative to its origin
proc layer_cy {cell layer} {
    global geom top
    if {![info exists geom($cell,$layer)]} {
        load $cell
        select top cell
        select area $layer
        lassign [select bbox] x1 y1 x2 y2
        set geom($cell,$layer) [expr {($y1 + $y2) / 2.0}]
        load $top -silent
    }
    return $geom($cell,$layer)
}

# mos NAME n|p X0 YC WF L NF SIDE [FIRST]: X0 is the first source/drain column, YC the channel
# centre, WF the finger width, SIDE the gate contact row (t above the channel, b below, n none),
# FIRST the kind of the first column (s or d; they alternate). Columns carry Metal1 only.
# Records D(NAME,*): type cols kinds p yb yt (channel) yc gy (contact row) side narrow
proc mos {name type x0 yc wf l nf side {first s} {vias 0}} {
    global D
    # contact centre 0.19 from the gate (0.22 on a dogbone under 0.30); under 0.44 the gate
    # contact moves out so that the contact Metal1, grown to 0.30 x 0.32, keeps M1.b from it
    set gdc [expr {$wf < 0.30 ? 0.22 : 0.19}]
    set p [expr {$l + 2 * $gdc}]
    set extra {}
    if {$wf < 0.44} {
        set g2pc [q [expr {max(0.22, 0.43 - $wf / 2.0)}]]
        set g2 [expr {$wf < 0.30 && $l < 0.30 ? $g2pc - (0.30 - $wf) / 2.0 : $g2pc}]
        set extra [list gate_to_polycont $g2]
    }
    set cell [gencell sg13_lv_${type}mos w $wf l $l nf $nf m 1 topc [expr {$side eq "t"}] \
                  botc [expr {$side eq "b"}] conn_gates 1 viagate 0 viasrc $vias viadrn $vias guard 0 \
                  doports 0 {*}$extra]
    set cy [layer_cy $cell ${type}mos]
    set xc [expr {$x0 + $nf * $p / 2.0}]
    set oy [q [expr {$yc - $cy}]]
    set yc [expr {$oy + $cy}]
    place $cell $name $xc $oy
    set cols {}
    set kinds {}
    set other [expr {$first eq "s" ? "d" : "s"}]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$x0 + $i * $p}]
        lappend kinds [expr {$i % 2 ? $other : $first}]
    }
    set D($name,type) $type
    set D($name,cols) $cols
    set D($name,kinds) $kinds
    set D($name,p) $p
    set D($name,nf) $nf
    set D($name,yc) $yc
    set D($name,yb) [expr {$yc - $wf / 2.0}]
    set D($name,yt) [expr {$yc + $wf / 2.0}]
    set D($name,side) $side
    set D($name,narrow) [expr {$wf < 0.49}]
    if {$side ne "n"} {
        set D($name,gy) [expr {$oy + [layer_cy $cell polycont]}]
        # gate bar long enough for Metal1's minimum area
        rect metal1 [expr {[lindex $cols 0] - 0.05}] [expr {$D($name,gy) - 0.08}] \
            [expr {[lindex $cols end] + 0.05}] [expr {$D($name,gy) + 0.08}]
    }
    if {$D($name,narrow)} {
        foreach xc $cols {rect metal1 [expr {$xc - 0.15}] [expr {$yc - 0.16}] [expr {$xc + 0.15}] [expr {$yc + 0.16}]}
    }
    return [lindex $cols end]
}

# column x positions of one terminal (d or s)
proc cols {name kind} {
    global D
    set out {}
    foreach x $D($name,cols) k $D($name,kinds) {
        if {$k eq $kind} {lappend out $x}
    }
    return $out
}

# end of a column's contact Metal1 on one side (t or b)
proc colend {name side} {
    global D
    if {$D($name,narrow)} {
        return [expr {$D($name,yc) + ($side eq "t" ? 0.16 : -0.16)}]
    }
    return [expr {$side eq "t" ? $D($name,yt) - 0.07 : $D($name,yb) + 0.07}]
}

# rppd bar: w across, l along y; head contacts at +-(l/2 + 0.24) from the centre
proc res {name x y w l} {
    global D
    set cell [gencell rppd w $w l $l m 1 nx 1 guard 0 bar 0 doports 0]
    place $cell $name $x $y
    set h [expr {$l / 2.0 + 0.24}]
    set D($name,x) $x
    set D($name,y) $y
    set D($name,ht) [expr {$y + $h}]
    set D($name,hb) [expr {$y - $h}]
    set D($name,x1) [expr {$x - $w / 2.0 + 0.07}]
    set D($name,x2) [expr {$x + $w / 2.0 - 0.07}]
}

# ---------------------------------------------------------------------------------------------
# LOGIC ROWS
# ---------------------------------------------------------------------------------------------
# A row is a vss rail at y0, NMOS with channel tops on yn and gate contacts above them, a 3 um gap,
# PMOS with channel bottoms on yp and gate contacts below them, and a vdd rail on top. Sources run
# on Metal1 straight into the rails. Drains and gates rise into the gap on short Metal2 drops and
# meet on Metal3 tracks there (track k at yn + 0.6 + 0.6 k; tracks below 0 and above 3 run over
# the devices). Devices are ordered so that each net joins neighbours, which keeps tracks short.
# Nets that change rows rise on Metal4.

array set R {}

proc row {r x0 x1 y0 wn wp} {
    global R
    set R($r,x0) $x0
    set R($r,x1) $x1
    set R($r,y0) $y0
    set R($r,yn) [expr {$y0 + 2.0 + $wn}]
    set R($r,yp) [expr {$R($r,yn) + 3.0}]
    set R($r,yv) [expr {$R($r,yp) + $wp + 0.7}]
    set R($r,ytop) [expr {$R($r,yv) + 1.4}]
    set R($r,drops) {}
    set R($r,tracks) {}
    set R($r,clashes) 0
}

proc trk {r k} {
    global R
    return [expr {$R($r,yn) + 0.6 + 0.6 * $k}]
}

proc rowrails {r {nwx ""}} {
    global R
    if {$nwx eq ""} {set nwx $R($r,x0)}
    rail ptap $R($r,x0) $R($r,y0) $R($r,x1) [expr {$R($r,y0) + 1.4}]
    rail ntap $nwx $R($r,yv) $R($r,x1) $R($r,ytop)
    rect nwell $nwx [expr {$R($r,yp) - 0.5}] $R($r,x1) $R($r,ytop)
}

# NMOS (n) or PMOS (p) in a row, channel against the gap, gate contacts on the gap side
proc fet {r type name x0 wf l nf {kinds {s d}}} {
    global R D
    set h [expr {max($wf, 0.30) / 2.0}]
    if {$type eq "n"} {
        set yc [expr {$R($r,yn) - $h}]
        set side t
    } else {
        set yc [expr {$R($r,yp) + $h}]
        set side b
    }
    set xe [mos $name $type $x0 $yc $wf $l $nf $side [lindex $kinds 0]]
    set other [lindex $kinds 1]
    set D($name,kinds) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend D($name,kinds) [lindex $kinds [expr {$i % 2}]]
    }
    set D($name,row) $r
    return $xe
}

# source columns (kind s) into the device's rail on Metal1
proc sources {args} {
    global R D
    foreach name $args {
        set r $D($name,row)
        if {$D($name,type) eq "n"} {
            set y1 [colend $name b]
            set y2 [expr {$R($r,y0) + 0.7}]
        } else {
            set y1 [colend $name t]
            set y2 [expr {$R($r,yv) + 0.7}]
        }
        foreach x [cols $name s] {
            rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
    }
}

# terminal points {x y} where a via1 goes: NAME.KIND (columns of that kind, at their gap-side
# end), NAME.cN (column N alone), NAME.g (gate, over the first s column or else column 0),
# NAME.gN (gate over column N)
proc tpoints {term} {
    global D
    set i [string last . $term]
    set name [string range $term 0 [expr {$i - 1}]]
    set t [string range $term [expr {$i + 1}] end]
    set n [expr {$D($name,type) eq "n"}]
    set pts {}
    if {[string index $t 0] eq "g"} {
        if {$t eq "g"} {
            set k [lsearch $D($name,kinds) s]
            if {$k < 0} {set k 0}
        } else {
            set k [string range $t 1 end]
        }
        set x [lindex $D($name,cols) $k]
        set y [expr {$D($name,gy) + ($D($name,side) eq "t" ? 0.1 : -0.1)}]
        lappend pts [list $x $y]
    } else {
        set side [expr {$n ? "t" : "b"}]
        set y [expr {[colend $name $side] + ($n ? -0.18 : 0.18)}]
        if {$D($name,narrow)} {set y $D($name,yc)}
        if {[regexp {^c([0-9]+)$} $t -> k]} {
            set xs [list [lindex $D($name,cols) $k]]
        } else {
            set xs [cols $name $t]
        }
        foreach x $xs {lappend pts [list $x $y]}
    }
    return $pts
}

# via2 onto a track: Metal2 pad 0.3 x 0.5, the track's Metal3 (0.26 wide) encloses the cut
proc nvia2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc clash {r what} {
    global R
    puts stderr "LAYOUT CLASH: $what"
    incr R($r,clashes)
}

# net ROW NAME TRACK TERMINAL...: a terminal is DEV.KIND, DEV.g, DEV.gN, @X,Y (a Metal2 point
# already drawn), or <X / >X to run the track to x = X. Records P(ROW,NAME) = {xa xb y}.
proc net {r name k args} {
    global R P
    set yt [trk $r $k]
    set xs {}
    foreach term $args {
        set c0 [string index $term 0]
        if {$c0 in {< >}} {
            lappend xs [string range $term 1 end]
            continue
        }
        if {$c0 eq "@"} {
            set pts [list [split [string range $term 1 end] ,]]
            set pad 0
        } else {
            set pts [tpoints $term]
            set pad 1
        }
        foreach pt $pts {
            lassign $pt x y
            set y1 [expr {min($y, $yt)}]
            set y2 [expr {max($y, $yt)}]
            foreach d $R($r,drops) {
                lassign $d n2 x2 a2 b2
                if {$n2 ne $name && abs($x2 - $x) < 0.505 && $a2 < $y2 + 0.71 && $b2 > $y1 - 0.71} {
                    clash $r "net $name at $term (x $x) against net $n2 (x $x2)"
                }
            }
            lappend R($r,drops) [list $name $x $y1 $y2]
            if {$pad} {nvia $x $y}
            wire metal2 [expr {abs($y - $yt) < 0.75 ? 0.3 : 0.2}] $x $y $x $yt
            nvia2 $x $yt
            lappend xs $x
        }
    }
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    foreach t $R($r,tracks) {
        lassign $t n2 k2 a2 b2
        if {$k2 == $k && $n2 ne $name && $a2 < $xb + 0.71 && $b2 > $xa - 0.71} {
            clash $r "net $name on track $k against net $n2"
        }
    }
    # a lone via still gets 0.6 um of track (Metal3 minimum area)
    if {$xb - $xa < 0.2} {
        set xa [expr {$xa - 0.1}]
        set xb [expr {$xb + 0.1}]
    }
    lappend R($r,tracks) [list $name $k $xa $xb]
    rect metal3 [expr {$xa - 0.2}] [expr {$yt - 0.13}] [expr {$xb + 0.2}] [expr {$yt + 0.13}]
    set P($r,$name) [list $xa $xb $yt]
}

# run a track on to x (an edge or a riser)
proc extend {r name x} {
    global P
    lassign $P($r,$name) xa xb y
    rect metal3 [expr {min($x, $xa) - 0.2}] [expr {$y - 0.13}] [expr {max($x, $xb) + 0.2}] [expr {$y + 0.13}]
    set P($r,$name) [list [expr {min($x, $xa)}] [expr {max($x, $xb)}] $y]
}

# Metal4 riser between two Metal3 points at one x
proc riser {x y1 y2} {
    pvia 3 $x $y1
    pvia 3 $x $y2
    wire metal4 0.3 $x $y1 $x $y2
}

# a Metal2 drop of a supply or other net, kept in the clash list: x from y1 to y2
proc drop {r name x y1 y2} {
    global R
    foreach d $R($r,drops) {
        lassign $d n2 x2 a2 b2
        if {$n2 ne $name && abs($x2 - $x) < 0.505 && $a2 < max($y1,$y2) + 0.71 && $b2 > min($y1,$y2) - 0.71} {
            clash $r "drop $name (x $x) against net $n2 (x $x2)"
        }
    }
    lappend R($r,drops) [list $name $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
    wire metal2 0.2 $x $y1 $x $y2
}

# PMOS gate held at vss (weak pull-ups): gate via, Metal2 down the gap and the NMOS side to the
# vss rail, where nothing else runs
proc gate_vss {dev} {
    global D R
    set r $D($dev,row)
    lassign [lindex [tpoints $dev.g] 0] x y
    nvia $x $y
    drop $r vss $x $y [expr {$R($r,y0) + 0.7}]
}

proc endrow {r} {
    global R
    if {$R($r,clashes)} {puts stderr "$R($r,clashes) clashes in row $r"; exit 1}
}

# inverter column: NMOS and PMOS with their first (source) columns at x; returns the last column x
proc inv {r nn pn x wn nfn wp nfp} {
    set a [fet $r n $nn $x $wn 0.13 $nfn]
    set b [fet $r p $pn $x $wp 0.13 $nfp]
    sources $nn $pn
    return [expr {max($a, $b)}]
}

# two single-finger devices in series, channels 0.51 apart so that their gate contacts stay clear:
# the lower one from its rail to the stack node k, the upper one from k to its drain d. The stack
# node joins on Metal1 across the far ends of the two k columns.
proc series2 {r type lower upper x w} {
    global D
    fet $r $type $lower $x $w 0.13 1 {s k}
    set xe [fet $r $type $upper [expr {$x + 1.02}] $w 0.13 1 {k d}]
    set side [expr {$type eq "n" ? "b" : "t"}]
    set y [colend $lower $side]
    set dy [expr {$type eq "n" ? 0.16 : -0.16}]
    rect metal1 [expr {$x + 0.51 - 0.13}] $y [expr {$x + 1.02 + 0.13}] [expr {$y + $dy}]
    sources $lower
    return $xe
}

# stack node of multi-finger devices (columns of kind k) joined on Metal2 across their far ends
proc strap {name args} {
    global D
    set xs {}
    foreach dev $args {
        set n [expr {$D($dev,type) eq "n"}]
        set y [expr {[colend $dev [expr {$n ? "b" : "t"}]] + ($n ? 0.18 : -0.18)}]
        foreach x [cols $dev k] {
            nvia $x $y
            lappend xs $x
        }
    }
    wire metal2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# ---------------------------------------------------------------------------------------------
# BOTTOM ROW: tx_pgc, then tx_xorbuf's start and stop chains, pulse gate, GA and GM stages
# ---------------------------------------------------------------------------------------------
# Data runs left to right: trig enters at c_a1, pc leaves c_o into MNSET and PCIN, both chains
# end at the pulse gate, whose output pulse_b sits between the GA and GM stages and rises to GF in
# the top row; gm and ga leave at the right edge into the driver's gates.

proc row_bottom {x0 y0} {
    global R D P
    row b $x0 0 $y0 3.5 4.5
    # tx_pgc: trim capacitors and the wait inverter, stop and input inverters, start, NAND, output
    set x [expr {$x0 + 1.0}]
    fet b p c_mp_k1 $x 1.5 0.27 1 {t t}
    set x [expr {[fet b p c_mp_k0 [expr {$x + 1.25}] 0.45 0.27 1 {t t}] + 0.75}]
    # both plates of each trim capacitor on its pin: columns joined on Metal1 beyond the channel
    foreach dev {c_mp_k1 c_mp_k0} {
        set y [colend $dev t]
        rect metal1 [expr {[lindex $D($dev,cols) 0] - 0.13}] [expr {$y - 0.16}] \
            [expr {[lindex $D($dev,cols) 1] + 0.13}] [expr {$y + 0.1}]
    }
    set x [expr {[inv b c_mn_w c_mp_w $x 0.6 1 0.92 1] + 0.75}]
    set x [expr {[inv b c_mn_s c_mp_s $x 0.9 1 1.8 1] + 0.75}]
    set D(b,xa1) $x
    set x [expr {[inv b c_mn_a1 c_mp_a1 $x 0.8 1 1.6 1] + 0.75}]
    set x [expr {[inv b c_mn_a2 c_mp_a2 $x 0.9 1 1.8 1] + 0.75}]
    series2 b n c_mn_nb c_mn_na $x 2.6
    fet b p c_mp_nb $x 2.6 0.13 1
    set x [expr {[fet b p c_mp_na [expr {$x + 1.02}] 1.3 0.13 1] + 0.75}]
    sources c_mp_nb c_mp_na
    set x [expr {[inv b c_mn_o c_mp_o $x 2.0 1 4.5 1] + 0.75}]
    set D(pgc,x1) $x

    # pr latch clear (pc and pr_b in series), next to pc; the rest of the pr latch is above it
    set x [expr {[series2 b n MNPRCLEARB MNPRCLEAR $x 2.0] + 0.75}]

    # tx_xorbuf: pc inverter, start latch (set by pc, cleared by stop_b, weak pull-up), start
    # inverter, stop latch (pc_b and start in series, cleared by start), stop inverter, then the
    # chain ends interleaved so that each hop skips one column
    set x [expr {[inv b MNPCIN MPPCIN $x 1.0 1 0.9 1] + 0.75}]
    fet b n MNSET $x 1.5 0.13 1
    fet b p MPCLEAR $x 1.0 0.13 1
    fet b p MPHOLD [expr {$x + 1.02}] 0.15 2.0 1 {d s}
    sources MNSET MPCLEAR MPHOLD
    set x [expr {[lindex $D(MPHOLD,cols) end] + 0.75}]
    set x [expr {[inv b MNSTART MPSTART $x 1.2 1 2.4 1] + 0.75}]
    series2 b n MNSTOPB MNSTOPA $x 2.6
    fet b p MPSTOPCLEAR $x 1.0 0.13 1
    fet b p MPHOLDSTOP [expr {$x + 1.02}] 0.15 2.0 1 {d s}
    sources MPSTOPCLEAR MPHOLDSTOP
    set x [expr {max([lindex $D(MPHOLDSTOP,cols) end], [lindex $D(MNSTOPA,cols) end]) + 0.75}]
    set x [expr {[inv b MNSTOP MPSTOP $x 1.5 1 3.0 1] + 0.75}]
    set x [expr {[inv b MNSTART1 MPSTART1 $x 1.5 1 3.0 1] + 0.75}]
    set x [expr {[inv b MNSTOP1 MPSTOP1 $x 2.0 2 4.0 2] + 0.75}]
    set x [expr {[inv b MNSTART2 MPSTART2 $x 2.0 2 4.0 2] + 0.75}]

    # pulse gate: stop_1 on the NMOS next to vss and on MPPULSEA, start_2 on the NMOS next to
    # pulse_b and on MPPULSEB, each pair with its gate contacts one above the other
    fet b n MNPULSEB $x 3.25 0.13 6 {s k}
    fet b p MPPULSEA $x 4.5 0.13 4
    set xa [expr {$x + 3.57}]
    fet b n MNPULSEA $xa 3.25 0.13 6 {k d}
    fet b p MPPULSEB $xa 4.5 0.13 4
    sources MNPULSEB MPPULSEA MPPULSEB
    strap pulse_stack MNPULSEB MNPULSEA
    set x [expr {[lindex $D(MNPULSEA,cols) end] + 0.75}]

    # ga = NOR(pulse_b, aux_block): MPGA next to ga, the static header MPGABLOCK next to vdd
    fet b n MNGA $x 3.5 0.13 3
    fet b n MNGABLOCK [expr {$x + 2.04}] 3.2 0.13 1
    fet b p MPGA $x 4.5 0.13 2 {k d}
    fet b p MPGABLOCK [expr {$x + 1.53}] 4.5 0.13 4 {k s}
    sources MNGA MNGABLOCK MPGABLOCK
    strap ga_stack MPGA MPGABLOCK
    set x [expr {[lindex $D(MPGABLOCK,cols) end] + 0.75}]
    set x [inv b MNGM MPGM $x 3.5 2 2.5 4]
    set R(b,x1) [expr {$x + 0.6}]
    rowrails b

    # NETS: chains on tracks 0-3 of the gap
    gate_vss MPHOLD
    gate_vss MPHOLDSTOP
    net b wait 0 c_mp_k1.g1 c_mp_k0.g1 c_mn_w.d c_mp_w.d c_mn_s.g c_mp_s.g
    net b a1 1 c_mn_a1.d c_mp_a1.d c_mn_w.g c_mp_w.g c_mn_a2.g c_mp_a2.g
    net b c_stop_b 2 c_mn_s.d c_mp_s.d c_mn_nb.g c_mp_nb.g
    net b trig 3 <$x0 c_mn_a1.g c_mp_a1.g
    net b c_start 0 c_mn_a2.d c_mp_a2.d c_mn_na.g c_mp_na.g
    net b c_pc_b 1 c_mn_na.d c_mp_nb.d c_mp_na.d c_mn_o.g c_mp_o.g
    net b pc 0 c_mn_o.d c_mp_o.d MNPRCLEAR.g MNPCIN.g MPPCIN.g MNSET.g
    net b t1 5 <$x0 c_mp_k1.c0
    net b t0 6 <$x0 c_mp_k0.c0
    net b pc_b 1 MNPCIN.d MPPCIN.d MNSTOPA.g
    net b start_b 2 MNSET.d MPCLEAR.d MPHOLD.d MNSTART.g MPSTART.g
    net b start 0 MNSTART.d MPSTART.d MNSTOPB.g MPSTOPCLEAR.g MNSTART1.g MPSTART1.g
    net b stop_b 3 MNSTOPA.d MPSTOPCLEAR.d MPHOLDSTOP.d MNSTOP.g MPSTOP.g MPCLEAR.g
    net b stop 1 MNSTOP.d MPSTOP.d MNSTOP1.g MPSTOP1.g
    net b start_1 2 MNSTART1.d MPSTART1.d MNSTART2.g MPSTART2.g
    net b stop_1 3 MNSTOP1.d MPSTOP1.d MNPULSEB.g MPPULSEA.g
    net b start_2 1 MNSTART2.d MPSTART2.d MNPULSEA.g MPPULSEB.g
    net b pulse_b 2 MNPULSEA.d MPPULSEA.d MPPULSEB.d MNGA.g MPGA.g0 MNGM.g MPGM.g
    net b aux_block 0 MNGABLOCK.g MPGABLOCK.g1
    net b ga 3 MNGA.d MNGABLOCK.d MPGA.d >$R(b,x1)
    net b gm 1 MNGM.d MPGM.d >$R(b,x1)
    net b pr_b 3 MNPRCLEARB.g
    net b pr_seen 2 MNPRCLEAR.d
    endrow b
}

# a detector's logic from x on: hysteresis PMOS and its switch, the gain stages x -> en_b -> en,
# NAND(trig, en) and the output stage, in row r from x, device names prefixed by pre; returns the
# next free x
proc detector_logic {r pre x} {
    global R D P
    # hysteresis PMOS (gate s) in series with its switch (gate en_b) into x
    fet $r p ${pre}mp_hyst $x 0.3 2.8 1
    set x [expr {[lindex $D(${pre}mp_hyst,cols) 1] + 0.51}]
    fet $r p ${pre}mp_hyst_sw $x 0.6 0.13 1 {h d}
    set y [colend ${pre}mp_hyst t]
    rect metal1 [expr {$x - 0.51 - 0.15}] $y [expr {$x + 0.13}] [expr {$y - 0.16}]
    set y [colend ${pre}mp_hyst_sw t]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.32}] [expr {$x + 0.13}] [expr {$y + 0.0}]
    sources ${pre}mp_hyst
    set x [expr {$x + 1.26}]
    # gain stages x -> en_b -> en
    fet $r n ${pre}mn_s1 $x 0.15 0.5 1
    fet $r p ${pre}mp_s1 $x 0.15 0.5 1
    sources ${pre}mn_s1 ${pre}mp_s1
    set x [expr {[lindex $D(${pre}mp_s1,cols) 1] + 0.75}]
    fet $r n ${pre}mn_s2 $x 0.15 0.13 1
    fet $r p ${pre}mp_s2 $x 0.3 0.13 1
    sources ${pre}mn_s2 ${pre}mp_s2
    set x [expr {$x + 1.26}]
    # NAND(trig, en) and output stage
    series2 $r n ${pre}mn_nb ${pre}mn_na $x 0.8
    fet $r p ${pre}mp_nb $x 0.3 0.13 1
    fet $r p ${pre}mp_na [expr {$x + 1.02}] 0.3 0.13 1
    sources ${pre}mp_nb ${pre}mp_na
    set D($r,xtrig) [expr {$x + 1.02}]
    set x [expr {$x + 2.28}]
    set x [expr {[inv $r ${pre}mn_o ${pre}mp_o $x 0.4 1 1.6 1] + 0.75}]
    return $x
}

# a pr latch in the top row from x: the pulse's inverter, set device and keeper, the seen inverter
# and the block NAND with aux_en; device names MN${pulse}SET, MN${block}BLOCKA and so on; returns
# the NAND's x
proc pr_latch {pulse block x} {
    global R D P
    set x [expr {[inv t MN${pulse}B MP${pulse}B $x 0.5 1 1.0 1] + 0.75}]
    fet t n MN${pulse}SET $x 1.5 0.13 1
    fet t n MNKEEP${pulse} [expr {$x + 1.02}] 0.3 0.13 1 {d s}
    fet t p MPHOLD${pulse} [expr {$x + 1.02}] 0.8 0.13 1 {d s}
    sources MN${pulse}SET MNKEEP${pulse} MPHOLD${pulse}
    set x [expr {$x + 2.28}]
    fet t n MN${pulse}SEEN $x 0.15 0.13 1
    fet t p MP${pulse}SEEN $x 0.3 0.13 1
    sources MN${pulse}SEEN MP${pulse}SEEN
    set x [expr {$x + 1.26}]
    series2 t n MN${block}BLOCKB MN${block}BLOCKA $x 1.0
    fet t p MP${block}BLOCKB $x 1.0 0.13 1
    fet t p MP${block}BLOCKA [expr {$x + 1.02}] 1.0 0.13 1
    sources MP${block}BLOCKB MP${block}BLOCKA
    return $x
}

# ---------------------------------------------------------------------------------------------
# TOP ROW: tx_pgr's logic, the pr latch and the aux_block NAND, the prh latch, the up_block NAND
# and the GU NOR, then the GF stage
# ---------------------------------------------------------------------------------------------
# tx_pgr's gain stages end in the pr NAND right above c_a1, so trig rises straight to it; pr runs
# on into the pr latch, whose clear sits below it in the bottom row. The prh latch has its clear in
# this row, with pc risen from the bottom row; gu leaves on track 0 past GF and falls to the
# driver beside the bottom row's end. GF is at the right edge, over GA and GM, next to the
# flyback's gate.

proc row_top {x0 y0 xgf} {
    global R D P
    row t $x0 0 $y0 3.5 4.5
    set x [detector_logic t r_ [expr {$x0 + 1.0}]]

    # pr latch: pr inverter, set device and keeper, pr_seen inverter, then the aux_block NAND
    set x [pr_latch PR {} $x]
    set D(t,xblock) [expr {$x + 1.53}]

    # prh latch as the pr latch, with its clear stack (pc and prh_b in series) in this row, then the
    # up_block NAND and the gu NOR
    set x [expr {$x + 2.28}]
    series2 t n MNPRHCLEARB MNPRHCLEAR $x 2.0
    set x [expr {$x + 2.28}]
    set x [pr_latch PRH UP $x]
    set x [expr {$x + 2.28}]
    # gu = NOR(pulse_b, up_block), as the ga NOR at 0.6 of its widths
    fet t n MNGU $x 3.15 0.13 2
    fet t n MNGUBLOCK [expr {$x + 1.53}] 2.0 0.13 1
    fet t p MPGU $x 2.7 0.13 2 {k d}
    fet t p MPGUBLOCK [expr {$x + 1.53}] 2.7 0.13 4 {k s}
    sources MNGU MNGUBLOCK MPGUBLOCK
    strap gu_stack MPGU MPGUBLOCK
    if {[lindex $D(MPGUBLOCK,cols) end] + 0.75 > $xgf} {puts stderr "top row: gu NOR runs into the gf stage"; exit 1}

    # gf stage against the right edge, over GA and GM
    set x [inv t MNGF MPGF $xgf 2.1 6 3.335 6]
    set R(t,x1) [expr {$x + 0.6}]
    rowrails t

    # NETS
    net t x 0 r_mp_hyst_sw.d r_mn_s1.g r_mp_s1.g
    net t en_b 1 r_mp_hyst_sw.g r_mn_s1.d r_mp_s1.d r_mn_s2.g r_mp_s2.g
    net t en 2 r_mn_s2.d r_mp_s2.d r_mn_nb.g r_mp_nb.g
    net t trig 3 r_mn_na.g r_mp_na.g
    net t r_pr_b 0 r_mn_na.d r_mp_nb.d r_mp_na.d r_mn_o.g r_mp_o.g
    net t pr 1 r_mn_o.d r_mp_o.d MNPRB.g MPPRB.g MNPRSET.g
    net t pr_b 2 MNPRB.d MPPRB.d
    net t pr_seen_b 3 MNPRSET.d MNKEEPPR.d MPHOLDPR.d MNPRSEEN.g MPPRSEEN.g MNBLOCKA.g MPBLOCKA.g
    net t pr_seen 0 MNPRSEEN.d MPPRSEEN.d MNKEEPPR.g MPHOLDPR.g
    net t aux_en 6 <$x0 MNBLOCKB.g MPBLOCKB.g MNUPBLOCKB.g MPUPBLOCKB.g
    net t aux_block 2 MNBLOCKA.d MPBLOCKB.d MPBLOCKA.d
    net t gf 1 MNGF.d MPGF.d >$R(t,x1)
    net t pulse_b 3 MNGU.g MPGU.g0 MNGF.g MPGF.g
    # prh latch: pc comes up from the bottom row at x 18; prh comes down from the upper detector's
    # row at x 21 (TOP)
    net t pc 0 MNPRHCLEAR.g <18.0
    net t prh 1 MNPRHB.g MPPRHB.g MNPRHSET.g <21.0
    net t prh_b 5 MNPRHB.d MPPRHB.d MNPRHCLEARB.g
    net t prh_seen 3 MNPRHCLEAR.d MNKEEPPRH.g MPHOLDPRH.g MNPRHSEEN.d MPPRHSEEN.d
    net t prh_seen_b 0 MNPRHSET.d MNKEEPPRH.d MPHOLDPRH.d MNPRHSEEN.g MPPRHSEEN.g MNUPBLOCKA.g MPUPBLOCKA.g
    net t up_block 1 MNUPBLOCKA.d MPUPBLOCKB.d MPUPBLOCKA.d MNGUBLOCK.g MPGUBLOCK.g0
    # gu runs past the gf stage to its riser beside the bottom row's end (TOP)
    net t gu 0 MNGU.d MPGU.d MNGUBLOCK.d >[expr {$R(b,x1) - 0.65}]
    net t s 2 <$x0 r_mp_hyst.g
    endrow t
}

# ---------------------------------------------------------------------------------------------
# UPPER DETECTOR'S ROW: tx_pgr's second hysteresis, gain stages, NAND and output (prh), between the
# top row and the lower detector's arrays
# ---------------------------------------------------------------------------------------------
# A copy of the top row's first stages, from xs. trig rises from the top row's trig track and prh
# falls to the prh latch, both through the gaps between the top row's rail stacks (x 12.75 and 21);
# xh and sh come down on Metal5 from the upper detector's arrays (TOP).

proc row_hi {x0 x1 y0 xs} {
    global R D P
    row h $x0 $x1 $y0 1.0 1.6
    set x [detector_logic h q_ $xs]

    rowrails h
    net h xh 0 q_mp_hyst_sw.d q_mn_s1.g q_mp_s1.g
    net h en_bh 1 q_mp_hyst_sw.g q_mn_s1.d q_mp_s1.d q_mn_s2.g q_mp_s2.g
    net h enh 2 q_mn_s2.d q_mp_s2.d q_mn_nb.g q_mp_nb.g
    net h trig 3 q_mn_na.g q_mp_na.g <12.75
    net h r_prh_b 0 q_mn_na.d q_mp_nb.d q_mp_na.d q_mn_o.g q_mp_o.g
    net h prh 1 q_mn_o.d q_mp_o.d >21.0
    net h sh 2 q_mp_hyst.g
    endrow h
}

# ---------------------------------------------------------------------------------------------
# DRIVER: main leg, lower and upper auxiliary legs (rppd + NMOS each), flyback PMOS
# ---------------------------------------------------------------------------------------------
# Peak currents: main leg 5.6 mA (alone at 1.32 V, fast), the three legs 9.4 mA at 1.0 V, flyback
# the coil current from coil to vdd. Limits (process specification, maximum current densities): Metal1
# 1 mA/um, Metal2-5 2 mA/um, TopMetal1 15 mA/um, via1-4 0.4 mA a cut, TopVia1 1.4 mA a cut, rppd
# 1.2 mA/um. Rails, plates and straps carry the peak at those limits, and the stacks have the cuts
# for it. A finger column carries up to 6 mA at the peak, about a tenth of that on average at 1 Gb/s.
# The three legs stand side by side at a pitch of W/3, each resistor over its NMOS. The NMOS gates
# are contacted above the channels, at the height of the bottom row's tracks; the flyback's gate
# below its channels, at the height of the top row's tracks. gm, ga, gu and gf come in on Metal3
# from the left.

proc gate_in {dev ytrack} {
    global D
    set x [expr {[lindex $D($dev,cols) 0] - 0.6}]
    set y $D($dev,gy)
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.08}] [lindex $D($dev,cols) 0] [expr {$y + 0.08}]
    set yv [expr {$y + ($D($dev,side) eq "t" ? -0.05 : 0.05)}]
    nvia $x $yv
    wire metal2 [expr {abs($yv - $ytrack) < 0.75 ? 0.3 : 0.2}] $x $yv $x $ytrack
    nvia2 $x $ytrack
    return $x
}

# LEGS: one row a leg, left to right: NMOS, rppd, gate, finger width, fingers, rppd w and l
proc drv {x0 y0 ytracks ygf ytop} {
    global D LEGS
    set W 22.0
    set yh [expr {$y0 + 10.6}]
    set k 0
    foreach leg $LEGS {
        lassign $leg dev res gate wf nf wr lr
        set cx [expr {$x0 + $W / 6.0 + $k * $W / 3.0}]
        # NMOS: channel tops at 8.1 over the vss rail, gate contacts above
        mos $dev n [expr {$cx - $nf * 0.255}] [expr {$y0 + 8.1 - $wf / 2.0}] $wf 0.13 $nf t s 100
        # rppd over it, bottom heads level
        res $res $cx [expr {$yh + $lr / 2.0 + 0.24}] $wr $lr
        extblock $res [expr {$D($res,x1) - 0.25}] [expr {$D($res,hb) - 0.37}] [expr {$D($res,x2) + 0.25}] [expr {$D($res,ht) + 0.37}]
        incr k
    }
    # FLYBACK PMOS in the middle, channels 21.5 to 27.0, gate contacts below
    mos mpfly p [expr {$x0 + $W / 2.0 - 3.06}] [expr {$y0 + 21.5 + 2.75}] 5.5 0.13 12 b s 100

    # vss rail, 2.4 um of Metal1 and Metal2 (7 mA sideways), ties under it
    rail ptap $x0 $y0 [expr {$x0 + $W}] [expr {$y0 + 2.4}]
    foreach dev [lmap leg $LEGS {lindex $leg 0}] {
        foreach x [cols $dev s] {
            wire metal2 0.26 $x $D($dev,yc) $x [expr {$y0 + 1.2}]
        }
    }
    foreach leg $LEGS {
        lassign $leg dev res gate
        # source plate under the NMOS, Metal2 + Metal3 as wide as the device (2.3 um: 9 mA)
        set px1 [expr {[lindex $D($dev,cols) 0] - 0.15}]
        set px2 [expr {[lindex $D($dev,cols) end] + 0.15}]
        set py2 [expr {$D($dev,yb) - 0.18}]
        rect metal2 $px1 [expr {$y0 + 2.0}] $px2 $py2
        via 2 [expr {$px1 + 0.05}] [expr {$y0 + 0.4}] [expr {$px2 - 0.05}] [expr {$py2 - 0.05}]
        # drain strap to the resistor's bottom head: Metal2 + Metal3, 1.8 um, as wide as the bar
        set sy1 [expr {$D($dev,yt) + 0.65}]
        set sy2 [expr {$D($res,hb) + 0.2}]
        rect metal2 $D($res,x1) $sy1 $D($res,x2) $sy2
        via 2 [expr {$D($res,x1) + 0.1}] [expr {$sy1 + 0.1}] [expr {$D($res,x2) - 0.1}] [expr {$sy2 - 0.1}]
        foreach x [cols $dev d] {
            wire metal2 0.26 $x $D($dev,yc) $x $sy2
        }
        # gate: its Metal3 track from the left, onto the gate bar's left end
        set D(drv,$gate) [gate_in $dev [dict get $ytracks $gate]]
    }
    set D(drv,gf) [gate_in mpfly $ygf]

    # coil: each resistor's top head on a Metal2 plate up to the flyback drains, stacked to one
    # TopMetal1 plate
    set cy2 [expr {$D(mpfly,yb) - 0.9}]
    set cy1 $cy2
    foreach leg $LEGS {
        set res [lindex $leg 1]
        set y1 [expr {$D($res,ht) - 0.2}]
        set cy1 [expr {min($cy1, $y1)}]
        rect metal2 $D($res,x1) $y1 $D($res,x2) $cy2
        stack 2 6 [expr {$D($res,x1) + 0.1}] [expr {$y1 + 0.4}] [expr {$D($res,x2) - 0.1}] [expr {$cy2 - 0.1}]
    }
    foreach x [cols mpfly d] {
        wire metal2 0.26 $x $D(mpfly,yc) $x $cy2
    }
    rect metal2 [expr {$x0 + 0.5}] [expr {$cy2 - 1.0}] [expr {$x0 + $W - 0.5}] $cy2
    rect metal6 $x0 [expr {$cy1 - 0.1}] [expr {$x0 + $W}] [expr {$cy2 + 0.2}]
    set D(drv,coil) [list [expr {$x0 + $W - 1.0}] [expr {$cy1 - 0.1}] [expr {$x0 + $W}] [expr {$cy2 + 0.2}]]

    # vdd rail over the flyback up to the core's top line, ties in the n-well, sources up into it
    set vy1 [expr {$D(mpfly,yt) + 0.8}]
    set vy2 $ytop
    rail ntap $x0 $vy1 [expr {$x0 + $W}] $vy2
    foreach x [cols mpfly s] {
        wire metal2 0.26 $x $D(mpfly,yc) $x [expr {$vy1 + 1.2}]
    }
    # source plate over the flyback, Metal2 as wide as the device (6.4 um: 13 mA)
    rect metal2 [expr {[lindex $D(mpfly,cols) 0] - 0.15}] [expr {$D(mpfly,yt) + 0.25}] \
        [expr {[lindex $D(mpfly,cols) end] + 0.15}] [expr {$vy1 + 0.5}]
    rect nwell $x0 [expr {$D(mpfly,yb) - 0.7}] [expr {$x0 + $W}] $vy2
    set D(drv,w) $W
    set D(drv,vy1) $vy1
}

# ---------------------------------------------------------------------------------------------
# tx_pgr ANALOG: MATCHED UNIT ARRAYS AND THE RESISTOR FIELD
# ---------------------------------------------------------------------------------------------
# strips PRE TYPE X0 YB NS NU W L: NS strips stacked upward from channel bottom YB, each NU units of
# W x L in series sharing their end columns. The poly runs on across the 0.21 um gaps between
# strips, so every unit shares one gate, contacted above the top strip. Every unit of a group has
# the same orientation. Records D(PRE,*): p x0 nu ys (channel centres) gy (contact row).
proc strips {pre type x0 yb ns nu w l} {
    global D
    set p [expr {$l + 0.38}]
    set cb [gencell sg13_lv_${type}mos w $w l $l nf 1 m 1 topc 0 botc 0 conn_gates 1 viagate 0 \
                viasrc 0 viadrn 0 guard 0 doports 0]
    set ct [gencell sg13_lv_${type}mos w $w l $l nf 1 m 1 topc 1 botc 0 conn_gates 1 viagate 0 \
                viasrc 0 viadrn 0 guard 0 doports 0]
    set ys {}
    for {set i 0} {$i < $ns} {incr i} {
        set yc [expr {$yb + $w / 2.0 + $i * ($w + 0.21)}]
        set c [expr {$i == $ns - 1 ? $ct : $cb}]
        set cy [layer_cy $c ${type}mos]
        for {set u 0} {$u < $nu} {incr u} {
            place $c ${pre}_${i}_$u [expr {$x0 + ($u + 0.5) * $p}] [expr {$yc - $cy}]
        }
        lappend ys $yc
    }
    set D($pre,p) $p
    set D($pre,x0) $x0
    set D($pre,nu) $nu
    set D($pre,w) $w
    set D($pre,ys) $ys
    set D($pre,gy) [expr {[lindex $ys end] - $cy + [layer_cy $ct polycont]}]
    rect metal1 [expr {$x0 - 0.05}] [expr {$D($pre,gy) - 0.08}] [expr {$x0 + $nu * $p + 0.05}] [expr {$D($pre,gy) + 0.08}]
}

# column j of a strip group, joined on Metal1 over the strips listed (all by default)
proc scol {pre j {list ""}} {
    global D
    set x [expr {$D($pre,x0) + $j * $D($pre,p)}]
    if {$list eq ""} {
        set list [lsearch -all $D($pre,ys) *]
    }
    set h [expr {$D($pre,w) / 2.0 - 0.07}]
    set y1 [expr {[lindex $D($pre,ys) [lindex $list 0]] - $h}]
    set y2 [expr {[lindex $D($pre,ys) [lindex $list end]] + $h}]
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    return $x
}

# rppd bars in series: NAME_k at pitch 0.75 from x, bottom head contacts on yhb; each bar's length
# from the list. Joins given as {k1 end k2 end}, end t or b, on Metal2 at the heads.
proc bars {pre x yhb lens} {
    global D
    set k 0
    foreach l $lens {
        res ${pre}$k [expr {$x + 0.75 * $k}] [expr {$yhb + 0.24 + $l / 2.0}] 0.5 $l
        incr k
    }
    set D($pre,n) $k
    set x1 [expr {$x - 0.43}]
    set x2 [expr {$x + 0.75 * ($k - 1) + 0.43}]
    set ytop [tcl::mathfunc::max {*}[lmap i [lsearch -all $lens *] {set D(${pre}$i,ht)}]]
    extblock $pre $x1 [expr {$yhb - 0.37}] $x2 [expr {$ytop + 0.37}]
}
proc head {pre k end} {
    global D
    return [list $D(${pre}$k,x) $D(${pre}$k,h$end)]
}
proc hjoin {pre a b end} {
    lassign [head $pre $a $end] xa y
    lassign [head $pre $b $end] xb y
    wire metal2 0.37 $xa $y $xb $y
}
# a run of bars a..b in series, alternating ends, entering bar a at end e
proc chain {pre a b e} {
    set dir [expr {$b >= $a ? 1 : -1}]
    set end [expr {$e eq "t" ? "b" : "t"}]
    for {set k $a} {$k != $b} {incr k $dir} {
        hjoin $pre $k [expr {$k + $dir}] $end
        set end [expr {$end eq "t" ? "b" : "t"}]
    }
    return $end
}
# Metal3 jumper between two heads over the bars between them, dy from the heads
proc hjump {pa ka pb kb end dy} {
    lassign [head $pa $ka $end] xa ya
    lassign [head $pb $kb $end] xb yb
    set y [expr {$ya + $dy}]
    foreach {x yh} [list $xa $ya $xb $yb] {
        wire metal2 0.3 $x $yh $x $y
        pvia 2 $x $y
    }
    wire metal3 0.3 $xa $y $xb $y
}

# Joins a column of interleaved strips: strips of kind "on" get a via on the column and a Metal2
# line along it; strips of the other kind a Metal1 stub out to a Metal2 line dx to the right.
proc icol {pre j kinds on dx} {
    global D
    set x [expr {$D($pre,x0) + $j * $D($pre,p)}]
    set ya {}
    set yb {}
    foreach yc $D($pre,ys) k $kinds {
        if {$k eq $on} {
            nvia $x $yc
            lappend ya $yc
        } else {
            rect metal1 $x [expr {$yc - 0.16}] [expr {$x + $dx + 0.15}] [expr {$yc + 0.16}]
            nvia [expr {$x + $dx}] $yc
            lappend yb $yc
        }
    }
    wire metal2 0.3 $x [lindex $ya 0] $x [lindex $ya end]
    wire metal2 0.3 [expr {$x + $dx}] [lindex $yb 0] [expr {$x + $dx}] [lindex $yb end]
}

# DIVIDER: 69 units of 8.7 um in three rows of 23 bars, a dummy at each end of a row; vdd enters
# row 0's first unit at its bottom, the rows run in a serpentine (row 1 right to left), vss leaves
# row 2's last unit at its top. th (6 units from vdd) is the bottom join of bars 6 and 7 of row 0,
# tl (7 units) the top join of bars 7 and 8. Records D(pa,dv_vdd dv_vss dv_th dv_tl dum).
proc divider {pre x yhb} {
    global D
    set l 8.7
    set pitch [expr {$l + 0.48 + 1.94}]
    for {set r 0} {$r < 3} {incr r} {
        bars ${pre}$r $x [expr {$yhb + $r * $pitch}] [lrepeat 25 $l]
    }
    chain ${pre}0 1 23 b
    chain ${pre}1 23 1 b
    chain ${pre}2 1 23 b
    foreach {a b k} {0 1 23 1 2 1} {
        lassign [head ${pre}$a $k t] xa ya
        lassign [head ${pre}$b $k b] xb yb
        wire metal2 0.37 $xa $ya $xa $yb
    }
    # dummies: both heads of each joined beside the bar on a line through the three rows
    foreach k {0 24} dx {-0.45 0.45} {
        set xl [expr {$D(${pre}0$k,x) + $dx}]
        for {set r 0} {$r < 3} {incr r} {
            foreach end {t b} {wire metal2 0.37 $D(${pre}$r$k,x) $D(${pre}$r$k,h$end) $xl $D(${pre}$r$k,h$end)}
        }
        wire metal2 0.3 $xl $D(${pre}0$k,hb) $xl $D(${pre}2$k,ht)
    }
    set D(pa,dum) [list [head ${pre}2 0 t] [head ${pre}2 24 t]]
    set D(pa,dv_vdd) [head ${pre}0 1 b]
    set D(pa,dv_vss) [head ${pre}2 23 t]
    set D(pa,dv_th) [list [expr {($D(${pre}06,x) + $D(${pre}07,x)) / 2.0}] $D(${pre}06,hb)]
    set D(pa,dv_tl) [list [expr {($D(${pre}07,x) + $D(${pre}08,x)) / 2.0}] $D(${pre}07,ht)]
}

proc pgr_analog {pre x0 y0 xr div} {
    global D
    # FLIP: one strip of four W 6.63 L 0.97 units, vdd | pc_0 | x | pc_0 | vdd (two fingers a series
    # level, symmetric about x), in an n-well over the vdd rail; gate s contacted above
    set xf [expr {$x0 + 1.4}]
    strips ${pre}_fl p $xf [expr {$y0 + 0.9}] 1 4 6.63 0.97
    set xfe [expr {$xf + 4 * $D(${pre}_fl,p)}]
    rect nwell [expr {$xf - 0.8}] $y0 [expr {$xfe + 0.8}] [expr {$D(${pre}_fl,gy) + 0.45}]
    foreach j {0 4} {
        set x [scol ${pre}_fl $j]
        rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [lindex $D(${pre}_fl,ys) 0]
    }
    foreach j {1 3} {
        set x [scol ${pre}_fl $j]
        nvia $x [lindex $D(${pre}_fl,ys) 0]
    }
    wire metal2 0.3 [expr {$xf + $D(${pre}_fl,p)}] [lindex $D(${pre}_fl,ys) 0] [expr {$xf + 3 * $D(${pre}_fl,p)}] [lindex $D(${pre}_fl,ys) 0]
    set D(${pre}a,xx) [scol ${pre}_fl 2]

    # FOLLOWER: nine strips of six W 1.03 L 1.17 units right of the flip, s on the left column,
    # vdd on the right; every column joined across the strips (one nine-finger device a level)
    # Right-aligned: its vdd column stays at x0 + 23.65, right of the hold reference's last bar,
    # whose link runs down to it, and the tap's Metal4 riser stays right of the d link, which runs
    # over the follower from the hold reference to the mirror.
    set xo [expr {max($xfe + 1.36, $x0 + 23.65 - 6 * (1.17 + 0.38))}]
    strips ${pre}_fo n $xo [expr {$y0 + 0.7}] 9 6 1.03 1.17
    for {set j 0} {$j <= 6} {incr j} {scol ${pre}_fo $j}
    set xov [expr {$xo + 6 * $D(${pre}_fo,p)}]
    # s: the flip's gate bar runs on to the follower's s column
    rect metal1 [expr {$xfe + 0.05}] [expr {$D(${pre}_fl,gy) - 0.08}] [expr {$xo + 0.13}] [expr {$D(${pre}_fl,gy) + 0.08}]
    set D(${pre}a,s) [list $xo [lindex $D(${pre}_fo,ys) 0]]
    # vdd column down to the rail on Metal2
    nvia $xov [lindex $D(${pre}_fo,ys) 0]
    # t: gate bar between columns 4 and 5
    set D(${pre}a,t) [list [expr {$xo + 4.5 * $D(${pre}_fo,p)}] $D(${pre}_fo,gy)]

    # MIRROR above the flip: sixteen strips of four W 0.62 L 3.02 units, ref and hold interleaved
    # R H H R R H H R twice (one centroid), ref on d at the left column, hold on x; columns 1-3
    # joined by kind on Metal2 (hold on the column, ref 0.9 to its right); right column vss; gate d
    # contacted above
    set xm [expr {$x0 + 1.0}]
    set ym [expr {max($D(${pre}_fo,gy), $D(${pre}_fl,gy) + 0.45) + 0.9}]
    set kinds {r h h r r h h r r h h r r h h r}
    strips ${pre}_mi n $xm $ym 16 4 0.62 3.02
    for {set j 1} {$j <= 3} {incr j} {icol ${pre}_mi $j $kinds h 0.9}
    set xd [expr {$xm - 0.6}]
    foreach yc $D(${pre}_mi,ys) kind $kinds {
        if {$kind eq "r"} {
            rect metal1 [expr {$xd - 0.15}] [expr {$yc - 0.16}] $xm [expr {$yc + 0.16}]
            nvia $xd $yc
        } else {
            nvia $xm $yc
        }
    }
    set ylo [lindex $D(${pre}_mi,ys) 0]
    set yhi [lindex $D(${pre}_mi,ys) end]
    set xvs [scol ${pre}_mi 4]
    # d line: ref columns and the gate bar, down to the hold reference's link below the mirror
    set yx [expr {$ylo - 0.55}]
    set yd [expr {$yx - 0.6}]
    wire metal2 0.3 $xd $yd $xd [expr {$D(${pre}_mi,gy) + 0.1}]
    rect metal1 [expr {$xd - 0.15}] [expr {$D(${pre}_mi,gy) - 0.08}] $xm [expr {$D(${pre}_mi,gy) + 0.08}]
    nvia $xd [expr {$D(${pre}_mi,gy) + 0.1}]
    pvia 2 $xd $yd
    pvia 3 $xd $yd
    set D(${pre}a,d) [list $xd $yd]
    # x: hold line down to Metal3, over to the flip's middle column
    wire metal2 0.3 $xm [lindex $D(${pre}_mi,ys) 14] $xm $yx
    pvia 2 $xm $yx
    wire metal3 0.3 $xm $yx $D(${pre}a,xx) $yx
    set yfx [expr {[lindex $D(${pre}_fl,ys) end] + 3.31 - 0.4}]
    wire metal3 0.3 $D(${pre}a,xx) $yx $D(${pre}a,xx) $yfx
    nvia $D(${pre}a,xx) $yfx
    pvia 2 $D(${pre}a,xx) $yfx
    set D(${pre}a,x) [list $D(${pre}a,xx) $yfx]
    # vss: right column, a substrate tie beside it (latch-up, both NMOS arrays)
    set xt [expr {$xvs + 0.55}]
    ptap $xt [expr {$ym - 0.2}] [expr {$xt + 0.6}] [expr {$yhi + 0.2}]
    rect metal1 $xvs [expr {$yhi - 0.16}] [expr {$xt + 0.5}] [expr {$yhi + 0.16}]
    set D(${pre}a,vss) [list $xvs $yhi]

    # HOLD REFERENCE right of the mirror, over the follower: ten bars of 18.6 um, d at bar 0's
    # bottom, vdd at bar 9's bottom
    set yhr [expr {$D(${pre}_fo,gy) + 1.0}]
    set xh [expr {$xt + 0.6 + 0.85}]
    bars ${pre}_rh $xh $yhr [lrepeat 10 18.6]
    set e [chain ${pre}_rh 0 9 b]
    set D(${pre}a,rh_d) [head ${pre}_rh 0 b]
    # vdd: bar 9 over to the follower's vdd column, which runs down to the rail
    lassign [head ${pre}_rh 9 $e] x y
    set yj [expr {$y - 0.5}]
    wire metal2 0.37 $x $y $x $yj
    wire metal2 0.37 $x $yj $xov $yj
    wire metal2 0.37 $xov $yj $xov [expr {$y0 - 0.7}]

    # RESISTOR FIELD right of the arrays: the divider (lower detector only) and the follower load,
    # bars 0.5 um wide at 0.75 um pitch with their bottom heads level; each group its own EXTBlock
    set yhb [expr {$y0 + 3.0}]
    set xg [expr {$D(${pre}_rh9,x) + 1.95}]
    if {$div} {
        divider r_dv $xg $yhb
        set xg [expr {$xg + 24 * 0.75 + 1.95}]
    }
    set ns [expr {int(($xr - 0.6 - $xg) / 0.75) + 1}]
    if {$ns % 2 == 0} {incr ns -1}
    set ls [format %.2f [expr {1164.4 / $ns}]]
    bars ${pre}_sf $xg $yhb [lrepeat $ns $ls]
    puts "FOLLOWER LOAD $pre: $ns x $ls = [expr {$ns * $ls}] um"

    # follower load: s at bar 0's bottom, vss at the last bar's top
    set e [chain ${pre}_sf 0 [expr {$ns - 1}] b]
    set D(${pre}a,sf_s) [head ${pre}_sf 0 b]
    set D(${pre}a,sf_vss) [head ${pre}_sf [expr {$ns - 1}] $e]
    set D(${pre}a,ytop) [expr {$D(${pre}_sf0,ht) + 0.6}]
}

# ---------------------------------------------------------------------------------------------
# TOP
# ---------------------------------------------------------------------------------------------
# BAND: the two logic rows and the driver; above them the upper detector's row and tx_pgr's arrays
# driver legs (drv): NMOS, rppd, gate, finger width, fingers, rppd w and l
set LEGS {
    {mnmain rmain gm 5.0 4 6.5 7.8}
    {mnaux raux ga 5.0 4 6.5 2.6}
    {mnup rup gu 3.0 4 6.5 2.6}
}
row_bottom 0 0
row_top 0 [expr {$R(b,ytop) + 0.3}] [lindex $D(MNGA,cols) 0]
set xd [expr {$R(b,x1) + 0.6}]
# gu comes down beside the bottom row's end onto the height of its track 0
set xgu [expr {$R(b,x1) - 0.65}]
drv $xd 0 [dict create gm [lindex $P(b,gm) 2] ga [lindex $P(b,ga) 2] gu [trk b 0]] \
    [lindex $P(t,gf) 2] $R(t,ytop)
set xe [expr {$xd + $D(drv,w)}]
foreach {r n} {b gm b ga t gf} {
    lassign $P($r,$n) xa xb y
    rect metal3 $xb [expr {$y - 0.13}] [expr {$D(drv,$n) + 0.2}] [expr {$y + 0.13}]
}
riser $xgu [trk b 0] [lindex $P(t,gu) 2]
rect metal3 [expr {$xgu - 0.2}] [expr {[trk b 0] - 0.13}] [expr {$D(drv,gu) + 0.2}] [expr {[trk b 0] + 0.13}]

# RISERS BETWEEN THE ROWS: trig to the pr NAND, pr_b and pr_seen to the pr latch's clear,
# aux_block down to GA, pulse_b up to GF and GU, pc up to the prh latch's clear
foreach {n x} [list trig $D(t,xtrig) pr_b [lindex $D(MNPRCLEARB,cols) 0] \
                   pr_seen [lindex $D(MNPRCLEAR,cols) 1] pulse_b [lindex $D(MNGA,cols) 0] \
                   aux_block [lindex $D(MNGABLOCK,cols) 1] pc 18.0] {
    extend b $n $x
    extend t $n $x
    riser $x [lindex $P(b,$n) 2] [lindex $P(t,$n) 2]
}

# THE UPPER DETECTOR'S ROW above the top row: trig up from the top row's trig track, prh down to
# the prh latch's track
row_hi 0 $xe [expr {$R(t,ytop) + 0.3}] 6.0
extend t trig 12.75
riser 12.75 [lindex $P(t,trig) 2] [lindex $P(h,trig) 2]
riser 21.0 [lindex $P(t,prh) 2] [lindex $P(h,prh) 2]

# tx_pgr ANALOG: the lower detector (pr, tap tl) with the divider above the detector's row, the upper
# one (prh, tap th) above it on a vdd rail of its own, its arrays 6.5 um to the right so that xh
# and sh fall straight to the detector's row
set y0l $R(h,ytop)
pgr_analog r 0 $y0l $xe 1
set ybh [expr {$D(ra,ytop) + 0.8}]
set y0h [expr {$ybh + 1.4}]
rail ntap 0 $ybh $xe $y0h
rect nwell 0 $ybh $xe $y0h
pgr_analog q 6.5 $y0h $xe 0

# lower detector: x and s down into the top row's tracks, through the detector's row
lassign $D(ra,x) x y
extend t x $x
riser $x $y [lindex $P(t,x) 2]
set x 2.5
set y [expr {$D(r_fl,gy) + 0.1}]
nvia $x $y
pvia 2 $x $y
extend t s $x
riser $x $y [lindex $P(t,s) 2]
# upper detector: xh and sh down into the detector's row on Metal5
lassign $D(qa,x) x y
pvia 3 $x $y
pvia 4 $x $y
extend h xh $x
wire metal5 0.3 $x $y $x [lindex $P(h,xh) 2]
pvia 4 $x [lindex $P(h,xh) 2]
pvia 3 $x [lindex $P(h,xh) 2]
set x [expr {6.5 + 2.5}]
set y [expr {$D(q_fl,gy) + 0.1}]
nvia $x $y
pvia 2 $x $y
pvia 3 $x $y
pvia 4 $x $y
extend h sh $x
wire metal5 0.3 $x $y $x [lindex $P(h,sh) 2]
pvia 4 $x [lindex $P(h,sh) 2]
pvia 3 $x [lindex $P(h,sh) 2]

# arrays to the field on Metal4 under them: s from the follower's s column; t from its gate bar
# to its tap (tl: from the top join of row 0 down on Metal4; th: from the bottom join of row 0 up
# on Metal5 to the upper detector)
foreach {pre y0} [list r $y0l q $y0h] {
    set ya [expr {$y0 + 1.15}]
    lassign $D(${pre}a,s) xa yb
    lassign $D(${pre}a,sf_s) xf yf
    wire metal2 0.3 $xf $yf $xf $ya
    pvia 2 $xf $ya
    pvia 3 $xf $ya
    wire metal4 0.3 $xf $ya $xa $ya
    wire metal4 0.3 $xa $ya $xa $yb
    pvia 3 $xa $yb
    pvia 2 $xa $yb
    pvia 1 $xa $yb
    set ya [expr {$y0 + 1.8}]
    lassign $D(${pre}a,t) xa yb
    if {$pre eq "r"} {
        lassign $D(pa,dv_tl) xf yf
        pvia 2 $xf $yf
        pvia 3 $xf $yf
        wire metal4 0.3 $xf $yf $xf $ya
        pvia 3 $xf $ya
    } else {
        lassign $D(pa,dv_th) xf yf
        pvia 2 $xf $yf
        pvia 3 $xf $yf
        pvia 4 $xf $yf
        wire metal5 0.3 $xf $yf $xf $ya
        wire metal5 0.3 $xf $ya $xa $ya
        pvia 4 $xa $ya
    }
    if {$pre eq "r"} {wire metal4 0.3 $xf $ya $xa $ya}
    wire metal4 0.3 $xa $ya $xa $yb
    pvia 3 $xa $yb
    pvia 2 $xa $yb
    pvia 1 $xa $yb
    # d: hold reference to the mirror's d line on Metal4 under the mirror
    lassign $D(${pre}a,rh_d) xf yf
    lassign $D(${pre}a,d) xa ya
    wire metal2 0.3 $xf $yf $xf $ya
    pvia 2 $xf $ya
    pvia 3 $xf $ya
    wire metal4 0.3 $xf $ya $xa $ya
}
# vdd into the divider at its bottom head, from the detector's row's vdd rail
lassign $D(pa,dv_vdd) x y
wire metal2 0.37 $x $y $x [expr {$R(h,ytop) - 0.7}]
# vss: mirror sources, divider end, dummies and the follower load's end on a Metal3 line over
# each field, then down the core's left edge on Metal5
set xv 0.45
set ylast 0.7
foreach pre {r q} {
    set yvss $D(${pre}a,ytop)
    lassign $D(${pre}a,vss) x y
    nvia $x $y
    wire metal2 0.3 $x $y $x $yvss
    pvia 2 $x $yvss
    set pts [list $D(${pre}a,sf_vss)]
    if {$pre eq "r"} {set pts [concat $pts [list $D(pa,dv_vss)] $D(pa,dum)]}
    foreach pt $pts {
        lassign $pt x y
        wire metal2 0.3 $x $y $x $yvss
        pvia 2 $x $yvss
    }
    wire metal3 0.3 $xv $yvss [lindex $D(${pre}a,sf_vss) 0] $yvss
    stack 3 5 [expr {$xv - 0.35}] [expr {$yvss - 0.35}] [expr {$xv + 0.35}] [expr {$yvss + 0.35}]
    wire metal5 0.9 $xv $ylast $xv $yvss
    set ylast $yvss
}

# SUPPLIES: TopMetal1 plates over the bottom (vss) and top (vdd) rails of the band, stacks from the
# rails into them; the middle rails reach them on Metal5 straps through the empty middle of the
# top row and down the left edge
set ytop $R(t,ytop)
rect metal6 0 0 $xe 2.4
rect metal6 0 [expr {$ytop - 1.8}] $xe $ytop
foreach {x1 x2} [list 1.5 9.0 11.0 20.0 22.0 $R(b,x1) [expr {$xd + 0.5}] [expr {$xe - 0.5}]] {
    stack 2 6 $x1 0.3 $x2 [expr {$x1 == $xd + 0.5 ? 2.05 : 1.3}]
}
foreach {x1 x2} [list 7.4 12.0 13.5 20.0 22.0 $R(t,x1) [expr {$xd + 0.5}] [expr {$xe - 0.5}]] {
    stack 2 6 $x1 [expr {$ytop - 1.3}] $x2 [expr {$ytop - 0.35}]
}
stack 2 5 0.1 [expr {$R(t,y0) + 0.3}] 0.8 [expr {$R(t,y0) + 1.1}]
stack 2 5 0.1 [expr {$R(h,y0) + 0.3}] 0.8 [expr {$R(h,y0) + 1.1}]
# the detector's row and the upper detector's rail: TopMetal1 plates, and a strip at the right edge
# down to the band's vdd plate
set yh $R(h,ytop)
rect metal6 12.0 [expr {$yh - 1.8}] $xe $yh
foreach {x1 x2} [list 14.0 20.0 22.0 [expr {$xe - 0.5}]] {
    stack 2 6 $x1 [expr {$yh - 1.3}] $x2 [expr {$yh - 0.35}]
}
rect metal6 11.5 [expr {$y0h - 1.8}] $xe $y0h
foreach {x1 x2} [list 12.0 29.0 31.5 [expr {$xe - 0.5}]] {
    stack 2 6 $x1 [expr {$ybh + 0.1}] $x2 [expr {$y0h - 0.35}]
}
rect metal6 [expr {$xe - 2.0}] [expr {$ytop - 1.8}] $xe $y0h
stack 2 5 0.1 0.3 0.8 1.1
foreach x {24.0 34.0} {
    stack 2 5 [expr {$x - 0.4}] [expr {$R(b,yv) + 0.3}] [expr {$x + 0.4}] [expr {$R(b,yv) + 1.1}]
    wire metal5 0.8 $x [expr {$R(b,yv) + 0.7}] $x [expr {$ytop - 0.7}]
}
foreach x {28.0} {
    stack 2 5 [expr {$x - 0.4}] [expr {$R(t,y0) + 0.3}] [expr {$x + 0.4}] [expr {$R(t,y0) + 1.1}]
    stack 2 5 [expr {$x - 0.4}] 0.3 [expr {$x + 0.4}] 1.1
    wire metal5 0.8 $x 0.7 $x [expr {$R(t,y0) + 0.7}]
}

# PINS: inputs on their Metal3 tracks at the left edge; coil, vdd and vss on TopMetal1 at the
# right edge
foreach {r n} {b trig b t1 b t0 t aux_en} {
    lassign $P($r,$n) xa xb y
    pin $n metal3 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}]
}
pin coil metal6 {*}$D(drv,coil)
pin vdd metal6 [expr {$xe - 2.0}] [expr {$ytop - 1.8}] $xe $ytop
pin vss metal6 [expr {$xe - 2.0}] 0 $xe 2.4
# INNER NETS for probes, by their flattened schematic names
foreach {r n} {b pc t pr t prh b gm b ga t gu t gf} {
    lassign $P($r,$n) xa xb y
    tag $n metal3 [expr {$xa + 0.3}] $y
}
foreach n {start stop pulse_b} {
    lassign $P(b,$n) xa xb y
    tag xgate_$n metal3 [expr {$xa + 0.3}] $y
}

select top cell
puts "AREA $top: [box values]"
gds write $outdir/$top.gds
quit -noprompt
