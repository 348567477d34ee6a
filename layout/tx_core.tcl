# TRANSMITTER CORE LAYOUT
# Draws tx_core (tx_pgc, tx_pgr, tx_xorbuf, tx_drv) from the kit's Magic device generators, with
# explicit wires and vias, and writes build/layout/TOP.gds. Run from the project's root:
#   make layout, or magic -dnull -noconsole -rcfile \
#     $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tx_core.tcl
# env LAYOUT_TOP = tx_core (default) or one block name, drawn alone with its own pins.
# Units are um. A device is placed by its centre; sizes live in each block's device table.

set top tx_core
if {[info exists env(LAYOUT_TOP)] && $env(LAYOUT_TOP) ne ""} {set top $env(LAYOUT_TOP)}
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
    if {$y1 == $y2} {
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

# Magic writes no EXTBlock (111/0) over its rppd and rhigh, and the kit's decks then see no
# resistor. Each resistor gets a tiny GDS cell holding that rectangle, read back with
# 'gds readonly true' so that Magic copies it into its GDS untouched.
proc gdsrec {type dtype {data ""}} {
    return [binary format SccA* [expr {4 + [string length $data]}] $type $dtype $data]
}
proc gdsstr {s} {
    if {[string length $s] % 2} {append s "\0"}
    return $s
}
proc extblock {name x y hw hh {layers {111}}} {
    global outdir top
    set cell eb_$name
    set file $outdir/$cell.gds
    set now [binary format S12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
    set x1 [expr {round(-$hw * 1000)}]
    set y1 [expr {round(-$hh * 1000)}]
    set xy [binary format I10 [list $x1 $y1 [expr {-$x1}] $y1 [expr {-$x1}] [expr {-$y1}] $x1 \
        [expr {-$y1}] $x1 $y1]]
    set f [open $file wb]
    puts -nonewline $f [gdsrec 0x00 0x02 [binary format S 600]]
    puts -nonewline $f [gdsrec 0x01 0x02 $now]
    puts -nonewline $f [gdsrec 0x02 0x06 [gdsstr $cell]]
    puts -nonewline $f [gdsrec 0x03 0x05 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]]
    puts -nonewline $f [gdsrec 0x05 0x02 $now]
    puts -nonewline $f [gdsrec 0x06 0x06 [gdsstr $cell]]
    foreach layer $layers {
        puts -nonewline $f [gdsrec 0x08 0x00]
        puts -nonewline $f [gdsrec 0x0D 0x02 [binary format S $layer]]
        puts -nonewline $f [gdsrec 0x0E 0x02 [binary format S 0]]
        puts -nonewline $f [gdsrec 0x10 0x03 $xy]
        puts -nonewline $f [gdsrec 0x11 0x00]
    }
    puts -nonewline $f [gdsrec 0x07 0x00]
    puts -nonewline $f [gdsrec 0x04 0x00]
    close $f
    gds readonly true
    gds read $file
    load $top -silent
    place $cell ${cell}_0 $x $y
}

# ---------------------------------------------------------------------------------------------
# DEVICES
# ---------------------------------------------------------------------------------------------
# mos NAME n|p X Y WF L NF: WF is the finger width. Gate contacts on both ends, joined on Metal1;
# every source and drain column has Metal1, via1 and Metal2. Columns alternate d s d s from the left.
# Records, in D(NAME,*): cols, kinds, pitch, diffusion yb yt, gate bar y gb gt, gate via x gl gr.

array set D {}
array set gencells {}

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

proc mos {name type x y wf l nf} {
    global D
    # generator geometry: contact centre 0.19 from the gate (0.22 on a dogbone under 0.30), gate
    # contact 0.22 beyond the diffusion. Under 0.44 the contact Metal1 is below Metal1's minimum
    # area (M1.d) and, on a dogbone, too near the gate contact (M1.b): the gate contacts move out
    # and the contact Metal1 grows to 0.30 x 0.32. The generator itself adds (0.30 - w) / 2 on a
    # short dogbone.
    set gdc [expr {$wf < 0.30 ? 0.22 : 0.19}]
    set p [expr {$l + 2 * $gdc}]
    set g2pc 0.22
    set extra {}
    if {$wf < 0.44} {
        set g2pc [q [expr {max(0.22, 0.43 - $wf / 2.0)}]]
        set g2 [expr {$wf < 0.30 && $l < 0.30 ? $g2pc - (0.30 - $wf) / 2.0 : $g2pc}]
        set extra [list gate_to_polycont $g2]
    }
    set cell [gencell sg13_lv_${type}mos w $wf l $l nf $nf m 1 topc 1 botc 1 conn_gates 1 \
                  viagate 0 guard 0 doports 0 {*}$extra]
    place $cell $name $x $y
    set cols {}
    set kinds {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$x + ($i - $nf / 2.0) * $p}]
        lappend kinds [expr {$i % 2 ? "s" : "d"}]
    }
    set D($name,type) $type
    set D($name,x) $x
    set D($name,y) $y
    set D($name,cols) $cols
    set D($name,kinds) $kinds
    set D($name,p) $p
    set D($name,yb) [expr {$y - $wf / 2.0}]
    set D($name,yt) [expr {$y + $wf / 2.0}]
    set D($name,gb) [expr {$y - $wf / 2.0 - $g2pc}]
    set D($name,gt) [expr {$y + $wf / 2.0 + $g2pc}]
    set D($name,gl) [expr {[lindex $cols 0] - 0.6}]
    set D($name,gr) [expr {[lindex $cols end] + 0.6}]
    if {$wf < 0.44} {
        foreach xc $cols {rect metal1 [expr {$xc - 0.15}] [expr {$y - 0.16}] [expr {$xc + 0.15}] [expr {$y + 0.16}]}
    }
    # gate bars over both contact rows, long enough for Metal1's minimum area
    foreach yg [list $D($name,gb) $D($name,gt)] {
        rect metal1 [expr {[lindex $cols 0] - 0.05}] [expr {$yg - 0.08}] \
            [expr {[lindex $cols end] + 0.05}] [expr {$yg + 0.08}]
    }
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

# gate via: extend the gate bar (side b: bottom or t: top) to the left (l) or right (r) end and
# drop a via1 there; returns {x y} of the via
proc gvia {name side end} {
    global D
    set y $D($name,g$side)
    set x $D($name,g$end)
    set c0 [lindex $D($name,cols) 0]
    set c1 [lindex $D($name,cols) end]
    if {$end eq "l"} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.08}] $c1 [expr {$y + 0.08}]
    } else {
        rect metal1 $c0 [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.08}]
    }
    pvia 1 $x $y
    return [list $x $y]
}

