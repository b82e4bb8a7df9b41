# loopgain.test -- scripts/loopgain.tcl: Tian's formula on a loop with a known return
# ratio, the margins of a known two-pole loop, the opening of the loops in a netlist,
# and failures on a loop gain that is not there or a netlist that does not fit.

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace eval ::lg { variable library 1 }
source [file join $::t::ROOT scripts loopgain.tcl]

# Complex helpers of the test (independent of the script's).
proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c/ {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cnear {a b tol} {
    expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1]) <= $tol * hypot([lindex $b 0], [lindex $b 1])}
}

# The two runs of Tian's method on a loop whose driver injects -G V(x) into node d (admittance
# Yd) and whose load at x has admittance Yx: Vi from d to x, Ii into x. Solved by hand:
#   V(x) = (Ii + Vi Yd) / S, S = Yd + G + Yx;  I(Vi) = Ii - Yx V(x).   True T = G / (Yd + Yx).
proc tianruns {G Yd Yx} {
    set S [c+ [c+ $Yd $G] $Yx]
    set v1 [c/ $Yd $S]
    set i1 [c* {-1 0} [c* $Yx $v1]]
    set v2 [c/ {1 0} $S]
    set i2 [c+ {1 0} [c* {-1 0} [c* $Yx $v2]]]
    list $v1 $i1 $v2 $i2
}

test loopgain-tian-real {Tian's formula: real G, Yd, Yx give T = G / (Yd + Yx)} -body {
    lassign [tianruns {0.02 0} {0.001 0} {0.0001 0}] v1 i1 v2 i2
    cnear [::lg::tian $v1 $i1 $v2 $i2] [c/ {0.02 0} {0.0011 0}] 1e-9
} -result 1

test loopgain-tian-complex {Tian's formula: capacitive driver and load, unequal magnitudes} -body {
    set ok 1
    foreach f {1e3 1e6 1e8} {
        set w [expr {2 * acos(-1) * $f}]
        set Yd [list 2e-5 [expr {$w * 3e-12}]]
        set Yx [list 0 [expr {$w * 50e-15}]]
        set G {0.004 0}
        lassign [tianruns $G $Yd $Yx] v1 i1 v2 i2
        if {![cnear [::lg::tian $v1 $i1 $v2 $i2] [c/ $G [c+ $Yd $Yx]] 1e-9]} { set ok 0 }
    }
    set ok
} -result 1

test loopgain-tian-sign {Tian's formula: an inverted driver (G < 0) gives a negative T} -body {
    lassign [tianruns {-0.02 0} {0.001 0} {0 0}] v1 i1 v2 i2
    lindex [::lg::tian $v1 $i1 $v2 $i2] 0
} -match regexp -result {^-20\.0+\d*$|^-19\.9+\d*$}

# A two-pole loop T = T0 / ((1 + j f/p1)(1 + j f/p2)): its unity-gain frequency and phase
# margin found here by bisection, against the script's interpolation on a 40-per-decade grid.
proc twopole {T0 p1 p2 f} {
    c/ [list $T0 0] [c* [list 1 [expr {$f / $p1}]] [list 1 [expr {$f / $p2}]]]
}
proc grid {} {
    set fs {}
    for {set k 0} {$k <= 360} {incr k} { lappend fs [expr {10 * pow(10, $k / 40.0)}] }
    return $fs
}
proc exact {T0 p1 p2} {
    set lo 10.0; set hi 1e10
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {sqrt($lo * $hi)}]
        set z [twopole $T0 $p1 $p2 $m]
        if {hypot([lindex $z 0], [lindex $z 1]) > 1} { set lo $m } else { set hi $m }
    }
    set pm [expr {180 - (atan($lo / $p1) + atan($lo / $p2)) * 180 / acos(-1)}]
    list $lo $pm
}

test loopgain-margins-twopole {two-pole loop: T0, unity-gain frequency and phase margin} -body {
    set fs [grid]
    set ts [lmap f $fs {twopole 100.0 1e5 3e7 $f}]
    lassign [::lg::margins $fs $ts] t0 pm ugf gm
    lassign [exact 100.0 1e5 3e7] ugf0 pm0
    list [t::within $t0 40.0 0.01] [t::within $pm $pm0 0.5] [t::near $ugf $ugf0 0.01] [expr {$gm == 99.0}]
} -result {1 1 1 1}

