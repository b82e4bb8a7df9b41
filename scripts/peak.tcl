#!/usr/bin/env tclsh
# peak.tcl -- band-limited peak di/dt of a primary current record, in % of FS.
#
# usage: tclsh scripts/peak.tcl FILE FC FS [--skip T]
# FILE: columns t, i_prim [A], uniform step. True di/dt (central difference, mA/ns)
# through one pole at FC Hz (y += a (x - y), a = 1 - exp(-2 pi FC dt)); the peak
# max |y| over t >= T, printed alone as a percentage of FS (mA/ns).
# On error prints nothing on stdout and exits 1.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[catch {
    lassign [::culdi::getopts $argv {skip 0}] opts pos
    if {[llength $pos] != 3} { ::culdi::fail "usage: peak.tcl FILE FC FS \[--skip T\]" }
    lassign $pos file fc fs
    set fc   [::culdi::num FC $fc 1]
    set fs   [::culdi::num FS $fs 1e-12]
    set skip [::culdi::num --skip [dict get $opts skip]]
    set pct  [expr {100.0 * [::culdi::band_peak $file $fc $skip] / $fs}]
    if {![::culdi::finite $pct]} { ::culdi::fail "peak is not finite" }
} msg]} {
    puts stderr "peak: error: $msg"
    exit 1
}
puts [format %.6g $pct]