# run each column of one terminal on Metal2 from inside the device to y (a strap or rail)
proc drop {name kind y {w 0.2}} {
    global D
    foreach x [cols $name $kind] {
        wire metal2 $w $x $D($name,y) $x $y
    }
}

# res NAME rppd|rhigh X Y W L [ORIENT]: w across, l along the body; head contacts (Metal1, via1,
# Metal2) at +-(l/2 + 0.24) from the centre, in y, or in x when turned by 90
proc res {name kind x y w l {orient 0}} {
    global D
    set cell [gencell $kind w $w l $l m 1 nx 1 guard 0 bar 0 doports 0]
    place $cell $name $x $y $orient
    set h [expr {$l / 2.0 + 0.24}]
    set D($name,x) $x
    set D($name,y) $y
    set D($name,ht) [expr {$y + $h}]
    set D($name,hb) [expr {$y - $h}]
    set D($name,x1) [expr {$x - $w / 2.0 + 0.07}]
    set D($name,x2) [expr {$x + $w / 2.0 - 0.07}]
}

# rppd with its own EXTBlock (poly grown by 0.18, Rppd.d)
proc rppd {name x y w l} {
    res $name rppd $x $y $w $l
    extblock $name $x $y [expr {$w / 2.0 + 0.18}] [expr {$l / 2.0 + 0.43 + 0.18}]
}

# ---------------------------------------------------------------------------------------------
# LOGIC BLOCKS: ONE ROW OF NMOS, A CHANNEL, ONE ROW OF PMOS
# ---------------------------------------------------------------------------------------------
# vss rail at the bottom, NMOS with their diffusion tops on one line, horizontal Metal3 tracks in
# the channel, PMOS with their diffusion bottoms on one line, vdd rail on top. Every terminal that
# is not on a rail drops on Metal2 straight into the channel to its net's track. Gates are reached
# at the channel-side gate bar, beyond the device's left (g) or right (gr) end. Rail sources drop
# outwards. Track numbers are given by hand; drop and track clashes between nets stop the script.

# GROUPS: devices placed left to right in groups; a group's NMOS and PMOS start at the same x.
# A group is {{PMOS...} {NMOS...}}, each device {name wf l nf [gap]}; gap = first column of the
# device less last column of the one before in its row (1.2 leaves room for a left gate via).
proc place_row {type x yline devices {draw 1}} {
    global D
    set last [expr {$x - 1.2}]
    foreach dev $devices {
        lassign $dev name wf l nf gap
        if {$gap eq ""} {set gap 1.2}
        set p [expr {$l + 2 * ($wf < 0.30 ? 0.22 : 0.19)}]
        set first [expr {$last + $gap}]
        set xc [expr {$first + $nf * $p / 2.0}]
        if {$type eq "n"} {set yc [expr {$yline - $wf / 2.0}]} {set yc [expr {$yline + $wf / 2.0}]}
        if {$draw} {mos $name $type $xc $yc $wf $l $nf}
        set last [expr {$first + $nf * $p}]
    }
    return $last
}
# returns the last column's x; with draw 0 only measures
proc groups {x groups {draw 1}} {
    global B
    foreach g $groups {
        lassign $g pdevs ndevs
        set xp [place_row p $x [expr {$draw ? $B(yp) : 0}] $pdevs $draw]
        set xn [place_row n $x [expr {$draw ? $B(yn) : 0}] $ndevs $draw]
        set x [expr {max($xp, $xn) + 1.2}]
    }
    return [expr {$x - 1.2}]
}

# block frame: B(y0 yn ych yp yv ytop x0 x1). wn, wp: tallest NMOS and PMOS fingers; k tracks,
# tp apart (0.6 is the densest; 0.8 halves the coupling between neighbours); ytop, when given,
# lifts the vdd rail to a common line; nwx: where the block's n-well and its ties start (left of
# it the vdd rail is metal only)
proc frame {x0 x1 y0 wn k wp name {ytop ""} {tp 0.6}} {
    global B
    set B(name) $name
    set B(tp) $tp
    set B(x0) $x0
    set B(x1) $x1
    set B(nwx) $x0
    set B(y0) $y0
    set B(yn) [expr {$y0 + 2.0 + $wn}]
    set B(ych) [expr {$B(yn) + 1.0}]
    set B(yp) [expr {$B(ych) + ($k - 1) * $tp + 1.0}]
    set B(yv) [expr {$B(yp) + $wp + 0.7}]
    if {$ytop ne ""} {
        if {$ytop - 1.4 < $B(yv)} {error "block $name does not fit under $ytop"}
        set B(yv) [expr {$ytop - 1.4}]
    }
    set B(ytop) [expr {$B(yv) + 1.4}]
    set B(drops) {}
    set B(tracks) {}
    set B(clashes) 0
}
proc endblock {} {
    global B D
    if {$B(clashes)} {puts stderr "$B(clashes) clashes"; exit 1}
    foreach k {x0 x1 y0 yv ytop ych} {set D($B(name),$k) $B($k)}
}
proc trk {k} {global B; return [expr {$B(ych) + $k * $B(tp)}]}

proc rails {} {
    global B
    rail ptap $B(x0) $B(y0) $B(x1) [expr {$B(y0) + 1.4}]
    rail ntap $B(nwx) $B(yv) $B(x1) $B(ytop)
    if {$B(nwx) > $B(x0)} {
        rect metal1 $B(x0) $B(yv) $B(nwx) $B(ytop)
        rect metal2 $B(x0) $B(yv) $B(nwx) $B(ytop)
    }
    rect nwell $B(nwx) [expr {$B(yp) - 0.5}] $B(x1) [expr {$B(ytop) + 0.1}]
}

# rail sources of a list of devices: NMOS down to vss, PMOS up to vdd
proc sources {args} {
    global B D
    foreach name $args {
        if {$D($name,type) eq "n"} {
            drop $name s [expr {$B(y0) + 0.7}]
        } else {
            drop $name s [expr {$B(yv) + 0.7}]
        }
    }
}

# terminal points {x y} of DEV.d, DEV.s, DEV.g, DEV.gr
proc tpoints {term} {
    global D
    lassign [split $term .] name t
    set pts {}
    switch $t {
        d - s {
            foreach x [cols $name $t] {lappend pts [list $x $D($name,y)]}
        }
        g - gr {
            set side [expr {$D($name,type) eq "n" ? "t" : "b"}]
            set end [expr {$t eq "g" ? "l" : "r"}]
            lappend pts [gvia $name $side $end]
        }
    }
    return $pts
}

proc clash {what} {
    global B
    puts stderr "LAYOUT CLASH: $what"
    incr B(clashes)
}

