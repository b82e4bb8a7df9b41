#!/usr/bin/env tclsh
# post_transfer.tcl -- transfer and linearity from the "transfer" bench.
#
# Reads stair_wide.txt and stair_fine.txt in the run folder (columns t, v(pin) [V],
# t, i_prim [A], linearized). The stimulus is a zero-mean alternating staircase of
# constant di/dt: 0, +0.2, -0.2, +0.4, -0.4 ... +1, -1 times full scale, one level a
# step. Per step: di/dt = least-squares slope of i_prim over the settled window,
# vout = mean of v(pin) there. Then vout = a + g didt by least squares.
#
# usage: tclsh scripts/post_transfer.tcl --t0 T0 --step STEP [--steps 11]
#        [--settle 0.5] [--dir RUNDIR]
# prints: gain_wide gain_fine (mV per mA/ns, signed), lin_wide_pct lin_fine_pct,
#         mc_pass (1 when both gains and linearities meet their rows)

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog post_transfer

# Nominal level of step j, in units of full scale.
proc level {j npairs} {
    if {$j == 0} { return 0.0 }
    if {$j % 2} { return [expr {double(($j + 1) / 2) / $npairs}] }
    return [expr {-double($j / 2) / $npairs}]
}

proc stair {range file fs t0 step steps settle} {
    lassign [::culdi::read_wrdata $file {r r} 3] t v i
    set dt [::culdi::uniform_step $t $file]
    set tend [expr {$t0 + $steps * $step}]
    if {[lindex $t end] < $tend - 0.5 * $dt} {
        ::culdi::fail "$file: record ends at [lindex $t end] s, before t0 + steps*step = $tend s"
    }
    if {$t0 < [lindex $t 0] - 0.5 * $dt} {
        ::culdi::fail "$file: record starts at [lindex $t 0] s, after t0 = $t0 s"
    }
    set tfirst [lindex $t 0]
    set didt {}
    set vout {}
    for {set j 0} {$j < $steps} {incr j} {
        set ws [expr {$t0 + ($j + $settle) * $step}]
        set we [expr {$t0 + ($j + 1) * $step}]
        set ia [expr {int(ceil(($ws - $tfirst) / $dt - 1e-6))}]
        set ib [expr {int(floor(($we - $tfirst) / $dt - 0.5))}]
        if {$ib - $ia + 1 < 3} {
            ::culdi::fail "$file: step $j has [expr {$ib - $ia + 1}] samples in its window (step too short for the time step)"
        }
        lassign [::culdi::linfit [lrange $t $ia $ib] [lrange $i $ia $ib]] -> slope
        lappend didt [expr {$slope * 1e-6}]
        lappend vout [expr {1e3 * [::culdi::mean [lrange $v $ia $ib]]}]
    }
    # The stimulus must be the staircase it is meant to be: +-FS within 10 % at both
    # ends, and every step near its level (either polarity).
    set npairs [expr {($steps - 1) / 2}]
    set hi [tcl::mathfunc::max {*}$didt]
    set lo [tcl::mathfunc::min {*}$didt]
    if {abs($hi - $fs) > 0.1 * $fs || abs($lo + $fs) > 0.1 * $fs} {
        ::culdi::fail "$file: di/dt spans [format %.4g $lo] .. [format %.4g $hi] mA/ns, not -+$fs mA/ns within 10 % (wrong stimulus or columns)"
    }
    set c 0.0
    for {set j 0} {$j < $steps} {incr j} {
        set c [expr {$c + [lindex $didt $j] * [level $j $npairs]}]
    }
    set pol [expr {$c < 0 ? -1 : 1}]
    if {$pol < 0} {
        ::culdi::note "$range: the staircase runs -, + (primary current probe inverted); the gain keeps its sign as measured"
    }
    for {set j 0} {$j < $steps} {incr j} {
        set want [expr {$pol * [level $j $npairs] * $fs}]
        set got [lindex $didt $j]
        if {abs($got - $want) > 0.1 * $fs} {
            ::culdi::fail "$file: step $j has di/dt [format %.4g $got] mA/ns where [format %.4g $want] is expected"
        }
    }
    lassign [::culdi::linfit $didt $vout] a g
    if {$g == 0} { ::culdi::fail "$file: zero transfer" }
    set worst 0.0
    foreach x $didt y $vout {
        set e [expr {abs($y - $a - $g * $x)}]
        if {$e > $worst} { set worst $e }
    }
    for {set j 0} {$j < $steps} {incr j} {
        ::culdi::note [format "%s step %2d: di/dt %9.4f mA/ns, vout %9.4f mV, off the line %8.4f mV" \
            $range $j [lindex $didt $j] [lindex $vout $j] \
            [expr {[lindex $vout $j] - $a - $g * [lindex $didt $j]}]]
    }
    ::culdi::note [format "%s: offset %.4f mV" $range $a]
    return [dict create g $g lin [expr {100.0 * $worst / (abs($g) * $fs)}]]
}

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {dir "" t0 "" step "" steps 11 settle 0.5}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set dir    [::culdi::rundir $opts]
    set t0     [::culdi::num --t0 [dict get $opts t0] 0]
    set step   [::culdi::num --step [dict get $opts step] 1e-15]
    set steps  [dict get $opts steps]
    if {![string is integer -strict $steps] || $steps < 3 || $steps % 2 == 0} {
        ::culdi::fail "--steps must be an odd integer of 3 or more (got '$steps')"
    }
    set settle [::culdi::num --settle [dict get $opts settle] 0 0.95]
}]} { ::culdi::finish }

set res {}
foreach range {wide fine} {
    ::culdi::attempt {
        set r [stair $range [file join $dir stair_$range.txt] \
                   [dict get $::culdi::FS $range] $t0 $step $steps $settle]
        ::culdi::figure gain_$range [dict get $r g]
        ::culdi::figure lin_${range}_pct [dict get $r lin]
        dict set res $range $r
    }
}
if {[dict size $res] == 2} {
    set gw [dict get $res wide g]
    set gf [dict get $res fine g]
    set pass [expr {$gw >= 0.16 && $gw <= 0.24 && $gf >= 0.80 && $gf <= 1.20
                    && [dict get $res wide lin] <= 3 && [dict get $res fine lin] <= 3}]
    ::culdi::figure mc_pass $pass %d
}
::culdi::finish
