# Parallel fingers of the extracted tx_core as one instance each, for the benches.
# Magic extracts every finger of a multi-finger device as a MOS of its own: the drivers, the
# follower and reference stacks of tx_pgr come out as 274 instances where the schematic has 91, and
# each costs one PSP evaluation at every Newton step. Fingers of one subcircuit with the same gate,
# bulk, model, width and length whose drain and source join the same two nets are written here as
# one instance with m = the finger count, and each junction area and perimeter as the fingers' mean
# on that side, so that m times it is their sum. Capacitors and all other lines pass unchanged.
#
# m and not ng: with as given, the kit's sg13_lv subcircuits pass as, ad, ps and pd to PSP as they
# are, and PSP reads them per finger when nf > 1, so ng would change the junction charge (6 % of
# the link's transmit energy). m copies share one mismatch draw; delvto and factuo still scale as
# 1/sqrt(m w l), as for the fingers' mean, and only the 3 nm dw and dl terms stay unscaled, as in
# the schematic's own multi-finger devices.
#
# Usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice

proc value {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number suffix]} {
        return [expr {$number * ($suffix eq "" ? 1 : $scale($suffix))}]
    }
    error "merge_fingers: cannot read the value '$text'"
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    exit 2
}
lassign $argv in out
set channel [open $in r]
set lines [split [read $channel] \n]
close $channel

set order {}
set fingers 0
set cell ""
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match +* $line]} {
        error "merge_fingers: continuation lines are not read: $line"
    }
    if {[string match -nocase .subckt [lindex $fields 0]]} {
        set cell [lindex $fields 1]
    }
    set is_mos [expr {[llength $fields] >= 6 && [string match -nocase x* [lindex $fields 0]]
        && [regexp {^sg13_(lv|hv)_(n|p)mos$} [lindex $fields 5]]}]
    if {!$is_mos} {
        lappend order [list line $line]
        continue
    }
    lassign $fields name d g s b model
    set p [dict create ng 1 m 1]
    foreach pair [lrange $fields 6 end] {
        lassign [split $pair =] key val
        dict set p $key $val
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $p $key]} {
            error "merge_fingers: $name has no $key"
        }
    }
    if {[dict get $p m] != 1 || [dict get $p ng] != 1} {
        error "merge_fingers: $name is already multiplied (m or ng)"
    }
    incr fingers
    set key [list $cell [lsort [list $d $s]] $g $b $model [dict get $p w] [dict get $p l]]
    if {![info exists device($key)]} {
        lappend order [list device $key]
        set device($key) [dict create name $name d $d s $s g $g b $b model $model \
            w [dict get $p w] l [dict get $p l] m 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }
    # a finger turned round has its drain on the merged device's source side
    set turned [expr {$d ne [dict get $device($key) d]}]
    dict incr device($key) m
    foreach {own other} {ad as pd ps as ad ps pd} {
        set to [expr {$turned ? $other : $own}]
        dict set device($key) $to [expr {[dict get $device($key) $to] + [value [dict get $p $own]]}]
    }
}

set channel [open $out w]
set merged 0
foreach item $order {
    lassign $item kind body
    if {$kind eq "line"} {
        if {[string match {\* tx_core, extracted by Magic*} $body]} {
            set body "$body; parallel fingers merged by scripts/merge_fingers.tcl"
        }
        puts $channel $body
        continue
    }
    incr merged
    set m $device($body)
    set n [dict get $m m]
    puts $channel [format "%s %s %s %s %s %s w=%s l=%s m=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu pre_layout=0" \
        [dict get $m name] [dict get $m d] [dict get $m g] [dict get $m s] [dict get $m b] \
        [dict get $m model] [dict get $m w] [dict get $m l] $n \
        [expr {[dict get $m ad] / $n * 1e12}] [expr {[dict get $m as] / $n * 1e12}] \
        [expr {[dict get $m pd] / $n * 1e6}] [expr {[dict get $m ps] / $n * 1e6}]]
}
close $channel
puts "merge_fingers: $fingers MOS fingers written as $merged instances"