# net NAME TRACK TERMINAL...: a terminal is DEV.d|s|g|gr, or <X / >X to run the track to x = X
# (a port of the block, recorded as P(NAME))
proc net {name k args} {
    global B P
    set yt [trk $k]
    set xs {}
    foreach term $args {
        if {[string index $term 0] in {< >}} {
            set x [string range $term 1 end]
            lappend xs $x
            set P($B(name),$name) [list $x $yt]
            continue
        }
        foreach pt [tpoints $term] {
            lassign $pt x y
            set y1 [expr {min($y, $yt)}]
            set y2 [expr {max($y, $yt)}]
            foreach d $B(drops) {
                lassign $d n2 x2 a2 b2
                if {$n2 ne $name && abs($x2 - $x) < 0.47 && $a2 < $y2 + 0.42 && $b2 > $y1 - 0.42} {
                    clash "net $name at $term (x $x) against net $n2 (x $x2)"
                }
            }
            lappend B(drops) [list $name $x $y1 $y2]
            wire metal2 0.2 $x $y $x $yt
            via 2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            lappend xs [q $x]
        }
    }
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    foreach t $B(tracks) {
        lassign $t n2 k2 a2 b2
        if {$k2 == $k && $n2 ne $name && $a2 < $xb + 0.56 && $b2 > $xa - 0.56} {
            clash "net $name on track $k against net $n2"
        }
    }
    lappend B(tracks) [list $name $k $xa $xb]
    # one terminal alone still gets 0.6 um of track (Metal3 minimum area)
    if {$xb - $xa < 0.3} {
        wire metal3 0.3 [expr {$xa - 0.15}] $yt [expr {$xb + 0.15}] $yt
    }
    wire metal3 0.3 $xa $yt $xb $yt
    # label point: between the first two vias
    set xs [lsort -real -unique $xs]
    if {[llength $xs] == 1} {lappend xs [lindex $xs 0]}
    set P($B(name),$name,tag) [list [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}] $yt]
    set P($B(name),$name,track) [list $xa $xb $yt]
}

# PMOS gate tied to vss: gate via, stack to Metal4, Metal4 down to the vss rail
proc gate_vss {dev} {
    global B D
    lassign [lindex [tpoints $dev.g] 0] x y
    pvia 2 $x $y
    pvia 3 $x $y
    set yr [expr {$B(y0) + 0.7}]
    wire metal4 0.3 $x $y $x $yr
    pvia 3 $x $yr
    pvia 2 $x $yr
}

# ---------------------------------------------------------------------------------------------
# BLOCK tx_drv: main leg (rppd + NMOS), auxiliary leg, flyback PMOS
# ---------------------------------------------------------------------------------------------
# Peak currents: main leg 12 mA, auxiliary 8 mA, flyback 12 mA from coil to vdd.
# Limits (process specification, maximum current densities): Metal1 1 mA/um, Metal2-5 2 mA/um,
# TopMetal1 15 mA/um, via1-4 0.4 mA a cut, TopVia1 1.4 mA a cut, rppd 1.2 mA/um.
# Rails, plates and straps carry the peak at those limits, and the stacks have the cuts for it. A
# finger column carries up to 4.8 mA at the peak, about a tenth of that on average at 1 Gb/s.
# Inputs gm, ga, gf on the left edge; coil, vdd, vss on TopMetal1 across the block to its right edge.

