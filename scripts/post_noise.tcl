#!/usr/bin/env tclsh
# post_noise.tcl -- input-referred noise from the "noise" bench.
#
# Reads noise_totals.txt in the run folder (ngspice "print all" of the noise2 plot
# after "noise v(pin) vsrc dec N 1meg 10g 1": V rms over the band) and ac_wide.txt
# for |H(20 MHz)|. in_wide = onoise_total * 1e3 / |H20| in mA/ns rms.
# A device's contribution is the power sum of its sub-terms (lines device_xxx):
# ngspice 45 prints whole-device lines of OSDI devices (PSP103, r3_cmc) that do not
# match their own sub-terms, while the sub-terms add up to onoise_total.
#
# usage: tclsh scripts/post_noise.tcl [--dir RUNDIR]
# prints: in_wide, in_top1 .. in_top5 (the five largest devices, referred the same
# way), with a note each naming the device and its share of the output noise power.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog post_noise

::culdi::attempt {
    lassign [::culdi::getopts $argv {dir ""}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set dir  [::culdi::rundir $opts]
    set file [file join $dir noise_totals.txt]
    set nz   [::culdi::read_noise $file]
    set m20  [dict get [::culdi::ac_read [file join $dir ac_wide.txt]] m20]
    set total [dict get $nz total]
    set devs  [dict get $nz devices]
    set ptot  [expr {$total * $total}]
    set psum  0.0
    foreach d $devs { set psum [expr {$psum + [lindex $d 1]}] }
    if {$psum > 1.01 * $ptot} {
        ::culdi::fail [format "%s: the devices' noise powers add up to %.4g %% of onoise_total squared (garbled)" \
            $file [expr {100.0 * $psum / $ptot}]]
    }
    if {[llength $devs] < 5} {
        ::culdi::fail "$file: [llength $devs] devices listed, five or more expected"
    }
    if {$psum < 0.99 * $ptot} {
        ::culdi::note [format "the devices listed carry %.2f %% of the output noise power" \
            [expr {100.0 * $psum / $ptot}]]
    }
    set mm [dict get $nz mismatch]
    if {[llength $mm]} {
        ::culdi::note "[llength $mm] whole-device lines disagree with their sub-terms (ngspice OSDI); sub-terms used"
    }
    ::culdi::note [format "onoise_total %.4g V rms, |H20| %.5g mV per mA/ns" $total $m20]
    ::culdi::figure in_wide [expr {$total * 1e3 / $m20}]
    set k 0
    foreach d [lrange $devs 0 4] {
        lassign $d name p
        incr k
        ::culdi::figure in_top$k [expr {sqrt($p) * 1e3 / $m20}]
        ::culdi::note [format "in_top%d is %s, %.2f %% of the output noise power" \
            $k $name [expr {100.0 * $p / $ptot}]]
    }
}
::culdi::finish
