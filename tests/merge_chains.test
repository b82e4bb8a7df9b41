# merge_chains.test -- scripts/merge_chains.tcl on small netlists with known answers: the inner units of a series rhigh
# chain become graded devices of their length plus the heads' length (no group longer than the chain between it and its
# end), their nodes' capacitances move to the nearer end and one along the chain goes; a chain broken by another
# device, or of units of unequal width, stays; bad input fails.

source [file join [file dirname [file normalize [info script]]] support.tcl]

proc merge {name text} {
    set d [t::dir $name]
    set in [file join $d in.spice]
    t::writefile $in $text
    set out [file join $d out.spice]
    set r [t::run merge_chains.tcl --in $in --out $out]
    set o ""
    if {[file exists $out]} { set o [t::readfile $out] }
    return [list [dict get $r rc] $o [dict get $r err] [dict get $r out]]
}

# a - n1 ... n9 - b: ten 10 um units. The eight inner ones are graded 1, 2, 2 | 2, 1 (the counts double from each end):
# X3+X4 run n2 to n4 (n3 goes to n2, 10 um of 20 from it), X5+X6 n4 to n6 (n5 to n4), X7+X8 n6 to n8 (n7 to n6).
set CHAIN {* a block, extracted
.subckt blk a b vss
X1 a n1 vss rhigh l=10u w=0.5u
X2 n1 n2 vss rhigh l=10u w=0.5u
X3 n3 n2 vss rhigh l=10u
+ w=0.5u
X4 n3 n4 vss rhigh l=10u w=0.5u
X5 n4 n5 vss rhigh l=10u w=0.5u
X6 n5 n6 vss rhigh l=10u w=0.5u
X7 n6 n7 vss rhigh l=10u w=0.5u
X8 n7 n8 vss rhigh l=10u w=0.5u
X9 n8 n9 vss rhigh l=10u w=0.5u
X10 n9 b vss rhigh l=10u w=0.5u
C1 n3 vss 1f
C2 n5 vss 2e-15
C3 n3 n7 0.2f
C4 n4 n5 0.3f
C5 a vss 4f
.ends
}

test chains-known {graded groups of two 10 um units become one of 20 um plus the heads of one unit (0.10824 um)} -body {
    lassign [merge ok $CHAIN] rc o err msg
    # heads: 2 x (2 - 1) x 80e-6 ohm m x (0.5 - 0.04) um / (0.5 um x 1360 ohm/sq) = 0.108235 um
    list $rc [regexp {X1 a n1 vss rhigh l=10u w=0.5u} $o] [regexp {X2 n1 n2 vss rhigh l=10u w=0.5u} $o] \
        [regexp {X3 n2 n4 vss rhigh l=20.10824u w=0.5u} $o] [regexp {X5 n4 n6 vss rhigh l=20.10824u w=0.5u} $o] \
        [regexp {X7 n6 n8 vss rhigh l=20.10824u w=0.5u} $o] [regexp {X4 |X6 |X8 } $o] \
        [regexp {X9 n8 n9 vss rhigh l=10u w=0.5u} $o] [regexp {X10 n9 b vss rhigh l=10u w=0.5u} $o] \
        [regexp {C1 n2 vss 1f} $o] [regexp {C2 n4 vss 2e-15} $o] [regexp {C3 n2 n6 0.2f} $o] [regexp {C4 } $o] \
        [regexp {C5 a vss 4f} $o] [regexp {\.subckt blk a b vss} $o] \
        [regexp {6 rhigh units of 1 chains into 3 devices, 1 capacitances along a chain \(0.3 fF\)} $msg]
} -result {0 1 1 1 1 1 0 1 1 1 1 1 0 1 1 1}

# n units in a row from a to b, each 10 um (w of unit k from the list ws, default 0.5u); extra lines appended
proc row {n {ws {}} {extra ""} {ports "a b vss"}} {
    set t ".subckt blk $ports\n"
    for {set k 1} {$k <= $n} {incr k} {
        set x [expr {$k == 1 ? "a" : "n[expr {$k - 1}]"}]
        set y [expr {$k == $n ? "b" : "n$k"}]
        set w [expr {[llength $ws] >= $k ? [lindex $ws [expr {$k - 1}]] : "0.5u"}]
        append t "X$k $x $y vss rhigh l=10u w=$w\n"
    }
    return "$t$extra.ends\n"
}

