#!/usr/bin/env tclsh
# replay_record.tcl -- writes the model bench's replay record, tests/cases/model_replay.pwl: a seeded random di/dt
# record as a piecewise-linear primary current (the generator of a committed file; run it again to remake the file).
#
# The record, on a --step grid (40 ps: 12.5 points a period at the band's 2 GHz, and a third of the transistors'
# simulation time on a 20 ps grid, whose every point is a breakpoint): 2 ns of zero current, then 48 ns of random
# di/dt, then 2 ns of constant current. The di/dt is white Gaussian noise (Park-Miller minimal standard generator,
# seed --seed, Box-Muller pairs) through a 4th-order Butterworth low-pass at --band (two bilinear biquads,
# prewarped; run over 10 ns of noise before the record so that it starts settled), tapered by a raised cosine over
# its first and last 1 ns, less its mean under the same taper (so that the current ends where it began). The band,
# 2 GHz, lies above the wide range's bandwidth (1.3 to 1.5 GHz), as the aggressor's edges and the rail's 1.7 GHz
# resonance do, so that the record tests the model's poles and not only its gain. The record is scaled so that its
# band-limited peak, |di/dt| through one pole at --fc (1 GHz, the specification's wide bandwidth), is --peak times
# the wide range's full scale (500 mA/ns), as the system benches set their aggressor near 80 % of full scale of
# the di/dt through one pole at the sensor's bandwidth. The current is its running sum; between the grid's points
# the di/dt is constant, so a PWL source and the model's 10 ps step (which divides --step) see the same record.
# One file serves both ranges: the fine range's record is the same scaled by 0.2 (100 / 500 mA/ns), said in the
# file's header.
#
# usage: tclsh scripts/replay_record.tcl [--seed 7] [--band 2e9] [--fc 1e9] [--peak 0.8] [--step 40e-12]
#            [--out tests/cases/model_replay.pwl]

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog replay_record

namespace eval ::rr {
    variable state 1
}

# Park-Miller minimal standard generator: x <- 16807 x mod (2^31 - 1), in (0, 1).
proc ::rr::uniform {} {
    variable state
    set state [expr {(16807 * $state) % 2147483647}]
    return [expr {$state / 2147483647.0}]
}

# Box-Muller: two independent standard Gaussian samples.
proc ::rr::gauss2 {} {
    set u1 [uniform]
    set u2 [uniform]
    set r [expr {sqrt(-2.0 * log($u1))}]
    set p [expr {2.0 * $::culdi::PI * $u2}]
    return [list [expr {$r * cos($p)}] [expr {$r * sin($p)}]]
}

# 4th-order Butterworth low-pass at fc, step dt, as two bilinear biquads (Q = 0.5412 and 1.3066), prewarped.
# Returns a list of two coefficient lists {b0 b1 b2 a1 a2}.
proc ::rr::butter4 {fc dt} {
    set K [expr {tan($::culdi::PI * $fc * $dt)}]
    set out {}
    foreach q {0.541196100146197 1.306562964876377} {
        set n [expr {1.0 + $K / $q + $K * $K}]
        set b0 [expr {$K * $K / $n}]
        lappend out [list $b0 [expr {2.0 * $b0}] $b0 [expr {2.0 * ($K * $K - 1.0) / $n}] [expr {(1.0 - $K / $q + $K * $K) / $n}]]
    }
    return $out
}

