#!/usr/bin/env tclsh
# en_search.tcl -- one step of the aggressor setting search of the system benches
# (design review D8: the band-limited peak of the primary di/dt at 80 +- 10 % of full scale).
#
# usage: tclsh scripts/en_search.tcl TRY HIST EN FC FS --out REP [--skip T] [--max N] [--tries K]
#        [--target P] [--tol Q]
#   TRY   the repeat-mode record just run at setting EN: t, i_prim [A], uniform step
#   HIST  the settings tried so far in this run, one "en pct" a line (made on the first call)
#   FC    the sensor's -3 dB frequency [Hz], FS the range's full scale [mA/ns]
# The peak is that of peak.tcl and post_system.tcl: true di/dt through one pole at FC,
# max |y| over t >= T, in % of FS. The step appends "EN pct" to HIST, keeps TRY as
# TRY's name with _EN before the extension, and prints one integer:
#   > 0   the next setting to run: one never tried, between 1 and N (default 255);
#   < 0   minus the chosen setting: the search ends, and REP is a copy of its record.
# It aims at P % (default 80) and ends at a setting within P +- Q % (default 5); or, when
# no untried setting is left between the nearest settings tried on either side of P, at
# the end of the range, or after K records (default 8), at the tried setting nearest P,
# one within 80 +- 10 % first (the post withholds the tracking figure if none is). P +- Q must
# lie within 80 +- 10.
# Next setting: with settings on both sides of P, the straight line in log(en),
# log(pct) between the nearest two; on one side only, a power law pct ~ en^g through
# the nearest one, g from the two nearest on that side, kept in 0.5 .. 1.5, else 0.8
# (the aggressor's load compresses its peak: g was 0.75 wide and 0.86 fine at slow_cold).
# A setting already in HIST is an error. On any error: nothing on stdout, exit 1.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::ensearch {
    variable TARGET 80.0
    variable INNER  5.0
    variable G0     0.8
}

# Read HIST: list of {en pct}; a missing file is an empty history.
proc ::ensearch::read_hist {file} {
    set out {}
    if {![file exists $file]} { return $out }
    set fh [open $file]
    set lines [split [read $fh] \n]
    close $fh
    set n 0
    foreach line $lines {
        incr n
        if {[string trim $line] eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 || ![string is integer -strict [lindex $f 0]] \
                || ![string is double -strict [lindex $f 1]]} {
            ::culdi::fail "$file:$n: not an 'en pct' line: '$line'"
        }
        lappend out [list [lindex $f 0] [lindex $f 1]]
    }
    return $out
}

# The tried point nearest the target among those within 80 +- 10 %, else among all
# (the lower setting on a tie).
proc ::ensearch::best {hist} {
    variable TARGET
    set inside {}
    foreach p $hist {
        if {abs([lindex $p 1] - 80.0) <= 10.0} { lappend inside $p }
    }
    if {[llength $inside]} { set hist $inside }
    set b ""
    foreach p [lsort -integer -index 0 $hist] {
        if {$b eq "" || abs([lindex $p 1] - $TARGET) < abs([lindex $b 1] - $TARGET)} { set b $p }
    }
    return [lindex $b 0]
}

# Exponent g of pct ~ en^g through two points, else G0; kept in 0.5 .. 1.5.
proc ::ensearch::slope {a b} {
    lassign $a e1 p1
    lassign $b e2 p2
    if {$e1 == $e2 || $p1 <= 0 || $p2 <= 0 || $p1 == $p2} { return $::ensearch::G0 }
    set g [expr {log($p2 / $p1) / log(double($e2) / $e1)}]
    return [expr {min(1.5, max(0.5, $g))}]
}

