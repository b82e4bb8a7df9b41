#!/usr/bin/env tclsh
# bw.tcl -- the -3 dB frequency (Hz) of one ac file, as post_ac.tcl measures it.
#
# usage: tclsh scripts/bw.tcl FILE
# For an ngspice deck:  set fc = `tclsh scripts/bw.tcl ac.txt`
# Prints the frequency alone; on error prints nothing on stdout and exits 1.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {[catch {
    if {[llength $argv] != 1} { ::culdi::fail "usage: bw.tcl FILE" }
    set f3 [dict get [::culdi::ac_figures [lindex $argv 0]] f3db]
    if {![::culdi::finite $f3]} { ::culdi::fail "no finite -3 dB frequency" }
} msg]} {
    puts stderr "bw: error: $msg"
    exit 1
}
puts [format %.6e $f3]