proc ::rr::filter {sections x} {
    foreach s $sections {
        lassign $s b0 b1 b2 a1 a2
        set y {}
        set s1 0.0; set s2 0.0
        foreach v $x {
            set o [expr {$b0 * $v + $s1}]
            set s1 [expr {$b1 * $v - $a1 * $o + $s2}]
            set s2 [expr {$b2 * $v - $a2 * $o}]
            lappend y $o
        }
        set x $y
    }
    return $x
}

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {seed 7 band 2e9 fc 1e9 peak 0.8 step 40e-12 out tests/cases/model_replay.pwl}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set seed [dict get $opts seed]
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} { ::culdi::fail "--seed is an integer from 1 to 2147483646" }
    set band [::culdi::num --band [dict get $opts band] 1e6 10e9]
    set fc [::culdi::num --fc [dict get $opts fc] 1e6 10e9]
    set peak [::culdi::num --peak [dict get $opts peak] 0.01 1.5]
    set out [dict get $opts out]
    set ::rr::state $seed
    set dt [::culdi::num --step [dict get $opts step] 10e-12 100e-12]
    if {abs($dt / 10e-12 - round($dt / 10e-12)) > 1e-6} { ::culdi::fail "--step is a multiple of the model's 10 ps" }
    if {abs(1e-9 / $dt - round(1e-9 / $dt)) > 1e-6} { ::culdi::fail "--step divides 1 ns (the record's parts are whole ns)" }
    set nlead [expr {int(round(2e-9 / $dt))}]      ;# 2 ns of zero current
    set nrec [expr {int(round(48e-9 / $dt))}]      ;# 48 ns of random di/dt
    set ntail $nlead                               ;# 2 ns of constant current
    set nwarm [expr {int(round(10e-9 / $dt))}]     ;# 10 ns of noise into the filter before the record
    set ntap [expr {int(round(1e-9 / $dt))}]       ;# 1 ns raised-cosine taper at each end
    set x {}
    while {[llength $x] < $nwarm + $nrec} { lappend x {*}[::rr::gauss2] }
    set y [lrange [::rr::filter [::rr::butter4 $band $dt] $x] $nwarm [expr {$nwarm + $nrec - 1}]]
    set w {}
    for {set k 0} {$k < $nrec} {incr k} {
        set e [expr {min($k + 0.5, $nrec - $k - 0.5)}]
        lappend w [expr {$e >= $ntap ? 1.0 : 0.5 - 0.5 * cos($::culdi::PI * $e / $ntap)}]
    }
    set sy 0.0; set sw 0.0
    foreach v $y u $w { set sy [expr {$sy + $v * $u}]; set sw [expr {$sw + $u}] }
    set m [expr {$sy / $sw}]
    set d {}
    foreach v $y u $w { lappend d [expr {($v - $m) * $u}] }
    set pk 0.0
    foreach z [::culdi::onepole [concat [lrepeat $nlead 0.0] $d [lrepeat $ntail 0.0]] $dt $fc] {
        if {abs($z) > $pk} { set pk [expr {abs($z)}] }
    }
    set fs [expr {[dict get $::culdi::FS wide] * 1e6}]
    set sc [expr {$peak * $fs / $pk}]
    set raw 0.0
    foreach z $d { if {abs($z) > $raw} { set raw [expr {abs($z)}] } }
    set raw [expr {$sc * $raw * 1e-6}]
    # the PWL: t_k = k dt, i_k = sum of di/dt x dt up to k
    set lines {}
    set i 0.0
    set imax 0.0
    for {set k 0} {$k <= $nlead + $nrec + $ntail} {incr k} {
        set j [expr {$k - $nlead - 1}]
        if {$j >= 0 && $j < $nrec} { set i [expr {$i + $sc * [lindex $d $j] * $dt}] }
        if {abs($i) > $imax} { set imax [expr {abs($i)}] }
        lappend lines [format "%.6e %.9e" [expr {$k * $dt}] $i]
    }
    set rms 0.0
    foreach z $d { set rms [expr {$rms + ($sc * $z) ** 2}] }
    set rms [expr {sqrt($rms / $nrec) * 1e-6}]
    set hdr [list \
        "model_replay.pwl: the model bench's replay record, a seeded random di/dt as a piecewise-linear primary current." \
        "Generated by scripts/replay_record.tcl --seed $seed --band [format %g $band] --fc [format %g $fc] --peak [format %g $peak] --step [format %g $dt];" \
        "do not edit, run it again." \
        "Columns: time (s), primary current (A), on a [format %g [expr {$dt * 1e12}]] ps grid: 2 ns of zero, 48 ns of white Gaussian di/dt through a" \
        "4th-order Butterworth low-pass at [format %g [expr {$band / 1e6}]] MHz with 1 ns raised-cosine ends, then 2 ns of constant current." \
        "As written it is the wide range's record: |di/dt| through one pole at [format %g [expr {$fc / 1e6}]] MHz peaks at [format %g [expr {$peak * 100}]] % of 500 mA/ns" \
        "([format %.1f [expr {$peak * 500}]] mA/ns); the di/dt itself peaks at [format %.1f $raw] mA/ns, rms [format %.1f $rms] mA/ns; largest |current| [format %.4f $imax] A," \
        "the current back to zero at the end. The fine range's record is the same scaled by 0.2 (100 / 500 mA/ns:" \
        "[format %g [expr {$peak * 100}]] % of its full scale through the same pole)."]
    set fh [open $out w]
    foreach l $hdr { puts $fh "# $l" }
    puts $fh [join $lines \n]
    close $fh
    puts "points = [llength $lines]"
    puts [format "rms_didt = %.6g" $rms]
    puts [format "imax_a = %.6g" $imax]
    puts [format "peak_didt = %.6g" $raw]
}]} { ::culdi::finish }
::culdi::finish
