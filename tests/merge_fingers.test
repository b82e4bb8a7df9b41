# merge_fingers.test -- scripts/merge_fingers.tcl on small netlists with known answers: parallel fingers (drawn either
# way round) become one finger with m = their count and the mean areas and perimeters; fingers on other nets, of
# another width, length or model, with the kit's own areas, or on the other side of PSP's clip of the STI edge stay
# apart; a multi-finger device and every other line are copied; bad input fails.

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

# Three fingers of one transistor, X1 drawn the other way round (its drain on s1): each side's area and perimeter
# are the mean over the fingers with X1's taken against the merged order; then fingers that must stay apart.
set NET {* a block, extracted
.subckt blk d1 g1 s1 vss
X0 d1 g1 s1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 s1 g1 d1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u
+ l=0.13u pre_layout=0
X2 d1 g1 s1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 d1 g1 s1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.25u pre_layout=0
X4 d1 g1 s1 vss sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 d1 g1 s1 vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X6 d1 s1 vss rsil l=2u w=1u
C0 d1 vss 1.5f
.ends
}

test merge-known {three fingers, one drawn the other way round, become one finger with m=3 and the mean areas} -body {
    lassign [merge ok $NET] rc o
    # ad: (0.38 + 0.38 + 0.38) / 3 = 0.38p; as: (0.68 + 0.68 + 0.38) / 3 = 0.58p; ps: (4.68 + 4.68 + 2.38) / 3 um
    list $rc [regexp {XM1 d1 g1 s1 vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=3 ad=3.8e-13 as=5.8e-13 pd=2.38e-06 ps=3.91333e-06 pre_layout=0} $o] \
        [regexp {XM2 d1 g1 s1 vss sg13_lv_nmos w=2e-06 l=2.5e-07 ng=1 m=1 } $o] \
        [regexp {XM3 d1 g1 s1 vss sg13_lv_pmos w=2e-06 l=1.3e-07 ng=1 m=1 } $o] \
        [regexp {XM4 d1 g1 s1 vss sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 m=1 ad=1.9e-13 } $o] \
        [regexp {X6 d1 s1 vss rsil l=2u w=1u} $o] [regexp {C0 d1 vss 1.5f} $o] [regexp {\.subckt blk d1 g1 s1 vss} $o] \
        [regexp {6 transistor fingers merged into\s+4 devices} $o] [regexp -all {sg13_lv_} $o] [regexp {ng=80|w=6e-06} $o]
} -result {0 1 1 1 1 1 1 1 1 4 0}

test merge-card-fringe {the merged device is one finger times m, never the fingers' sum as one ng device} -body {
    # 80 fingers of 2 um: the kit's card gives a device of ng fingers one finger's outer fringe in all (cfrw / ng)
    set t ".subckt pair d g vss\n"
    for {set k 0} {$k < 80} {incr k} {
        append t "X$k d g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u\n"
    }
    lassign [merge pair "$t.ends\n"] rc o
    list $rc [regexp {XM1 d g vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=80 ad=3.8e-13 as=3.8e-13 pd=2.38e-06 ps=2.38e-06} $o] \
        [regexp -all {sg13_lv_nmos} $o]
} -result {0 1 1}

test merge-kit-areas {fingers with as=0, whose areas the kit computes, join only each other and keep the four at 0} -body {
    lassign [merge kit ".subckt d a g vss\nX0 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u\n\
X1 vss g a vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u\n\
X2 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u\n.ends\n"] rc o
    # X1 has as = ad = 0: the kit computes its areas, as for X0, whichever way round it is drawn
    list $rc [regexp {XM1 a g vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=2 ad=0 as=0 pd=0 ps=0} $o] \
        [regexp {XM2 a g vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=1 ad=3.8e-13 as=3.8e-13} $o]
} -result {0 1 1}

test merge-edge-sides {PSP clips a finger's STI edge (ps - w) at zero: fingers on either side of w, or near it, stay apart} -body {
    lassign [merge edge ".subckt e a g vss\n\
X0 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u\n\
X1 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=4.68u w=2u l=0.13u\n\
X2 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=0.5u w=2u l=0.13u\n\
X3 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=0.7u w=2u l=0.13u\n\
X4 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.02u w=2u l=0.13u\n\
X5 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=1.99u w=2u l=0.13u\n.ends\n"] rc o
    # X0 and X1 above w (mean ps 3.53u), X2 and X3 below (mean 0.6u), X4 and X5 within 0.05 um: each alone
    list $rc [regexp {m=2 ad=3.8e-13 as=3.8e-13 pd=2.38e-06 ps=3.53e-06} $o] [regexp {m=2 ad=3.8e-13 as=3.8e-13 pd=2.38e-06 ps=6e-07} $o] \
        [regexp {m=1 ad=3.8e-13 as=3.8e-13 pd=2.38e-06 ps=2.02e-06} $o] [regexp {m=1 ad=3.8e-13 as=3.8e-13 pd=2.38e-06 ps=1.99e-06} $o] \
        [regexp -all {sg13_lv_nmos} $o]
} -result {0 1 1 1 1 4}

test merge-multi-finger {a device already of several fingers (ng or m above 1) is copied as it is} -body {
    lassign [merge multi ".subckt mf a g vss\nX0 a g vss vss sg13_lv_nmos w=4u l=0.13u ng=2\n\
X1 a g vss vss sg13_lv_nmos w=2u l=0.13u m=2\nX2 a g vss vss sg13_lv_nmos w=2u l=0.13u\n.ends\n"] rc o
    list $rc [regexp {X0 a g vss vss sg13_lv_nmos w=4u l=0.13u ng=2} $o] [regexp {X1 a g vss vss sg13_lv_nmos w=2u l=0.13u m=2} $o] \
        [regexp {XM1 a g vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=1 } $o]
} -result {0 1 1 1}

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