proc drv {x0 y0} {
    global D
    # sizes from tx_drv in the mos and rppd lines below (finger width = w / fingers)
    set W 22.0                   ;# block width
    set ynb [expr {$y0 + 3.1}]   ;# NMOS diffusion bottom
    set yh 10.2              ;# resistor bottom heads (sink, aux_d)
    set ypb [expr {$y0 + 17.6}]  ;# PMOS diffusion bottom

    # NMOS ROW
    mos mnmain n [expr {$x0 + 5.5}] [expr {$ynb + 5.2 / 2}] 5.2 0.13 5
    mos mnaux n [expr {$x0 + 16.5}] [expr {$ynb + 4.0 / 2}] 4.0 0.13 4
    # RESISTORS, bottom heads level
    rppd rmain [expr {$x0 + 5.5}] [expr {$y0 + $yh + 5.2 / 2 + 0.24}] 10 5.2
    rppd raux [expr {$x0 + 16.5}] [expr {$y0 + $yh + 3.0 / 2 + 0.24}] 10 3.0
    # FLYBACK PMOS
    mos mpfly p [expr {$x0 + 5.5}] [expr {$ypb + 5.0 / 2}] 5.0 0.13 14

    # vss rail, 2.4 um of Metal1 and Metal2 (7 mA sideways), ties under it
    rail ptap $x0 $y0 [expr {$x0 + $W}] [expr {$y0 + 2.4}]
    drop mnmain s [expr {$y0 + 1.2}] 0.26
    drop mnaux s [expr {$y0 + 1.2}] 0.26
    # source plates under the NMOS, Metal2 + Metal3 as wide as the device (2.85 um: 11 mA)
    foreach dev {mnmain mnaux} {
        set px1 [expr {[lindex $D($dev,cols) 0] - 0.15}]
        set px2 [expr {[lindex $D($dev,cols) end] + 0.15}]
        set py2 [expr {$D($dev,yb) - 0.18}]
        rect metal2 $px1 [expr {$y0 + 2.0}] $px2 $py2
        via 2 [expr {$px1 + 0.05}] [expr {$y0 + 0.4}] [expr {$px2 - 0.05}] [expr {$py2 - 0.05}]
    }

    # sink and aux_d straps: Metal2 + Metal3, 1.6 um (6.4 mA sideways each way)
    foreach {dev res} {mnmain rmain mnaux raux} {
        set sy1 [expr {$D($dev,yt) + 0.25}]
        set sy2 [expr {$D($res,hb) + 0.2}]
        rect metal2 [expr {$D($res,x1)}] $sy1 $D($res,x2) $sy2
        via 2 [expr {$D($res,x1) + 0.1}] [expr {$sy1 + 0.1}] [expr {$D($res,x2) - 0.1}] [expr {$sy2 - 0.1}]
        drop $dev d $sy2 0.26
    }

    # gates: gm at the main bottom bar (Metal3 to the left edge), ga on Metal4 at the same height
    set g [gvia mnmain b l]
    pvia 2 {*}$g
    wire metal3 0.3 $x0 [lindex $g 1] [lindex $g 0] [lindex $g 1]
    set D(drv,gm) [list $x0 [lindex $g 1]]
    set g [gvia mnaux b l]
    pvia 2 {*}$g
    pvia 3 {*}$g
    set yga [expr {[lindex $g 1] + 0.0}]
    wire metal4 0.3 $x0 $yga [lindex $g 0] $yga
    set D(drv,ga) [list $x0 $yga]
    # gf at the flyback's top bar, Metal3 to the left edge
    set g [gvia mpfly t l]
    pvia 2 {*}$g
    wire metal3 0.3 $x0 [lindex $g 1] [lindex $g 0] [lindex $g 1]
    set D(drv,gf) [list $x0 [lindex $g 1]]

    # coil: resistor top heads and flyback drains on Metal2 plates, stacked to a TopMetal1 plate
    # rmain top head: Metal2 extended up into a 1.2 um plate that also takes the flyback drains
    set cy1 [expr {$D(rmain,ht) - 0.2}]
    set cy2 [expr {$D(mpfly,yb) - 0.2}]
    rect metal2 $D(rmain,x1) $cy1 $D(rmain,x2) $cy2
    drop mpfly d [expr {$cy2 - 0.2}] 0.26
    stack 2 6 [expr {$D(rmain,x1) + 0.1}] [expr {$cy1 + 0.4}] [expr {$D(rmain,x2) - 0.1}] [expr {$cy2 - 0.1}]
    set ay1 [expr {$D(raux,ht) - 0.2}]
    set ay2 [expr {$ay1 + 1.5}]
    rect metal2 $D(raux,x1) $ay1 $D(raux,x2) $ay2
    stack 2 6 [expr {$D(raux,x1) + 0.1}] [expr {$ay1 + 0.4}] [expr {$D(raux,x2) - 0.1}] [expr {$ay2 - 0.1}]
    rect metal6 $x0 [expr {$ay1 - 0.1}] [expr {$x0 + $W}] [expr {$cy2 + 0.2}]
    set D(drv,coil) [list [expr {$x0 + $W - 1.0}] [expr {$ay1 - 0.1}] [expr {$x0 + $W}] [expr {$cy2 + 0.2}]]

    # vdd rail above the flyback, ties in the n-well, TopMetal1 plate over a stack on the sources
    set vy1 [expr {$D(mpfly,yt) + 0.8}]
    set vy2 [expr {$vy1 + 2.4}]
    rail ntap $x0 $vy1 [expr {$x0 + $W}] $vy2
    drop mpfly s [expr {$vy1 + 1.2}] 0.26
    # source plate over the flyback, Metal2 as wide as the device (7.4 um: 15 mA)
    rect metal2 [expr {[lindex $D(mpfly,cols) 0] - 0.15}] [expr {$D(mpfly,yt) + 0.25}] \
        [expr {[lindex $D(mpfly,cols) end] + 0.15}] [expr {$vy1 + 0.5}]
    rect nwell [expr {$x0}] [expr {$D(mpfly,yb) - 0.5}] [expr {$x0 + $W}] [expr {$vy2 + 0.1}]
    stack 2 6 [expr {$x0 + 0.5}] [expr {$vy1 + 0.3}] [expr {$x0 + $W - 0.5}] [expr {$vy2 - 0.3}]
    rect metal6 $x0 $vy1 [expr {$x0 + $W}] $vy2
    set D(drv,vdd) [list [expr {$x0 + $W - 1.0}] [expr {$vy1}] [expr {$x0 + $W}] [expr {$vy2}]]
    # vss: stack on the rail under both NMOS
    stack 2 6 [expr {$x0 + 0.5}] [expr {$y0 + 0.3}] [expr {$x0 + $W - 0.5}] [expr {$y0 + 2.1}]
    rect metal6 $x0 $y0 [expr {$x0 + $W}] [expr {$y0 + 2.4}]
    set D(drv,vss) [list [expr {$x0 + $W - 1.0}] $y0 [expr {$x0 + $W}] [expr {$y0 + 2.4}]]
    set D(drv,w) $W
    set D(drv,h) [expr {$vy2 - $y0}]
}

# ---------------------------------------------------------------------------------------------
# BLOCK tx_pgc: edge delay, trimmed wait node, NAND pulse former
# ---------------------------------------------------------------------------------------------
# Inputs t1, t0 at the left edge; trig at its track's left end; pc at the right edge.

proc pgc {x0 y0 {xright ""}} {
    global B D
    # device groups, left to right: {PMOS} {NMOS}, each name finger-width l fingers [gap].
    # Ordered so that a1, start, pc_b and pc, which set the pulse, stay short: the wait branch
    # (stop inverter, trim capacitors, wait inverter) sits left of the input inverter.
    set groups {
        {{{c_mp_s 1.8 0.13 1}} {{c_mn_s 0.9 0.13 1}}}
        {{{c_mp_k0 1.15 0.27 1} {c_mp_k1 2.3 0.27 1}} {}}
        {{{c_mp_w 1.1 0.13 1}} {{c_mn_w 0.6 0.13 1}}}
        {{{c_mp_a1 1.6 0.13 1}} {{c_mn_a1 0.8 0.13 1}}}
        {{{c_mp_a2 1.8 0.13 1}} {{c_mn_a2 0.9 0.13 1}}}
        {{{c_mp_na 0.9 0.13 1} {c_mp_nb 1.8 0.13 1}} {{c_mn_na 1.8 0.13 1} {c_mn_nb 1.8 0.13 1}}}
        {{{c_mp_o 2.7 0.13 1}} {{c_mn_o 1.2 0.13 1}}}
    }
    # right-aligned at xright when given, so that pc leaves next to the gate logic
    if {$xright ne ""} {set x0 [expr {$xright - 1.0 - [groups 0 $groups 0] - 1.5}]}
    frame $x0 0 $y0 1.8 5 2.7 pgc "" 0.8
    set B(x1) [expr {[groups [expr {$x0 + 1.5}] $groups] + 1.0}]
    rails
    sources c_mn_a1 c_mn_a2 c_mn_w c_mn_s c_mn_nb c_mn_o
    sources c_mp_a1 c_mp_a2 c_mp_w c_mp_s c_mp_na c_mp_nb c_mp_o

    set xl $x0
    set xr $B(x1)
    net trig 0 c_mp_a1.g c_mn_a1.g
    net start 0 c_mp_a2.d c_mn_a2.d c_mp_na.g c_mn_na.g
    net pc 0 c_mp_o.d c_mn_o.d >$xr
    net t0 1 <$xl c_mp_k0.d c_mp_k0.s
    net a1 1 c_mp_a1.d c_mn_a1.d c_mp_a2.g c_mn_a2.g c_mp_w.g c_mn_w.g
    net t1 2 <$xl c_mp_k1.d c_mp_k1.s
    net na 2 c_mn_na.s c_mn_nb.d
    net wait 3 c_mp_w.d c_mn_w.d c_mp_k0.g c_mp_k1.g c_mp_s.g c_mn_s.g
    net pc_b 3 c_mp_na.d c_mp_nb.d c_mn_na.d c_mp_o.g c_mn_o.g
    net stop_b 4 c_mp_s.d c_mn_s.d c_mp_nb.g c_mn_nb.g
    endblock
}