# The next setting to try, or "" when none is left.
proc ::ensearch::next {hist emax} {
    variable TARGET
    set tried {}
    foreach p $hist { lappend tried [lindex $p 0] }
    set below {}
    set above {}
    foreach p $hist {
        if {[lindex $p 1] < $TARGET} { lappend below $p } else { lappend above $p }
    }
    set below [lsort -integer -index 0 $below]
    set above [lsort -integer -index 0 $above]
    if {[llength $below] && [llength $above]} {
        lassign [lindex $below end] el pl
        lassign [lindex $above 0] eh ph
        if {$el < $eh} {
            if {$pl > 0 && $ph > $pl} {
                set u [expr {(log($TARGET) - log($pl)) / (log($ph) - log($pl))}]
                set x [expr {exp(log($el) + $u * (log($eh) - log($el)))}]
            } else {
                set x [expr {($el + $eh) / 2.0}]
            }
            # the untried setting strictly between el and eh that is nearest x
            set c ""
            for {set e [expr {$el + 1}]} {$e < $eh} {incr e} {
                if {$e in $tried} continue
                if {$c eq "" || abs($e - $x) < abs($c - $x)} { set c $e }
            }
            return $c
        }
        # Not monotonic here: the untried neighbour of the best point, if any.
        set b [best $hist]
        foreach e [list [expr {$b + 1}] [expr {$b - 1}]] {
            if {$e >= 1 && $e <= $emax && $e ni $tried} { return $e }
        }
        return ""
    }
    if {[llength $below]} {
        # all below: up from the highest setting
        set p0 [lindex $below end]
        set g [expr {[llength $below] > 1 ? [slope [lindex $below end-1] $p0] : $::ensearch::G0}]
        lassign $p0 e0 pk
        if {$pk <= 0} { set c [expr {2 * $e0}] } else {
            set c [expr {int(round($e0 * ($TARGET / $pk) ** (1.0 / $g)))}]
        }
        if {$c <= $e0} { set c [expr {$e0 + 1}] }
        if {$c > $emax} { set c $emax }
    } else {
        # all above: down from the lowest setting
        set p0 [lindex $above 0]
        set g [expr {[llength $above] > 1 ? [slope $p0 [lindex $above 1]] : $::ensearch::G0}]
        lassign $p0 e0 pk
        set c [expr {int(round($e0 * ($TARGET / $pk) ** (1.0 / $g)))}]
        if {$c >= $e0} { set c [expr {$e0 - 1}] }
        if {$c < 1} { set c 1 }
    }
    if {$c in $tried} { return "" }
    return $c
}

if {[catch {
    lassign [::culdi::getopts $argv {out "" skip 0 max 255 tries 8 target 80 tol 5}] opts pos
    if {[llength $pos] != 5} {
        ::culdi::fail "usage: en_search.tcl TRY HIST EN FC FS --out REP \[--skip T\] \[--max N\] \[--tries K\]"
    }
    lassign $pos try hist en fc fs
    set out [dict get $opts out]
    if {$out eq ""} { ::culdi::fail "--out REP is required" }
    set emax  [dict get $opts max]
    set tries [dict get $opts tries]
    if {![string is integer -strict $emax] || $emax < 1} { ::culdi::fail "--max is not a positive integer: '$emax'" }
    if {![string is integer -strict $tries] || $tries < 1} { ::culdi::fail "--tries is not a positive integer: '$tries'" }
    if {![string is integer -strict $en] || $en < 1 || $en > $emax} {
        ::culdi::fail "setting EN is not an integer in 1 .. $emax: '$en'"
    }
    set fc   [::culdi::num FC $fc 1]
    set fs   [::culdi::num FS $fs 1e-12]
    set skip [::culdi::num --skip [dict get $opts skip]]
    set ::ensearch::TARGET [::culdi::num --target [dict get $opts target] 70 90]
    set ::ensearch::INNER  [::culdi::num --tol [dict get $opts tol] 0]
    if {$::ensearch::TARGET - $::ensearch::INNER < 70 || $::ensearch::TARGET + $::ensearch::INNER > 90} {
        ::culdi::fail "--target $::ensearch::TARGET +- --tol $::ensearch::INNER leaves 80 +- 10 %"
    }

    set h [::ensearch::read_hist $hist]
    foreach p $h {
        if {[lindex $p 0] == $en} { ::culdi::fail "setting $en was tried before in this run ($hist)" }
    }
    set pct [expr {100.0 * [::culdi::band_peak $try $fc $skip] / $fs}]
    if {![::culdi::finite $pct]} { ::culdi::fail "peak is not finite" }
    lappend h [list $en $pct]
    set fh [open $hist a]
    puts $fh [format "%d %.6g" $en $pct]
    close $fh
    set kept [file rootname $try]_$en[file extension $try]
    file copy -force $try $kept
    puts stderr [format "en_search: setting %d gives %.2f %% of full scale" $en $pct]

    if {abs($pct - $::ensearch::TARGET) <= $::ensearch::INNER} {
        set result [expr {-$en}]
    } else {
        set c ""
        if {[llength $h] < $tries} { set c [::ensearch::next $h $emax] }
        if {$c eq ""} {
            set result [expr {-[::ensearch::best $h]}]
        } else {
            set result $c
        }
    }
    if {$result < 0} {
        set chosen [expr {-$result}]
        file copy -force [file rootname $try]_$chosen[file extension $try] $out
    }
} msg]} {
    puts stderr "en_search: error: $msg"
    exit 1
}
puts $result
