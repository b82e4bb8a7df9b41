#!/usr/bin/env tclsh
# post_ac.tcl -- midband transfer, bandwidth, peaking and flatness in band from the "ac" bench.
#
# Reads ac_wide.txt and ac_fine.txt in the run folder (columns f, re v(pin),
# im v(pin), f, re i_prim, im i_prim). H(f) = V(pin) / (j 2 pi f I_prim) in mV per
# mA/ns. Midband |H20| = |H(20 MHz)|; bandwidth = first frequency above 20 MHz
# where |H| falls to |H20|/sqrt(2), log-log interpolated; none is an error.
# Flatness = the largest | |H(f)|/|H20| - 1 | in % from 1 MHz to 100 MHz (both ends
# interpolated); a sweep that does not cover that band, or is sparser there than
# 20 points a decade, is an error.
#
# usage: tclsh scripts/post_ac.tcl [--dir RUNDIR] [--ranges wide,fine]
# prints: bw_wide_mhz bw_fine_mhz mid_wide mid_fine peaking_wide_db peaking_fine_db
#         flat_wide_pct flat_fine_pct, and with both ranges peaking_db onepole_dev_db
#         flat_pct (the worse of the two)

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog post_ac

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {dir "" ranges "wide fine"}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set dir [::culdi::rundir $opts]
    set ranges [lsort -unique [split [string map {, " "} [dict get $opts ranges]]]]
    set ranges [lsearch -all -inline -not -exact $ranges ""]
    if {[llength $ranges] == 0} { ::culdi::fail "--ranges is empty" }
    foreach r $ranges {
        if {$r ni {wide fine}} { ::culdi::fail "unknown range '$r' (wide, fine)" }
    }
    # Keep the order wide, fine.
    set ranges [lmap r {wide fine} {expr {$r in $ranges ? $r : [continue]}}]
}]} { ::culdi::finish }

# The flatness band (Hz).
set FLAT_LO 1e6
set FLAT_HI 100e6

set res {}
foreach range $ranges {
    ::culdi::attempt {
        set file [file join $dir ac_$range.txt]
        set d [::culdi::ac_figures $file]
        set fl [::culdi::ac_flatness $d $FLAT_LO $FLAT_HI $file]
        ::culdi::figure bw_${range}_mhz [expr {[dict get $d f3db] / 1e6}]
        ::culdi::figure mid_$range [dict get $d h20]
        ::culdi::figure peaking_${range}_db [dict get $d peaking_db]
        ::culdi::figure flat_${range}_pct [dict get $fl flat_pct]
        ::culdi::note [format "%s: one-pole deviation up to f3dB %.4f dB" \
            $range [dict get $d onepole_dev_db]]
        ::culdi::note [format "%s: largest deviation in band %+.3f %% at %.4g MHz" \
            $range [dict get $fl dev_pct] [expr {[dict get $fl f_worst] / 1e6}]]
        dict set res $range [dict merge $d $fl]
    }
}
if {[llength $ranges] == 2 && [dict size $res] == 2} {
    ::culdi::figure peaking_db [expr {max([dict get $res wide peaking_db], [dict get $res fine peaking_db])}]
    ::culdi::figure onepole_dev_db [expr {max([dict get $res wide onepole_dev_db], [dict get $res fine onepole_dev_db])}]
    ::culdi::figure flat_pct [expr {max([dict get $res wide flat_pct], [dict get $res fine flat_pct])}]
}
::culdi::finish