# ---------------------------------------------------------------------------------------------
# BLOCK tx_xorbuf: start and stop latches and chains, pulse gate, gm gf ga drivers
# ---------------------------------------------------------------------------------------------
# Inputs pc and aux_en at the left edge, pr at its track's right end; gm, gf, ga at the right
# edge, all on Metal3 tracks.

proc xorbuf {x0 y0 {ytop ""}} {
    global B D
    # device groups, left to right: {PMOS} {NMOS}, each name finger-width l fingers [gap].
    # The latches set the cycle time at slow corners, so their nodes stay short: the stop
    # inverter, stop latch, start latch, start inverter and its loads sit side by side.
    set groups {
        {{{MPPCIN 0.9 0.13 1}} {{MNPCIN 1.0 0.13 1}}}
        {{{MPSTOP 7.0 0.13 1}} {{MNSTOP 3.5 0.13 1}}}
        {{{MPSTOPCLEAR 1.0 0.13 1} {MPHOLDSTOP 0.15 2 1}} {{MNSTOPA 2.6 0.13 1} {MNSTOPB 2.6 0.13 1}}}
        {{{MPCLEAR 1.0 0.13 1} {MPHOLD 0.15 2 1}} {{MNSET 1.5 0.13 1}}}
        {{{MPSTART 2.4 0.13 1}} {{MNSTART 1.2 0.13 1}}}
        {{{MPSTART1 7.0 0.13 1}} {{MNSTART1 3.5 0.13 1}}}
        {{{MPPRCLEAR 1.0 0.13 1} {MPHOLDPR 0.15 2 1}} {{MNPRSET 1.5 0.13 1}}}
        {{{MPBLOCKA 0.6 0.13 1} {MPBLOCKB 0.6 0.13 1}} {{MNBLOCKA 0.6 0.13 1} {MNBLOCKB 0.6 0.13 1}}}
        {{{MPSTART2 4.0 0.13 4}} {{MNSTART2 4.0 0.13 2}}}
        {{{MPSTOP1 4.0 0.13 4}} {{MNSTOP1 4.0 0.13 2}}}
        {{{MPPULSEA 6.5 0.13 4} {MPPULSEB 6.5 0.13 4}} {{MNPULSEA 6.5 0.13 4} {MNPULSEB 6.5 0.13 4}}}
        {{{MPGM 4.0 0.13 4} {MPGF 4.0 0.13 8}} {{MNGM 4.0 0.13 2} {MNGF 4.0 0.13 4 2.22}}}
        {{{MPGABLOCK 4.67 0.13 3} {MPGA 4.67 0.13 3}} {{MNGA 5.0 0.13 1} {MNGABLOCK 5.0 0.13 1}}}
    }
    set k 8
    frame $x0 0 $y0 6.5 $k 7.0 xorbuf $ytop 0.8
    set B(x1) [expr {[groups [expr {$x0 + 1.5}] $groups] + 1.0}]
    rails
    sources MNPCIN MNSET MNSTART MNSTART1 MNSTART2 MNSTOPB MNSTOP MNSTOP1 MNPRSET MNBLOCKB \
        MNPULSEB MNGM MNGF MNGA MNGABLOCK
    sources MPPCIN MPCLEAR MPHOLD MPSTART MPSTART1 MPSTART2 MPSTOPCLEAR MPHOLDSTOP MPSTOP \
        MPSTOP1 MPPRCLEAR MPHOLDPR MPBLOCKA MPBLOCKB MPPULSEA MPPULSEB MPGM MPGF MPGABLOCK
    foreach dev {MPHOLD MPHOLDSTOP MPHOLDPR} {gate_vss $dev}

    set xl $x0
    set xr $B(x1)
    # static aux_en on track 4 shields start (5) from stop_b (3)
    net stop_stack 0 MNSTOPA.s MNSTOPB.d
    net start_1 0 MPSTART1.d MNSTART1.d MPSTART2.g MNSTART2.g
    net pulse_stack 0 MNPULSEA.s MNPULSEB.d
    net gm 0 MPGM.d MNGM.d >$xr
    net pc 1 <$xl MNPCIN.g MPPCIN.g MNSET.g
    net aux_block_stack 1 MNBLOCKA.s MNBLOCKB.d
    net gf 1 MPGF.d MNGF.d >$xr
    net pc_b 2 MPPCIN.d MNPCIN.d MNSTOPA.g
    net start_b 2 MPCLEAR.d MPHOLD.d MNSET.d MPSTART.g MNSTART.g
    net pr_seen_b 2 MPPRCLEAR.d MPHOLDPR.d MNPRSET.d MPBLOCKA.g MNBLOCKA.g
    net stop_1 2 MPSTOP1.d MNSTOP1.d MPPULSEA.g MNPULSEA.g
    net stop_b 3 MPCLEAR.g MPSTOPCLEAR.d MPHOLDSTOP.d MNSTOPA.d MPSTOP.g MNSTOP.g
    net start_2 3 MPSTART2.d MNSTART2.d MPPULSEB.g MNPULSEB.g
    net aux_en 4 <$xl MPBLOCKB.g MNBLOCKB.g
    net pulse_b 4 MPPULSEA.d MPPULSEB.d MNPULSEA.d MPGM.g MNGM.g MPGF.g MNGF.g MPGA.gr MNGA.g
    net start 5 MPSTART.d MNSTART.d MPSTART1.g MNSTART1.g MPSTOPCLEAR.g MNSTOPB.g MPPRCLEAR.g
    net aux_block 5 MPBLOCKA.d MPBLOCKB.d MNBLOCKA.d MPGABLOCK.g MNGABLOCK.gr
    net stop 6 MPSTOP.d MNSTOP.d MPSTOP1.g MNSTOP1.g
    net ga 6 MPGA.d MNGA.d MNGABLOCK.d >$xr
    net pr 7 MNPRSET.gr
    net ga_stack 7 MPGABLOCK.d MPGA.s
    endblock
}

# ---------------------------------------------------------------------------------------------
# BLOCK tx_pgr: ratioed detector, hysteresis, enable inverters, NAND pulse former
# ---------------------------------------------------------------------------------------------
# Matching: mn_hold is split in two halves either side of mn_hyst, with mp_flip over their
# centre, so the fight sees one centroid. mp_follow sits in its own n-well, tied to bias.
# Input bias at the left edge, trig at its track's left end; pr at the right edge.