test loopgain-margins-order {the worse pole placement gives the smaller margin, either way round} -body {
    set fs [grid]
    lassign [::lg::margins $fs [lmap f $fs {twopole 1000.0 1e4 1e7 $f}]] - pma
    lassign [::lg::margins $fs [lmap f $fs {twopole 1000.0 1e4 1e8 $f}]] - pmb
    lassign [exact 1000.0 1e4 1e7] - pma0
    lassign [exact 1000.0 1e4 1e8] - pmb0
    list [expr {$pma < $pmb}] [t::within $pma $pma0 0.5] [t::within $pmb $pmb0 0.5]
} -result {1 1 1}

test loopgain-margins-threepole {three poles: the phase crosses -180 and the gain margin is found} -body {
    set fs [grid]
    set ts [lmap f $fs {c/ [twopole 100.0 1e5 1e7 $f] [list 1 [expr {$f / 1e7}]]}]
    lassign [::lg::margins $fs $ts] t0 pm ugf gm
    # at f = 1e7 both high poles give -90, the low one about -90: |T| there is 100/(100*2) = 0.5
    list [expr {$gm > 5 && $gm < 7}] [expr {$pm > 0 && $pm < 40}]
} -result {1 1}

test loopgain-margins-nogain {|T| below 1 at the lowest frequency fails} -body {
    set fs [grid]
    ::lg::margins $fs [lmap f $fs {twopole 0.5 1e5 1e7 $f}]
} -returnCodes error -match glob -result {*no loop gain*}

test loopgain-margins-positive {a regenerative loop (T negative at low frequency) fails} -body {
    set fs [grid]
    ::lg::margins $fs [lmap f $fs {twopole -100.0 1e5 1e7 $f}]
} -returnCodes error -match glob -result {*regenerative*}

test loopgain-margins-nocross {|T| that never falls through 1 fails} -body {
    set fs [lrange [grid] 0 40]
    ::lg::margins $fs [lmap f $fs {twopole 1000.0 1e7 1e8 $f}]
} -returnCodes error -match glob -result {*never falls*}

set NET {* test netlist
.subckt other a b
XMR a vg b b sg13_lv_nmos w=1u l=1u
.ends
.subckt culdi_bias vdd vss ibias vcm vb vr vg2 vg3
XMR r vg vss vss sg13_lv_nmos w=32u l=0.13u ng=16 m=1
XMQ1 n1 pg vdd vdd sg13_lv_pmos w=32u
+ l=1u ng=16 m=1
XMQ2 n2 pg vdd vdd sg13_lv_pmos w=32u l=1u ng=16 m=1
XMPV vr pg vdd vdd sg13_lv_pmos w=84u l=1u ng=42 m=1
.ends
}

test loopgain-open {the loops' gates move to their own nodes; other cells and other gates stay} -body {
    set o [::lg::open_loops $NET]
    list [regexp -line {^XMR r lg_replica_x vss vss } $o] [regexp -line {^XMR a vg b b } $o] \
        [regexp -line {^XMQ1 n1 lg_cgm_x vdd vdd sg13_lv_pmos w=32u l=1u} $o] \
        [regexp -line {^XMQ2 n2 lg_cgm_x } $o] [regexp -line {^XMPV vr pg } $o] \
        [regexp -line {^Vlg_replica lg_replica_x vg dc 0 ac \{lgv_replica\}$} $o] \
        [regexp -line {^Ilg_cgm 0 lg_cgm_x dc 0 ac \{lgi_cgm\}$} $o]
} -result {1 1 1 1 1 1 1}

test loopgain-open-missing {a loop device missing from culdi_bias fails} -body {
    ::lg::open_loops [string map {XMQ2 XMQ9} $NET]
} -returnCodes error -match glob -result {*no device XMQ2*}

test loopgain-open-gate {a loop device whose gate is not on the loop's net fails} -body {
    ::lg::open_loops [string map {"XMR r vg vss" "XMR r vx vss"} $NET]
} -returnCodes error -match glob -result {*XMR does not have its gate on vg*}

test loopgain-open-twice {two culdi_bias subcircuits fail} -body {
    set two [string map {".subckt other a b" ".subckt culdi_bias a b"} $NET]
    ::lg::open_loops $two
} -returnCodes error -match glob -result {*2 subcircuits culdi_bias*}

test loopgain-noenv {no netlist or header in the environment: exit non-zero, no figure} -body {
    set d [t::dir lgnoenv]
    set r [t::run loopgain.tcl --dir $d]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]] [expr {[string trim [dict get $r err]] ne ""}]
} -result {1 0 1}

cleanupTests
t::cleanup
