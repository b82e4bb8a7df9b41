# transfer.test -- post_transfer.tcl on staircases with known answers.

source [file join [file dirname [file normalize [info script]]] support.tcl]

# The bench's timing: first step at 5 ns, 10 ns a step, 11 steps.
set T {--t0 5e-9 --step 10e-9}

test transfer-clean {clean staircase: nominal gains, no linearity error, pass} -body {
    set d [t::dir clean]
    t::stairs $d
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [dict get $r rc] [t::near [t::fig $r gain_wide] 0.2 1e-4] \
        [t::near [t::fig $r gain_fine] 1.0 1e-4] \
        [expr {[t::fig $r lin_wide_pct] < 0.01}] [expr {[t::fig $r lin_fine_pct] < 0.01}] \
        [t::fig $r mc_pass]
} -result {0 1 1 1 1 1}

test transfer-env {the run folder from SIGNOFF_DIR, --dir overriding it} -body {
    set d [t::dir env]
    t::stairs $d {gain 0.21}
    set r1 [t::runenv [list SIGNOFF_DIR $d] post_transfer.tcl {*}$T]
    set r2 [t::runenv [list SIGNOFF_DIR [t::dir void]] post_transfer.tcl --dir $d {*}$T]
    list [t::near [t::fig $r1 gain_wide] 0.21 1e-4] [t::near [t::fig $r2 gain_wide] 0.21 1e-4]
} -result {1 1}

test transfer-nodir {no --dir and no SIGNOFF_DIR: fail, no figure} -body {
    set r [t::run post_transfer.tcl {*}$T]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]] \
        [expr {[string trim [dict get $r err]] ne ""}]
} -result {1 0 1}

test transfer-inverted-chain {inverted chain output: negative gain printed as is (D4)} -body {
    set d [t::dir inv]
    t::stairs $d {gain -0.2} {gain -1.0}
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [dict get $r rc] [t::near [t::fig $r gain_wide] -0.2 1e-4] \
        [t::near [t::fig $r gain_fine] -1.0 1e-4] [expr {[t::fig $r lin_wide_pct] < 0.01}] \
        [t::fig $r mc_pass]
} -result {0 1 1 1 0}

test transfer-inverted-probe {primary current probe inverted: negative gain and a note} -body {
    set d [t::dir invprobe]
    t::stairs $d {ipol -1}
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [dict get $r rc] [t::near [t::fig $r gain_wide] -0.2 1e-4] \
        [t::near [t::fig $r gain_fine] 1.0 1e-4] [t::fig $r mc_pass] \
        [regexp {note: wide: the staircase runs -, \+} [dict get $r out]]
} -result {0 1 1 0 1}

test transfer-droop {baseline falling exponentially: slope within 1 % (D9)} -body {
    set d [t::dir droop]
    # A baseline of 20 % of full-scale output (20 mV wide, 20 mV fine) falling with
    # 60 ns over the 115 ns record: the alternating order keeps the slope within 1 %.
    t::stairs $d {droop {20.0 60e-9}} {droop {20.0 60e-9}}
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [dict get $r rc] [t::near [t::fig $r gain_wide] 0.2 0.01] [t::near [t::fig $r gain_fine] 1.0 0.01]
} -result {0 1 1}

test transfer-lin {one level off by a known amount: known gain and linearity} -body {
    set d [t::dir lin]
    # +2 mV on the +FS step (9) of the wide range, -10 mV on the -FS step (10) of the fine.
    # Levels x = 0, +-0.2 .. +-1 FS: Sxx = 4.4 FS^2, leverage of +-FS 1/11 + 1/4.4.
    t::stairs $d {extra {9 2.0}} {extra {10 -10.0}}
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    set h [expr {1.0 / 11 + 1.0 / 4.4}]
    set gw [expr {0.2 + 2.0 / (4.4 * 500)}]
    set gf [expr {1.0 + 10.0 / (4.4 * 100)}]
    list [dict get $r rc] \
        [t::near [t::fig $r gain_wide] $gw 1e-4] \
        [t::near [t::fig $r lin_wide_pct] [expr {100.0 * 2.0 * (1 - $h) / ($gw * 500)}] 1e-3] \
        [t::near [t::fig $r gain_fine] $gf 1e-4] \
        [t::near [t::fig $r lin_fine_pct] [expr {100.0 * 10.0 * (1 - $h) / ($gf * 100)}] 1e-3]
} -result {0 1 1 1 1}