proc pgr {x0 y0 ytop} {
    global B D
    # device groups, left to right: {PMOS} {NMOS}, each name finger-width l fingers [gap]
    set groups {
        {{{r_mp_follow 2.0 1.0 1}} {}}
        {{{r_mp_flip 0.3 0.4 1 6.61}} {{r_mn_hold_a 0.71 1.0 1} {r_mn_hyst 0.15 6.0 1} {r_mn_hold_b 0.71 1.0 1}}}
        {{} {{r_mn_hyst_sw 0.15 0.13 1}}}
        {{{r_mp_s1 0.15 0.5 1}} {{r_mn_s1 0.15 0.5 1}}}
        {{{r_mp_s2 0.3 0.13 1}} {{r_mn_s2 0.15 0.13 1}}}
        {{{r_mp_na 0.3 0.13 1} {r_mp_nb 0.3 0.13 1}} {{r_mn_na 0.8 0.13 1} {r_mn_nb 0.8 0.13 1}}}
        {{{r_mp_o 1.6 0.13 1}} {{r_mn_o 0.4 0.13 1}}}
    }
    frame $x0 0 $y0 0.8 5 2.0 pgr $ytop
    set B(x1) [expr {[groups [expr {$x0 + 1.5}] $groups] + 1.0}]
    # mp_follow's own n-well, its tie strip right of the source column and joined to it on
    # Metal1; the block's n-well starts 1 um further right
    set xs [lindex [cols r_mp_follow s] 0]
    set xf1 [expr {[lindex $D(r_mp_follow,cols) 0] - 0.8}]
    set xf2 [expr {$xs + 1.85}]
    set B(nwx) [expr {$xf2 + 1.0}]
    if {[lindex $D(r_mp_flip,cols) 0] - 0.8 < $B(nwx)} {error "pgr: mp_flip inside mp_follow's well"}
    rect nwell $xf1 [expr {$D(r_mp_follow,yb) - 0.5}] $xf2 [expr {$D(r_mp_follow,yt) + 0.5}]
    ntap [expr {$xs + 0.55}] $D(r_mp_follow,yb) [expr {$xs + 1.55}] $D(r_mp_follow,yt)
    wire metal1 0.3 $xs $D(r_mp_follow,y) [expr {$xs + 0.7}] $D(r_mp_follow,y)
    rails
    sources r_mn_hold_a r_mn_hold_b r_mn_hyst_sw r_mn_s1 r_mn_s2 r_mn_nb r_mn_o
    sources r_mp_flip r_mp_s1 r_mp_s2 r_mp_na r_mp_nb r_mp_o
    foreach dev {r_mp_follow r_mp_flip} {gate_vss $dev}
    col_vss r_mp_follow d
    set yr [expr {$B(y0) + 0.7}]
    foreach layer {metal3 metal4} {
        rect $layer [expr {$D(r_mp_follow,gl) - 0.2}] [expr {$yr - 0.2}] \
            [expr {[lindex [cols r_mp_follow d] 0] + 0.2}] [expr {$yr + 0.2}]
    }

    set xl $x0
    set xr $B(x1)
    net trig 0 r_mp_na.g r_mn_na.g
    net pr 0 r_mp_o.d r_mn_o.d >$xr
    net bias 1 <$xl r_mp_follow.s r_mn_hold_a.g r_mn_hyst.g r_mn_hold_b.g
    net en 1 r_mp_s2.d r_mn_s2.d r_mp_nb.g r_mn_nb.g
    net x 2 r_mp_flip.d r_mn_hold_a.d r_mn_hyst.d r_mn_hold_b.d r_mp_s1.g r_mn_s1.g
    net hyst 3 r_mn_hyst.s r_mn_hyst_sw.d
    net pr_b 4 r_mp_na.d r_mp_nb.d r_mn_na.d r_mp_o.g r_mn_o.g
    net en_b 4 r_mp_s1.d r_mn_s1.d r_mn_hyst_sw.g r_mp_s2.g r_mn_s2.g
    net na 3 r_mn_na.s r_mn_nb.d
    endblock
}

# BIAS DIVIDER of tx_pgr: rh_bias (rhigh 0.5 x 30) from vdd to bias_mid, rp_bias (rppd 0.5 x 150)
# from bias_mid to bias, as equal 15 um bars in series: rppd | rh rh | rppd, common-centroid about
# the rhigh pair, with a shorted rppd dummy at each end. Bars are vertical; ports vdd (rh1 top)
# and bias (rp10 top). The extra heads add 9 x 140 ohm to rp_bias and 320 ohm to rh_bias.
proc pgr_div {x0 y0} {
    global D
    set l 15.0
    set w 0.5
    # bar, pitch from the bar before
    set bars {
        {r_dum_l 1.0} {r_rp1 1.1} {r_rp2 1.1} {r_rp3 1.1} {r_rp4 1.1} {r_rp5 1.1}
        {r_rh1 1.5} {r_rh2 1.1}
        {r_rp6 1.5} {r_rp7 1.1} {r_rp8 1.1} {r_rp9 1.1} {r_rp10 1.1} {r_dum_r 1.1}
    }
    set yc [expr {$y0 + 2.6 + $l / 2.0 + 0.43}]
    set x $x0
    foreach b $bars {
        lassign $b name pitch
        set x [expr {$x + $pitch}]
        res $name [expr {[string match r_rh* $name] ? "rhigh" : "rppd"}] $x $yc $w $l
    }
    # EXTBlock over each group (the kit's deck types a resistor by its EXTBlock region), and on
    # rhigh an nSD identical to the pSD that Magic writes over the pair (Rhi.b)
    set hh [expr {$l / 2.0 + 0.43 + 0.18}]
    foreach {g a b layers} {l r_dum_l r_rp5 111  h r_rh1 r_rh2 {111 7}  r r_rp6 r_dum_r 111} {
        set xa [expr {$D($a,x) - 0.43}]
        set xb [expr {$D($b,x) + 0.43}]
        extblock r_div$g [expr {($xa + $xb) / 2}] $yc [expr {($xb - $xa) / 2}] $hh $layers
    }
    set yt $D(r_rp1,ht)
    set yb $D(r_rp1,hb)
    # series chain on Metal2 at the heads
    foreach {a b side} {r_rh1 r_rh2 hb  r_rp5 r_rp4 hb  r_rp4 r_rp3 ht  r_rp3 r_rp2 hb  r_rp2 r_rp1 ht
                        r_rp6 r_rp7 ht  r_rp7 r_rp8 hb  r_rp8 r_rp9 ht  r_rp9 r_rp10 hb} {
        wire metal2 0.37 $D($a,x) $D($a,$side) $D($b,x) $D($b,$side)
    }
    # bias_mid over rh1's head, and rp1 to rp6 under the array, on Metal3
    foreach {a b side dy} {r_rh2 r_rp5 ht 0.6  r_rp1 r_rp6 hb -0.6} {
        set y [expr {$D($a,$side) + $dy}]
        foreach n [list $a $b] {
            wire metal2 0.3 $D($n,x) $D($n,$side) $D($n,x) $y
            pvia 2 $D($n,x) $y
        }
        wire metal3 0.3 $D($a,x) $y $D($b,x) $y
    }
    # dummies: both heads to the vss rail
    foreach n {r_dum_l r_dum_r} dx {-0.6 0.6} {
        set xs [expr {$D($n,x) + $dx}]
        wire metal2 0.3 $D($n,x) $D($n,ht) $xs $D($n,ht)
        wire metal2 0.3 $xs $D($n,ht) $xs [expr {$y0 + 0.7}]
        wire metal2 0.3 $D($n,x) $D($n,hb) $D($n,x) [expr {$y0 + 0.7}]
    }
    rail ptap $x0 $y0 [expr {$D(r_dum_r,x) + 1.5}] [expr {$y0 + 1.4}]
    set D(div,x1) [expr {$D(r_dum_r,x) + 1.5}]
    set D(div,vdd) [list $D(r_rh1,x) $D(r_rh1,ht)]
    set D(div,bias) [list $D(r_rp10,x) $D(r_rp10,ht)]
}