test chains-broken {a gate on an inner node splits a chain of ten into two of five, whose inner units are too few} -body {
    lassign [merge broken [row 10 {} "XM1 vss n5 vss vss sg13_lv_nmos w=1u l=0.13u\n"]] rc o
    list $rc [regexp -all {rhigh l=10u} $o] [regexp {0 rhigh units} $o]
} -result {0 10 0}

test chains-port {a port on an inner node splits the chain too} -body {
    lassign [merge port [row 10 {} "" "a b n5 vss"]] rc o
    list $rc [regexp -all {rhigh l=10u} $o]
} -result {0 10}

test chains-width {inner units of unequal width stay apart} -body {
    lassign [merge width [row 10 {0.5u 0.5u 0.5u 0.5u 1u}]] rc o
    list $rc [regexp -all {rhigh l=10u} $o]
} -result {0 10}

test chains-short {a chain of five units has too few inner units to merge; one of six merges its middle two} -body {
    lassign [merge five [row 5]] rc5 o5
    lassign [merge six [row 6]] rc6 o6
    list $rc5 [regexp -all {rhigh l=10u} $o5] $rc6 [regexp -all {rhigh l=10u} $o6] [regexp {X3 n2 n4 vss rhigh l=20.10824u} $o6]
} -result {0 5 0 4 1}

# a - n1 ... n12 - b with units of 10, 10, 30, 30 and then eight of 90 um (the driver's chains begin so): each group is
# no longer than the chain between it and its end. From a: 10 | 30 | 30 | 90; from b: 90 (the last unit) | 90 | 2 x 90
# | 4 x 90. Doubled by count alone, the two 30 um units would be one device 20 um from a.
proc lrow {lens} {
    set n [llength $lens]
    set t ".subckt blk a b vss\n"
    for {set k 1} {$k <= $n} {incr k} {
        set x [expr {$k == 1 ? "a" : "n[expr {$k - 1}]"}]
        set y [expr {$k == $n ? "b" : "n$k"}]
        append t "X$k $x $y vss rhigh l=[lindex $lens [expr {$k - 1}]]u w=0.5u\n"
    }
    return "$t.ends\n"
}

test chains-short-heads {short units at a chain's end stay apart; groups as long as the chain between them and their end} -body {
    lassign [merge heads [lrow {10 10 30 30 90 90 90 90 90 90 90 90 90}]] rc o err msg
    # heads of 3 and of 1 unit given back: 0.324706 um and 0.108235 um
    list $rc [regexp {X3 n2 n3 vss rhigh l=30u} $o] [regexp {X4 n3 n4 vss rhigh l=30u} $o] [regexp {X5 n4 n5 vss rhigh l=90u} $o] \
        [regexp {X6 n5 n9 vss rhigh l=360.3247u w=0.5u} $o] [regexp {X10 n9 n11 vss rhigh l=180.1082u w=0.5u} $o] \
        [regexp {X12 n11 n12 vss rhigh l=90u} $o] [regexp {X13 n12 b vss rhigh l=90u} $o] [regexp -all -line {^X\S+ .* rhigh } $o] \
        [regexp {l=60\.} $o] [regexp {6 rhigh units of 1 chains into 2 devices} $msg]
} -result {0 1 1 1 1 1 1 1 9 0 1}

test chains-no-length {a unit without l fails} -body {
    lassign [merge nol ".subckt blk a b vss\nX1 a b vss rhigh w=0.5u\n.ends\n"] rc o err
    list [expr {$rc != 0}] [regexp {has no l} $err]
} -result {1 1}

test chains-garbled {a length that is no number fails} -body {
    lassign [merge bad ".subckt blk a b vss\nX1 a b vss rhigh l=1x0u w=0.5u\n.ends\n"] rc o err
    list [expr {$rc != 0}] [regexp {not a number} $err]
} -result {1 1}

test chains-no-subckt {a file with no .subckt fails} -body {
    lassign [merge nosub "X1 a b vss rhigh l=10u w=0.5u\n"] rc o err
    list [expr {$rc != 0}] [regexp {no \.subckt} $err]
} -result {1 1}

test chains-missing {a missing input fails} -body {
    set r [t::run merge_chains.tcl --in /nonexistent/x.spice --out /tmp/x.spice]
    list [expr {[dict get $r rc] != 0}] [regexp {missing} [dict get $r err]]
} -result {1 1}

t::cleanup
cleanupTests
