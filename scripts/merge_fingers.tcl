#!/usr/bin/env tclsh
# merge_fingers.tcl -- the project's own simulation netlist of a drawn block: Magic's extraction (signoff extract,
# build/extracted/CELL.spice) with each set of parallel transistor fingers written as one kit device, one finger
# multiplied by the count (m).
#
# usage: tclsh scripts/merge_fingers.tcl --in build/extracted/CELL.spice --out build/merged/CELL.spice
#
# Magic extracts every finger of a drawn multi-finger transistor as its own one-finger device; ngspice then evaluates
# the PSP model once a finger, which made the extracted system deck twice as slow as the schematic's. Fingers that
# share their model, gate, body, width, channel length, other parameters and the same pair of source/drain nets (in
# either order) are one transistor, written as one device with the finger's w, ng = 1 and m = the count, and ad, as,
# pd, ps the mean of the fingers' own (each finger's drain and source taken against the merged device's order).
#
# Why m and not ng: PSP multiplies a device by NF x MULT alike (MULT_i = MULT * NF_i), but the kit's card has a term of
# its own in ng: the outer fringe capacitance cfrw = 2e-16 / ng (nmos; 1e-16 / ng pmos; sg13g2_moslv_parm.lib), so a
# device of ng fingers carries one finger's fringe in all. Written as w = the sum and ng = the count (the first form of
# this script) the 80-finger input pair had cgdol 45.6 fF against 77.0 fF as Magic's 80 devices (tt, 0.6 V on gate and
# drain), and the chain's -3 dB frequency came out 12 % (wide) and 16 % (fine) over Magic's netlist at tt. With ng = 1
# the card is evaluated for one finger, exactly as for each of Magic's devices, at every corner and temperature (the
# corner libraries leave cfrw alone, and PSP gives the fringe no temperature term), and m counts the fingers.
# The mean areas and perimeters are exact because PSP's junction (JUNCAP2, swjuncap = 3) is linear in a finger's bottom
# area and in its STI edge PS - W_eff, except where it clips that edge at zero: fingers are therefore also kept apart by
# the side of w on which each perimeter lies (a perimeter within 0.05 um of w, where W_eff - w of the kit's cards,
# under 0.03 um, could clip it, keeps its finger alone), and a finger with as = 0, for which the kit's subcircuit
# computes all four values itself, joins only others of its kind and is written with the four at 0.
# A device that is already multi-finger (ng or m above 1) is copied unchanged. Every other line (the capacitances,
# resistors, capacitors, the subcircuit lines and comments) is copied unchanged, so the merged netlist holds all of
# Magic's capacitance. The merged netlist is what signoff/culdi.toml names as each drawn cell's `extracted` netlist;
# signoff checks that it matches the schematic, and the equiv bench (scripts/equiv.tcl) that its ac response equals
# that of Magic's own. Fails on a missing input, a transistor line without w or l, a size it cannot read, or a netlist
# with no transistor.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog merge_fingers

# Where a perimeter may lie from the finger's width before PSP's clip at zero could act on it (m).
set NEAR 0.05e-6