# a source or drain column tied to vss: stack to Metal4 at the device centre, Metal4 to the rail
proc col_vss {dev kind} {
    global B D
    foreach x [cols $dev $kind] {
        set y $D($dev,y)
        pvia 2 $x $y
        pvia 3 $x $y
        set yr [expr {$B(y0) + 0.7}]
        wire metal4 0.3 $x $y $x $yr
        pvia 3 $x $yr
        pvia 2 $x $yr
    }
}

# ---------------------------------------------------------------------------------------------
# TOP
# ---------------------------------------------------------------------------------------------

# divider to its block: vdd riser on Metal4 to the vdd rail, bias on Metal3/Metal2 to the port
proc div_connect {yvdd} {
    global D P
    lassign $D(div,vdd) x y
    pvia 2 $x $y
    pvia 3 $x $y
    wire metal4 0.3 $x $y $x $yvdd
    pvia 3 $x $yvdd
    pvia 2 $x $yvdd
    lassign $D(div,bias) x y
    lassign $P(pgr,bias) xp yp
    wire metal2 0.3 $x $y $x $yp
    pvia 2 $x $yp
    wire metal3 0.3 $x $yp $xp $yp
}

# a block port on its Metal3 track, carried to x on Metal3, then on Metal4 to y, where it goes
# back to Metal3 unless end is m4
proc jog {block port x y {end m3}} {
    global P
    lassign $P($block,$port) xp yp
    wire metal3 0.3 $xp $yp $x $yp
    pvia 3 $x $yp
    wire metal4 0.3 $x $yp $x $y
    if {$end eq "m3"} {pvia 3 $x $y}
}

