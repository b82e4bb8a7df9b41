# merge_fingers.test -- scripts/merge_fingers.tcl on small netlists with known answers: parallel fingers (drawn either
# way round) become one device with the summed width, areas and perimeters; fingers on other nets, of another length
# or model stay apart; every other line is copied; bad input fails.

source [file join [file dirname [file normalize [info script]]] support.tcl]

proc merge {name text} {
    set d [t::dir $name]
    set in [file join $d in.spice]
    t::writefile $in $text
    set out [file join $d out.spice]
    set r [t::run merge_fingers.tcl --in $in --out $out]
    set o ""
    if {[file exists $out]} { set fh [open $out]; set o [read $fh]; close $fh }
    return [list [dict get $r rc] $o [dict get $r err]]
}

set NET {* a block, extracted
.subckt blk d1 g1 s1 vss
X0 d1 g1 s1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 s1 g1 d1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u
+ l=0.13u pre_layout=0
X2 d1 g1 s1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.25u pre_layout=0
X3 d1 g1 s1 vss sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 d1 s1 vss rsil l=2u w=1u
C0 d1 vss 1.5f
.ends
}

test merge-known {two fingers, one drawn the other way round, merge; the rest stays apart} -body {
    lassign [merge ok $NET] rc o
    # X0 (d1 -> s1) and X1 (s1 -> d1): one device, w 4u, ng 2; X1's ad/as swap: ad = 0.38p + 0.38p, as = 0.68p + 0.38p
    list $rc [regexp {XM1 d1 g1 s1 vss sg13_lv_nmos w=4e-06 l=1.3e-07 ng=2 ad=7.6e-13 as=1.06e-12 pd=4.76e-06 ps=7.06e-06 pre_layout=0} $o] \
        [regexp {XM2 d1 g1 s1 vss sg13_lv_nmos w=2e-06 l=2.5e-07 ng=1} $o] [regexp {XM3 d1 g1 s1 vss sg13_lv_pmos w=2e-06} $o] \
        [regexp {X4 d1 s1 vss rsil l=2u w=1u} $o] [regexp {C0 d1 vss 1.5f} $o] [regexp {\.subckt blk d1 g1 s1 vss} $o] \
        [regexp {3 devices} $o] [regexp -all {sg13_lv_} $o]
} -result {0 1 1 1 1 1 1 1 3}

test merge-no-transistor {a netlist with no transistor fails} -body {
    lassign [merge none ".subckt r a b\nX4 a b b rsil l=2u w=1u\n.ends\n"] rc o err
    list [expr {$rc != 0}] [regexp {no transistor} $err]
} -result {1 1}

test merge-no-length {a transistor line without l fails} -body {
    lassign [merge nol ".subckt r a b\nX0 a b a b sg13_lv_nmos w=2u\n.ends\n"] rc o err
    list [expr {$rc != 0}] [regexp {has no l} $err]
} -result {1 1}

test merge-bad-size {a size that is no number fails} -body {
    lassign [merge bad ".subckt r a b\nX0 a b a b sg13_lv_nmos w=2x l=0.13u\n.ends\n"] rc o err
    list [expr {$rc != 0}] [regexp {not a number} $err]
} -result {1 1}

test merge-missing {a missing input fails} -body {
    set r [t::run merge_fingers.tcl --in /nonexistent/x.spice --out /tmp/x.spice]
    list [expr {[dict get $r rc] != 0}] [regexp {missing} [dict get $r err]]
} -result {1 1}

t::cleanup
cleanupTests
