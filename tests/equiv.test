# equiv.test -- scripts/equiv.tcl: the drawn cells swapped for their reference extraction in a netlist; real ngspice
# runs of a small deck whose two netlists have known transfers, in both orders, so that each row's figure is the worse
# range's; and failures on a missing or garbled netlist, cell, reference or run.

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace eval ::eq { variable library 1 }
source [file join $::t::ROOT scripts equiv.tcl]

# --- the swap of cells -------------------------------------------------------------------------------------------

set NETLIST {* The cells of bench x
* cell_a, extracted by the project
.subckt cell_a in out vss
XM1 out in vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=80
.ends
.subckt cell_b in
+ out vss
r1 in out 1
.ends
.subckt cell_c in out vss
r1 in out 2
.ends
}

proc refdir {name files} {
    set d [t::dir $name]
    foreach {f text} $files { t::writefile [file join $d $f] $text }
    return $d
}

test equiv-swap {cells a and c come from the reference folder, in place; b and all else stay} -body {
    set d [refdir swap [list cell_a.spice "* cell_a, extracted by Magic\n.subckt cell_a in out vss\nX0 out in vss vss sg13_lv_nmos w=2u l=0.13u\nX1 vss in out vss sg13_lv_nmos w=2u\n+ l=0.13u\nC0 out vss 1f\n.ends\n" \
        cell_c.spice ".subckt cell_c in out vss\nr9 in out 3\n.ends\n"]]
    set o [::eq::swap_cells $NETLIST {cell_a cell_c} $d]
    list [regexp {X0 out in vss vss sg13_lv_nmos w=2u l=0.13u\nX1 vss in out vss sg13_lv_nmos w=2u  l=0.13u\nC0 out vss 1f\n\.ends} $o] \
        [regexp {XM1 } $o] [regexp {\.subckt cell_b in  out vss\nr1 in out 1\n\.ends} $o] [regexp {r9 in out 3} $o] \
        [regexp {r1 in out 2} $o] [regexp -all {\.subckt} $o] [regexp -all {\.ends} $o] \
        [regexp {\* cell_a: Magic's per-finger extraction} $o]
} -result {1 0 1 1 0 3 3 1}

test equiv-ports {a reference whose ports differ in order fails} -body {
    set d [refdir ports [list cell_a.spice ".subckt cell_a out in vss\nr1 in out 1\n.ends\n"]]
    list [catch {::eq::swap_cells $NETLIST cell_a $d} msg] [regexp {ports} $msg]
} -result {1 1}

test equiv-reduced-reference {a reference holding a device of ng or m above 1 is no per-finger extraction: fails} -body {
    set d [refdir red [list cell_a.spice ".subckt cell_a in out vss\nXM1 out in vss vss sg13_lv_nmos w=4u l=0.13u ng=2\n.ends\n" \
        cell_c.spice ".subckt cell_c in out vss\nXM1 out in vss vss sg13_lv_pmos w=2u l=0.13u m=3\n.ends\n"]]
    list [catch {::eq::swap_cells $NETLIST cell_a $d} m1] [regexp {ng=2} $m1] [catch {::eq::swap_cells $NETLIST cell_c $d} m2] [regexp {m=3} $m2]
} -result {1 1 1 1}

test equiv-missing-cell {a cell absent from the netlist, absent from its file, or a file that is missing fails} -body {
    set d [refdir miss [list cell_a.spice ".subckt other in out vss\nr1 in out 1\n.ends\n"]]
    list [catch {::eq::swap_cells $NETLIST cell_z $d} m1] [regexp {missing} $m1] \
        [catch {::eq::swap_cells $NETLIST cell_a $d} m2] [regexp {0 subcircuits cell_a} $m2]
} -result {1 1 1 1}

test equiv-garbled-reference {a reference without .ends, with two copies of the cell, or with no element fails} -body {
    set d [refdir garbled [list cell_a.spice ".subckt cell_a in out vss\nr1 in out 1\n" \
        cell_b.spice ".subckt cell_b in out vss\n.ends\n.subckt cell_b in out vss\n.ends\n" \
        cell_c.spice ".subckt cell_c in out vss\n* nothing\n.ends\n"]]
    list [catch {::eq::swap_cells $NETLIST cell_a $d} m1] [regexp {no \.ends} $m1] \
        [catch {::eq::swap_cells $NETLIST cell_b $d} m2] [regexp {2 subcircuits} $m2] \
        [catch {::eq::swap_cells $NETLIST cell_c $d} m3] [regexp {no element} $m3]
} -result {1 1 1 1 1 1}

# --- whole runs through ngspice ---------------------------------------------------------------------------------------
# The deck: 1 A ac into 0.2 nH, so V = j w 0.2n I and H = 0.2 mV per mA/ns there; cell_a is a gain g into 1 kohm and C
# (a pole at 1 / (2 pi 1k C)), cell_b a gain of 2. rsel selects the range as benches/ac.sp does. Reduced: g = 1, C = 1 pF
# (wide) and 2 pF (fine). Reference: g = 1.02 and C = 1.1 pF (wide), g = 0.97 and C = 2 pF (fine). The worse h20
# deviation is the fine range's, the worse bandwidth deviation the wide range's.

set DECK {* equiv test deck
.param rsel=0
iprim 0 pa dc 0 ac 1
vsense pa p1 0
l1 p1 0 0.2n
xa p1 m 0 cell_a
xb m pin 0 cell_b
rload pin 0 1meg
.control
ac dec 40 20meg 20g
wrdata ac_wide.txt v(pin) i(vsense)
alterparam rsel=1
reset
ac dec 40 20meg 20g
wrdata ac_fine.txt v(pin) i(vsense)
.endc
.end
}
set CELLB ".subckt cell_b in out vss\ne1 out vss in vss 2\n.ends\n"
proc cella {g0 g1 c0 c1} {
    return ".subckt cell_a in out vss\ne1 x vss in vss {$g0 + rsel * ($g1 - $g0)}\nr1 x out 1k\nc1 out vss {$c0 + rsel * ($c1 - $c0)}\n.ends\n"
}
set RED [cella 1.0 1.0 1e-12 2e-12]
set REF [cella 1.02 0.97 1.1e-12 2e-12]

# Known answers: |H| at 20 MHz and the -3 dB frequency as the posts define it (from |H(20 MHz)|).
proc known {g c} {
    set fc [expr {1.0 / (2 * acos(-1) * 1e3 * $c)}]
    list [expr {0.4 * $g / sqrt(1.0 + (20e6 / $fc) ** 2)}] [t::onepole_f3 $fc]
}

# Run the script on reduced text red (with cell_b) against reference text ref for cell_a; deck text deck.
proc equiv {name red ref {deck ""} {envs ""}} {
    set d [t::dir $name]
    set run [file join $d run]; file mkdir $run
    set ext [file join $d ext]; file mkdir $ext
    t::writefile [file join $d header.spice] ".temp 27\n"
    t::writefile [file join $d cells.spice] "* The cells of bench equiv\n$red$::CELLB"
    t::writefile [file join $ext cell_a.spice] "* cell_a, extracted by Magic\n$ref"
    if {$deck eq ""} { set deck $::DECK }
    t::writefile [file join $d deck.sp] $deck
    set e [dict merge [list SIGNOFF_DIR $run SIGNOFF_HEADER [file join $d header.spice] \
                           SIGNOFF_NETLIST [file join $d cells.spice]] $envs]
    return [t::runenv $e equiv.tcl --deck [file join $d deck.sp] --extracted $ext --cells cell_a]
}

proc pct {a b} { expr {100.0 * ($a / $b - 1.0)} }

# ngspice is a tool the project needs: without it these tests fail, they are never skipped.
test equiv-known {known transfers: each range's figures, and the rows' figures the worse range's} -body {
    set r [equiv known $RED $REF]
    lassign [known 1.0 1e-12] hrw brw; lassign [known 1.02 1.1e-12] hmw bmw
    lassign [known 1.0 2e-12] hrf brf; lassign [known 0.97 2e-12] hmf bmf
    list [dict get $r rc] [t::near [t::fig $r h20_wide_reduced] $hrw 2e-3] [t::near [t::fig $r h20_wide_magic] $hmw 2e-3] \
        [t::near [t::fig $r bw_wide_reduced_mhz] [expr {$brw / 1e6}] 5e-3] [t::near [t::fig $r bw_fine_magic_mhz] [expr {$bmf / 1e6}] 5e-3] \
        [t::within [t::fig $r h20_diff_wide_pct] [pct $hrw $hmw] 0.05] [t::within [t::fig $r h20_diff_fine_pct] [pct $hrf $hmf] 0.05] \
        [t::within [t::fig $r bw_diff_wide_pct] [pct $brw $bmw] 0.2] [t::within [t::fig $r bw_diff_fine_pct] 0.0 0.05] \
        [t::within [t::fig $r h20_dev_pct] [pct $hrf $hmf] 0.05] [t::within [t::fig $r bw_dev_pct] [pct $brw $bmw] 0.2]
} -result {0 1 1 1 1 1 1 1 1 1 1}

test equiv-known-swapped {the same two netlists the other way round: the deviations change sign, the worst is |diff|} -body {
    set r [equiv swapped $REF $RED]
    lassign [known 1.0 1e-12] hrw brw; lassign [known 1.02 1.1e-12] hmw bmw
    lassign [known 1.0 2e-12] hrf brf; lassign [known 0.97 2e-12] hmf bmf
    list [dict get $r rc] [t::within [t::fig $r h20_diff_wide_pct] [pct $hmw $hrw] 0.05] \
        [t::within [t::fig $r h20_diff_fine_pct] [pct $hmf $hrf] 0.05] [t::within [t::fig $r bw_diff_wide_pct] [pct $bmw $brw] 0.2] \
        [t::within [t::fig $r h20_dev_pct] [expr {abs([pct $hmf $hrf])}] 0.05] \
        [t::within [t::fig $r bw_dev_pct] [expr {abs([pct $bmw $brw])}] 0.2] [expr {[t::fig $r bw_diff_wide_pct] < -5}]
} -result {0 1 1 1 1 1 1}

test equiv-equal {the same netlist on both sides: every deviation is 0} -body {
    set r [equiv equal $RED $RED]
    list [dict get $r rc] [t::within [t::fig $r h20_dev_pct] 0 1e-6] [t::within [t::fig $r bw_dev_pct] 0 1e-6]
} -result {0 1 1}

test equiv-no-netlist {no SIGNOFF_NETLIST, or one that does not exist, fails} -body {
    set r1 [equiv nonl $RED $REF "" [list SIGNOFF_NETLIST /nonexistent/cells.spice]]
    list [expr {[dict get $r1 rc] != 0}] [regexp {SIGNOFF_NETLIST} [dict get $r1 err]] [t::has $r1 h20_dev_pct]
} -result {1 1 0}

test equiv-run-fails {a deck that ngspice cannot run fails, with no figure} -body {
    set r [equiv bad $RED $REF [string map {"xb m pin 0 cell_b" "xb m pin 0 no_such_cell"} $DECK]]
    list [expr {[dict get $r rc] != 0}] [regexp {ngspice} [dict get $r err]] [t::has $r h20_dev_pct]
} -result {1 1 0}

test equiv-garbled-output {a run that writes one range's file with the wrong columns fails} -body {
    set r [equiv cols $RED $REF [string map {"wrdata ac_fine.txt v(pin) i(vsense)" "wrdata ac_fine.txt v(pin)"} $DECK]]
    list [expr {[dict get $r rc] != 0}] [t::has $r h20_dev_pct] [t::has $r bw_dev_pct]
} -result {1 0 0}

test equiv-missing-output {a run that writes only one range fails} -body {
    set r [equiv one $RED $REF [string map {"wrdata ac_fine.txt v(pin) i(vsense)" ""} $DECK]]
    list [expr {[dict get $r rc] != 0}] [regexp {ac_fine.txt} [dict get $r err]] [t::has $r h20_dev_pct]
} -result {1 1 0}

t::cleanup
cleanupTests