proc block_pins {block names} {
    global P
    foreach n $names {
        lassign $P($block,$n) x y
        pin $n metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

if {$top eq "tx_core"} {
    set yvdd 25.8     ;# top of the vdd rail, all blocks
    # DIVIDER, INPUT GAP, PULSE GENERATORS, GATE LOGIC, DRIVER
    pgr_div 0 0
    set xg1 $D(div,x1)
    set xt1 [expr {$xg1 + 1.3}]
    set xt0 [expr {$xg1 + 2.0}]
    set xtr [expr {$xg1 + 2.7}]
    set xa [expr {$xg1 + 3.4}]
    pgr $xa 14.2 $yvdd
    pgc $xa 0 $D(pgr,x1)
    set xtrig [expr {min([lindex $P(pgc,trig,track) 0], [lindex $P(pgr,trig,track) 0]) - 0.7}]
    set xg2 [expr {max($D(pgc,x1), $D(pgr,x1))}]
    set xpc [expr {$xg2 + 0.6}]
    set xpr [expr {$xg2 + 1.3}]
    set xae [expr {$xg2 + 2.0}]
    xorbuf [expr {$xg2 + 2.6}] 0 $yvdd
    set xg3 $D(xorbuf,x1)
    set xgm [expr {$xg3 + 0.6}]
    set xga [expr {$xg3 + 1.3}]
    set xgf [expr {$xg3 + 2.0}]
    set xd [expr {$xg3 + 2.6}]
    drv $xd 0
    set xe [expr {$xd + $D(drv,w)}]

    # SUPPLIES: rails along the bottom and top, Metal4 straps to the pulse generators' inner
    # rails, TopMetal1 plates over both rails
    rail ptap 0 0 $xd 1.4
    rect metal1 0 [expr {$yvdd - 1.4}] $xd $yvdd
    rect metal2 0 [expr {$yvdd - 1.4}] $xd $yvdd
    set xs [expr {$xa + 3.0}]
    stack 2 4 [expr {$xs - 0.5}] 0.3 [expr {$xs + 0.5}] 1.1
    stack 2 4 [expr {$xs - 0.5}] [expr {$D(pgr,y0) + 0.3}] [expr {$xs + 0.5}] [expr {$D(pgr,y0) + 1.1}]
    wire metal4 1.1 $xs 0.7 $xs [expr {$D(pgr,y0) + 0.7}]
    set xs [expr {$D(pgc,x1) - 1.5}]
    stack 2 4 [expr {$xs - 0.5}] [expr {$D(pgc,yv) + 0.3}] [expr {$xs + 0.5}] [expr {$D(pgc,yv) + 1.1}]
    stack 2 4 [expr {$xs - 0.5}] [expr {$yvdd - 1.1}] [expr {$xs + 0.5}] [expr {$yvdd - 0.3}]
    wire metal4 1.1 $xs [expr {$D(pgc,yv) + 0.7}] $xs [expr {$yvdd - 0.7}]
    foreach {x1 x2} [list 0.5 [expr {$xg1 - 0.5}] [expr {$xa + 0.5}] [expr {$xg2 - 2.5}] \
                         [expr {$D(xorbuf,x0) + 0.5}] [expr {$xg3 - 0.5}]] {
        stack 2 6 $x1 0.25 $x2 1.2
    }
    foreach {x1 x2} [list 0.5 [expr {$xg1 - 0.5}] [expr {$xa + 0.5}] [expr {$xtrig - 1.0}] \
                         [expr {$xtrig + 1.0}] [expr {$xg2 - 2.5}] \
                         [expr {$D(xorbuf,x0) + 0.5}] [expr {$xg3 - 0.5}]] {
        stack 2 6 $x1 [expr {$yvdd - 1.2}] $x2 [expr {$yvdd - 0.25}]
    }
    rect metal6 0 0 $xe 2.4
    rect metal6 0 [expr {$yvdd - 2.4}] $xe $yvdd

    # INPUTS: trig at the top edge, on Metal4 straight down to both pulse generators' tracks;
    # t0, t1 on Metal3 at the left edge above the divider; aux_en on Metal5
    div_connect [expr {$yvdd - 0.7}]
    foreach {n x y} [list t0 $xt0 20.8 t1 $xt1 21.6] {
        pin $n metal3 0.15 [expr {$y - 0.15}] 0.45 [expr {$y + 0.15}]
        wire metal3 0.3 0.15 $y $x $y
        pvia 3 $x $y
    }
    jog pgc t0 $xt0 20.8
    jog pgc t1 $xt1 21.6
    foreach b {pgc pgr} {
        lassign $P($b,trig,track) x1 x2 y
        wire metal3 0.3 $xtrig $y $x1 $y
        pvia 3 $xtrig $y
    }
    wire metal4 0.3 $xtrig [lindex $P(pgc,trig,track) 2] $xtrig [expr {$yvdd - 0.15}]
    pin trig metal4 [expr {$xtrig - 0.15}] [expr {$yvdd - 0.3}] [expr {$xtrig + 0.15}] $yvdd
    set y 22.8
    pin aux_en metal5 0.15 [expr {$y - 0.15}] 0.45 [expr {$y + 0.15}]
    wire metal5 0.3 0.15 $y $xae $y
    pvia 4 $xae $y
    jog xorbuf aux_en $xae $y
    # PULSES TO THE GATE LOGIC
    jog pgc pc $xpc [lindex $P(xorbuf,pc) 1]
    wire metal3 0.3 $xpc [lindex $P(xorbuf,pc) 1] {*}$P(xorbuf,pc)
    # pr on Metal5 over the gate logic, down on Metal4 beside its gate
    lassign $P(pgr,pr) x y
    lassign $P(xorbuf,pr,track) x1 x2 ypr
    set xp [expr {$x2 + 0.7}]
    wire metal3 0.3 $x2 $ypr $xp $ypr
    pvia 3 $x $y
    pvia 4 $x $y
    wire metal5 0.3 $x $y $xp $y
    pvia 4 $xp $y
    wire metal4 0.3 $xp $y $xp $ypr
    pvia 3 $xp $ypr
    # GATES TO THE DRIVER
    jog xorbuf gm $xgm [lindex $D(drv,gm) 1]
    jog xorbuf ga $xga [lindex $D(drv,ga) 1] m4
    jog xorbuf gf $xgf [lindex $D(drv,gf) 1]
    wire metal3 0.3 $xgm [lindex $D(drv,gm) 1] {*}$D(drv,gm)
    wire metal4 0.3 $xga [lindex $D(drv,ga) 1] {*}$D(drv,ga)
    wire metal3 0.3 $xgf [lindex $D(drv,gf) 1] {*}$D(drv,gf)

    # OUTPUT AND SUPPLY PINS on TopMetal1 at the right edge
    pin coil metal6 {*}$D(drv,coil)
    pin vdd metal6 [expr {$xe - 2.0}] [expr {$yvdd - 2.4}] $xe $yvdd
    pin vss metal6 [expr {$xe - 2.0}] 0 $xe 2.4
    # INNER NETS for probes, by their flattened schematic names
    foreach {b n} {xorbuf pc xorbuf pr xorbuf gm xorbuf ga xorbuf gf} {
        tag $n metal3 {*}$P($b,$n,tag)
    }
    foreach n {start stop pulse_b} {
        tag xgate_$n metal3 {*}$P(xorbuf,$n,tag)
    }
}

if {$top eq "tx_drv"} {
    drv 0 0
    foreach n {gm ga gf} layer {metal3 metal4 metal3} {
        lassign $D(drv,$n) x y
        pin $n $layer $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
    foreach n {coil vdd vss} {
        pin $n metal6 {*}$D(drv,$n)
    }
}

if {$top eq "tx_pgr"} {
    pgr_div 0 0
    pgr [expr {$D(div,x1) + 3.0}] 14.2 25.8
    rect metal1 0 24.4 $D(pgr,x0) 25.8
    rect metal2 0 24.4 $D(pgr,x0) 25.8
    div_connect 25.1
    wire metal4 1.1 [expr {$D(pgr,x0) + 3.0}] 0.7 [expr {$D(pgr,x0) + 3.0}] 14.9
    set xs [expr {$D(pgr,x0) + 3.0}]
    stack 2 4 [expr {$xs - 0.5}] 0.3 [expr {$xs + 0.5}] 1.1
    stack 2 4 [expr {$xs - 0.5}] 14.5 [expr {$xs + 0.5}] 15.3
    rect metal1 $D(div,x1) 0 [expr {$xs + 1.0}] 1.4
    rect metal2 $D(div,x1) 0 [expr {$xs + 1.0}] 1.4
    block_pins pgr {pr}
    lassign $P(pgr,trig,track) x1 x2 y
    pin trig metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    pin vdd metal2 $B(x0) $B(yv) [expr {$B(x0) + 1.0}] $B(ytop)
    pin vss metal2 0 0 1.0 1.4
}

if {$top eq "tx_pgc"} {
    pgc 0 0
    block_pins pgc {t1 t0 pc}
    lassign $P(pgc,trig,track) x1 x2 y
    pin trig metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    pin vdd metal2 $B(x0) $B(yv) [expr {$B(x0) + 1.0}] $B(ytop)
    pin vss metal2 $B(x0) $B(y0) [expr {$B(x0) + 1.0}] [expr {$B(y0) + 1.4}]
}

if {$top eq "tx_xorbuf"} {
    xorbuf 0 0
    block_pins xorbuf {pc aux_en gm gf ga}
    lassign $P(xorbuf,pr,track) x1 x2 y
    pin pr metal3 [expr {$x2 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    pin vdd metal2 $B(x0) $B(yv) [expr {$B(x0) + 1.0}] $B(ytop)
    pin vss metal2 $B(x0) $B(y0) [expr {$B(x0) + 1.0}] [expr {$B(y0) + 1.4}]
}

select top cell
puts "AREA $top: [box values]"
gds write $outdir/$top.gds
quit -noprompt