# The side of w on which a perimeter p lies: above, below, or near (then the finger's own name keeps it apart).
proc side {p w name} {
    if {$p >= $w + $::NEAR} { return above }
    if {$p <= $w - $::NEAR} { return below }
    return "near $name"
}

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {in "" out ""}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set in [dict get $opts in]
    set out [dict get $opts out]
    if {$in eq "" || $out eq ""} { ::culdi::fail "--in and --out are needed" }
    if {![file exists $in]} { ::culdi::fail "$in: missing" }
    set fh [open $in]; set text [read $fh]; close $fh

    set body {}     ;# output lines, with a placeholder {MOS key} where a merged device goes
    set keys {}     ;# merged devices in order of first appearance
    set nfin 0
    set ncopied 0
    foreach l [::culdi::spice_lines $text] {
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] >= 6 && [string match -nocase x* [lindex $f 0]]
            && [regexp {^sg13_(lv|hv)_[np]mos$} [lindex $f 5]]} {
            lassign $f name d g s b model
            set p {}
            foreach kv [lrange $f 6 end] {
                if {![regexp {^([A-Za-z_]+)=(\S+)$} $kv -> k v]} { ::culdi::fail "$in: $name: cannot read '$kv'" }
                dict set p [string tolower $k] $v
            }
            foreach k {w l} {
                if {![dict exists $p $k]} { ::culdi::fail "$in: $name has no $k" }
            }
            set w [::culdi::num "$name w" [dict get $p w] 0]
            set ln [::culdi::num "$name l" [dict get $p l] 0]
            set ng [expr {[dict exists $p ng] ? [::culdi::num "$name ng" [dict get $p ng] 1] : 1}]
            set m [expr {[dict exists $p m] ? [::culdi::num "$name m" [dict get $p m] 1] : 1}]
            if {$ng != 1 || $m != 1} {
                # already more than one finger: the card's terms in ng are its own; left as it is
                lappend body [list LINE $l]
                incr ncopied
                continue
            }
            set ad [expr {[dict exists $p ad] ? [::culdi::num "$name ad" [dict get $p ad] 0] : 0.0}]
            set as [expr {[dict exists $p as] ? [::culdi::num "$name as" [dict get $p as] 0] : 0.0}]
            set pd [expr {[dict exists $p pd] ? [::culdi::num "$name pd" [dict get $p pd] 0] : 0.0}]
            set ps [expr {[dict exists $p ps] ? [::culdi::num "$name ps" [dict get $p ps] 0] : 0.0}]
            # as = 0: the kit's subcircuit computes as, ad, ps and pd for the finger (its "as <= 1e-50" branch)
            set own [expr {$as <= 1e-50}]
            if {$own} { lassign {0.0 0.0 0.0 0.0} ad as pd ps }
            # source and drain in a fixed order, so that a finger drawn the other way round joins its neighbours
            if {[string compare $d $s] > 0} {
                set a $s; set c $d
                lassign [list $as $ad $ps $pd] ad as pd ps
            } else {
                set a $d; set c $s
            }
            set rest {}
            foreach {k v} $p {
                if {$k ni {w l ng m ad as pd ps}} { lappend rest "$k=$v" }
            }
            set edges [expr {$own ? "kit" : [list [side $pd $w $name] [side $ps $w $name]]}]
            set key [list $model $a $g $c $b [format %.6g $w] [format %.6g $ln] $rest $edges]
            if {![info exists N($key)]} {
                set N($key) 0; set AD($key) 0.0; set AS($key) 0.0; set PD($key) 0.0; set PS($key) 0.0
                lappend keys $key
                lappend body [list MOS $key]
            }
            incr N($key)
            set AD($key) [expr {$AD($key) + $ad}]
            set AS($key) [expr {$AS($key) + $as}]
            set PD($key) [expr {$PD($key) + $pd}]
            set PS($key) [expr {$PS($key) + $ps}]
            incr nfin
        } else {
            lappend body [list LINE $l]
        }
    }
    if {$nfin + $ncopied == 0} { ::culdi::fail "$in: no transistor" }
    set o [list "* written by scripts/merge_fingers.tcl from $in: $nfin transistor fingers merged into\
[llength $keys] devices of one finger each with m = the count; all other lines as Magic wrote them"]
    set i 0
    foreach item $body {
        lassign $item kind v
        if {$kind eq "LINE"} { lappend o $v; continue }
        lassign $v model a g c b w ln rest
        set n $N($v)
        lappend o [format "XM%d %s %s %s %s %s w=%s l=%s ng=1 m=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g%s" \
                       [incr i] $a $g $c $b $model $w $ln $n \
                       [expr {$AD($v) / $n}] [expr {$AS($v) / $n}] [expr {$PD($v) / $n}] [expr {$PS($v) / $n}] \
                       [expr {[llength $rest] ? " [join $rest]" : ""}]]
    }
    file mkdir [file dirname $out]
    set fh [open $out w]; puts $fh [join $o \n]; close $fh
    puts "merge_fingers: $in: $nfin fingers into [llength $keys] devices, $ncopied multi-finger devices copied, $out"
}]} { ::culdi::finish }
::culdi::finish
