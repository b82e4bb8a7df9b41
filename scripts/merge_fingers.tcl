#!/usr/bin/env tclsh
# merge_fingers.tcl -- the project's own simulation netlist of a drawn block: Magic's extraction (signoff extract,
# build/extracted/CELL.spice) with each set of parallel transistor fingers written as one multi-finger device.
#
# usage: tclsh scripts/merge_fingers.tcl --in build/extracted/CELL.spice --out build/merged/CELL.spice
#
# Magic extracts every finger of a drawn multi-finger transistor as its own device; ngspice then evaluates the PSP
# model once a finger, which made the extracted system deck twice as slow as the schematic's. Fingers that share
# their model, gate, body, channel length and the same pair of source/drain nets (in either order) are one
# transistor: they are written as one device with w the sum of the fingers' widths, ng their count, and ad, as, pd,
# ps the sums of the fingers' own (each finger's drain and source taken against the merged device's order). Every
# other line (the capacitances, resistors, capacitors, the subcircuit lines and comments) is copied unchanged, so
# the merged netlist holds all of Magic's capacitance. The merged netlist is what signoff/culdi.toml names as each
# drawn cell's `extracted` netlist; signoff checks that it matches the schematic.
# Fails on a missing input, a transistor line without w or l, a size it cannot read, or a netlist with no
# transistor.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog merge_fingers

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
            set ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
            set m [expr {[dict exists $p m] ? [dict get $p m] : 1}]
            if {$m != 1} { ::culdi::fail "$in: $name has m=$m" }
            # source and drain in a fixed order, so that a finger drawn the other way round joins its neighbours
            if {[string compare $d $s] > 0} {
                set a $s; set c $d; set swap 1
            } else {
                set a $d; set c $s; set swap 0
            }
            set rest {}
            foreach {k v} $p {
                if {$k ni {w l ng m ad as pd ps}} { lappend rest "$k=$v" }
            }
            set key [list $model $a $g $c $b [format %.4g $ln] $rest]
            if {![info exists W($key)]} {
                set W($key) 0.0; set N($key) 0; set AD($key) 0.0; set AS($key) 0.0; set PD($key) 0.0; set PS($key) 0.0
                lappend keys $key
                lappend body [list MOS $key]
            }
            set W($key) [expr {$W($key) + $w}]
            incr N($key) $ng
            set ad [expr {[dict exists $p ad] ? [::culdi::num "$name ad" [dict get $p ad] 0] : 0.0}]
            set as [expr {[dict exists $p as] ? [::culdi::num "$name as" [dict get $p as] 0] : 0.0}]
            set pd [expr {[dict exists $p pd] ? [::culdi::num "$name pd" [dict get $p pd] 0] : 0.0}]
            set ps [expr {[dict exists $p ps] ? [::culdi::num "$name ps" [dict get $p ps] 0] : 0.0}]
            if {$swap} {
                lassign [list $as $ad $ps $pd] ad as pd ps
            }
            set AD($key) [expr {$AD($key) + $ad}]
            set AS($key) [expr {$AS($key) + $as}]
            set PD($key) [expr {$PD($key) + $pd}]
            set PS($key) [expr {$PS($key) + $ps}]
            incr nfin
        } else {
            lappend body [list LINE $l]
        }
    }
    if {$nfin == 0} { ::culdi::fail "$in: no transistor" }
    set o [list "* written by scripts/merge_fingers.tcl from $in: $nfin transistor fingers merged into\
[llength $keys] devices; all other lines as Magic wrote them"]
    set i 0
    foreach item $body {
        lassign $item kind v
        if {$kind eq "LINE"} { lappend o $v; continue }
        lassign $v model a g c b ln rest
        lappend o [format "XM%d %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g%s" \
                       [incr i] $a $g $c $b $model $W($v) [format %.6g $ln] $N($v) \
                       $AD($v) $AS($v) $PD($v) $PS($v) [expr {[llength $rest] ? " [join $rest]" : ""}]]
    }
    file mkdir [file dirname $out]
    set fh [open $out w]; puts $fh [join $o \n]; close $fh
    puts "merge_fingers: $in: $nfin fingers into [llength $keys] devices, $out"
}]} { ::culdi::finish }
::culdi::finish