test transfer-mc-lin {linearity above 3 % clears mc_pass} -body {
    set d [t::dir mclin]
    t::stairs $d {extra {9 5.0}}
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [dict get $r rc] [expr {[t::fig $r lin_wide_pct] > 3}] [t::fig $r mc_pass]
} -result {0 1 0}

test transfer-mc-gain {a gain outside its row clears mc_pass} -body {
    set d [t::dir mcgain]
    t::stairs $d {} {gain 1.25}
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [dict get $r rc] [t::fig $r mc_pass]
} -result {0 0}

test transfer-factor2 {stimulus at twice full scale: fail, no figure for that range} -body {
    set d [t::dir x2]
    t::stairs $d {scale 2.0}
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [expr {[dict get $r rc] != 0}] [t::has $r gain_wide] [t::has $r lin_wide_pct] \
        [t::has $r mc_pass] [t::has $r gain_fine]
} -result {1 0 0 0 1}

test transfer-half {stimulus at half full scale: fail} -body {
    set d [t::dir half]
    t::stairs $d {} {scale 0.5}
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [expr {[dict get $r rc] != 0}] [t::has $r gain_fine] [t::has $r mc_pass]
} -result {1 0 0}

test transfer-wrong-timing {a --step that does not match the stimulus: fail} -body {
    set d [t::dir timing]
    t::stairs $d
    set r [t::run post_transfer.tcl --dir $d --t0 5e-9 --step 9e-9]
    list [expr {[dict get $r rc] != 0}] [t::has $r gain_wide] [t::has $r gain_fine]
} -result {1 0 0}

test transfer-swapped {vectors swapped (t, i, t, v): fail} -body {
    set d [t::dir swap]
    t::stairs $d {swap 1}
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [expr {[dict get $r rc] != 0}] [t::has $r gain_wide] [t::has $r gain_fine]
} -result {1 0 1}

test transfer-short {record shorter than t0 + steps*step: fail} -body {
    set d [t::dir short]
    t::stairs $d {tail -3e-9}
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [expr {[dict get $r rc] != 0}] [t::has $r gain_wide] [regexp {before t0} [dict get $r err]]
} -result {1 0 1}

test transfer-nonuniform {time step not uniform (not linearized): fail} -body {
    set d [t::dir nonuni]
    t::stairs $d
    set f [file join $d stair_fine.txt]
    set lines [split [string trim [t::readfile $f]] \n]
    # drop every third row
    set keep {}
    set k 0
    foreach l $lines { if {[incr k] % 3} { lappend keep $l } }
    t::writefile $f [join $keep \n]\n
    set r [t::run post_transfer.tcl --dir $d {*}$T]
    list [expr {[dict get $r rc] != 0}] [t::has $r gain_fine] [regexp {uniform} [dict get $r err]]
} -result {1 0 1}

test transfer-options {missing --step, bad --steps: fail before any figure} -body {
    set d [t::dir opts]
    t::stairs $d
    set r1 [t::run post_transfer.tcl --dir $d --t0 5e-9]
    set r2 [t::run post_transfer.tcl --dir $d {*}$T --steps 10]
    set r3 [t::run post_transfer.tcl --dir $d {*}$T --bogus 1]
    list [expr {[dict get $r1 rc] != 0}] [dict size [dict get $r1 figs]] \
        [expr {[dict get $r2 rc] != 0}] [dict size [dict get $r2 figs]] \
        [expr {[dict get $r3 rc] != 0}]
} -result {1 0 1 0 1}

t::cleanup
cleanupTests
