# system.test -- post_system.tcl and peak.tcl on signals with known answers.

source [file join [file dirname [file normalize [info script]]] support.tcl]

set S {--skip 5e-9 --vcore 1.2}

test system-track {delayed, scaled copy plus a known error: track, delay, gain, both peaks, both droops} -body {
    set d [t::dir track]
    set k [t::sysset $d]
    set r [t::run post_system.tcl --dir $d {*}$S]
    list [dict get $r rc] \
        [t::near [t::fig $r track_wide] [dict get $k wide errrms] 0.02] \
        [t::near [t::fig $r track_fine] [dict get $k fine errrms] 0.02] \
        [t::within [t::fig $r delay_wide_ps] 137 2] [t::within [t::fig $r delay_fine_ps] 211 2] \
        [t::near [t::fig $r gain_sys_wide] 0.2 0.01] [t::near [t::fig $r gain_sys_fine] 1.0 0.01] \
        [t::within [t::fig $r peak_pct] 80 0.2] [t::within [t::fig $r peak_pct_fine] 80 0.2] \
        [t::within [t::fig $r rep_peak_pct_wide] 75 0.2] [t::within [t::fig $r rep_peak_pct_fine] 75 0.2] \
        [t::within [t::fig $r droop_pct] 5.0 0.01] [t::within [t::fig $r droop_rep_pct] 8.0 0.01]
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1}

test system-exact {no added error: track near zero, delay exact} -body {
    set d [t::dir exact]
    set k [t::sysset $d {err 0.0 delay 300e-12} {err 0.0 delay 1.5e-9}]
    set r [t::run post_system.tcl --dir $d {*}$S]
    list [dict get $r rc] \
        [expr {[t::fig $r track_wide] < 1e-3 * [dict get $k wide refrms]}] \
        [expr {[t::fig $r track_fine] < 1e-3 * [dict get $k fine refrms]}] \
        [t::fig $r delay_wide_ps] [t::fig $r delay_fine_ps]
} -result {0 1 1 300 1500}

test system-env {vcore from SIGNOFF_VCORE and the folder from SIGNOFF_DIR} -body {
    set d [t::dir env]
    t::sysset $d {vcore 1.08 droop 0.04} {vcore 1.08 droop 0.02}
    set r [t::runenv [list SIGNOFF_DIR $d SIGNOFF_VCORE 1.08] post_system.tcl --skip 5e-9]
    list [dict get $r rc] [t::within [t::fig $r droop_pct] 4.0 0.01]
} -result {0 1}

test system-negative {negative-gain copy: a note and no tracking figure for that range} -body {
    set d [t::dir neg]
    t::sysset $d {gain -0.2}
    set r [t::run post_system.tcl --dir $d {*}$S]
    list [dict get $r rc] [t::has $r track_wide] \
        [expr {[t::fig $r gain_sys_wide] < 0}] [regexp {note: wide: best gain is negative} [dict get $r out]] \
        [t::has $r track_fine]
} -result {0 0 1 1 1}

test system-peak-low {judged record's peak at 60 % of FS: a note and no tracking figure} -body {
    set d [t::dir low]
    t::sysset $d {rand 0.6}
    set r [t::run post_system.tcl --dir $d {*}$S]
    list [dict get $r rc] [t::within [t::fig $r peak_pct] 60 0.2] [t::has $r track_wide] \
        [regexp {note: wide: aggressor peak 60} [dict get $r out]] [t::has $r track_fine]
} -result {0 1 0 1 1}

test system-peak-edge {judged record's peak at 89 % of FS is still accepted, 91 % is not} -body {
    set d [t::dir edge]
    t::sysset $d {rand 0.89} {rand 0.91}
    set r [t::run post_system.tcl --dir $d {*}$S]
    list [dict get $r rc] [t::has $r track_wide] [t::has $r track_fine]
} -result {0 1 0}

test system-peak-judged {the window is the judged record's: a repeat record at 60 or 100 % does not withhold, a
        judged record at 60 % does whatever the repeat record reads} -body {
    set d [t::dir judged]
    t::sysset $d {rep 0.6} {rep 1.0}
    set r1 [t::run post_system.tcl --dir $d {*}$S]
    set d2 [t::dir judged2]
    t::sysset $d2 {rep 0.8 rand 0.6}
    set r2 [t::run post_system.tcl --dir $d2 {*}$S]
    list [t::has $r1 track_wide] [t::has $r1 track_fine] [t::within [t::fig $r1 rep_peak_pct_wide] 60 0.2] \
        [t::within [t::fig $r1 rep_peak_pct_fine] 100 0.2] [t::has $r2 track_wide] [t::has $r2 track_fine]
} -result {1 1 1 1 0 1}

test system-droop-worse {droops: the worse range of each record kind, in both orders} -body {
    set d [t::dir droops]
    t::sysset $d {droop 0.05 droop_rep 0.03} {droop 0.02 droop_rep 0.09}
    set r1 [t::run post_system.tcl --dir $d {*}$S]
    set d2 [t::dir droops2]
    t::sysset $d2 {droop 0.02 droop_rep 0.09} {droop 0.05 droop_rep 0.03}
    set r2 [t::run post_system.tcl --dir $d2 {*}$S]
    list [t::within [t::fig $r1 droop_pct] 5.0 0.01] [t::within [t::fig $r1 droop_rep_pct] 9.0 0.01] \
        [t::within [t::fig $r2 droop_pct] 5.0 0.01] [t::within [t::fig $r2 droop_rep_pct] 9.0 0.01]
} -result {1 1 1 1}

test system-repv-missing {no repeat rail record: fail for that range} -body {
    set d [t::dir repv]
    t::sysset $d
    file delete [file join $d sys_repv_fine.txt]
    set r [t::run post_system.tcl --dir $d {*}$S]
    list [expr {[dict get $r rc] != 0}] [t::has $r track_fine] [t::has $r track_wide] [t::has $r droop_rep_pct]
} -result {1 0 1 0}

test system-swapped {i_prim and v_agg columns swapped: fail for that range} -body {
    set d [t::dir swap]
    t::sysset $d
    set f [file join $d sys_rand_fine.txt]
    set out {}
    foreach l [split [string trim [t::readfile $f]] \n] {
        lassign [regexp -all -inline {\S+} $l] a b c e g h
        lappend out "$a $b $c $h $g $e"
    }
    t::writefile $f [join $out \n]\n
    set r [t::run post_system.tcl --dir $d {*}$S]
    list [expr {[dict get $r rc] != 0}] [t::has $r track_fine] [t::has $r droop_pct] \
        [t::has $r track_wide] [regexp {v_agg} [dict get $r err]]
} -result {1 0 0 1 1}

test system-novcore {no --vcore and no SIGNOFF_VCORE: fail before any figure} -body {
    set d [t::dir novcore]
    t::sysset $d
    set r [t::run post_system.tcl --dir $d --skip 5e-9]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]]
} -result {1 0}

test system-skip-late {--skip beyond the record: fail} -body {
    set d [t::dir late]
    t::sysset $d
    set r [t::run post_system.tcl --dir $d --skip 1e-6 --vcore 1.2]
    list [expr {[dict get $r rc] != 0}] [t::has $r track_wide] [t::has $r track_fine]
} -result {1 0 0}

test system-range {--range: one range's files alone, that range's figures alone, in either range} -body {
    set d [t::dir range]
    set k [t::sysrange $d fine {fs 100.0 gain 1.0 fc 0.6e9 delay 211e-12 err 0.5 droop 0.03}]
    set r [t::run post_system.tcl --dir $d --range fine {*}$S]
    set d2 [t::dir range2]
    set k2 [t::sysrange $d2 wide {fs 500.0 gain 0.2 fc 1.2e9 delay 137e-12 err 2.0 droop 0.05}]
    set r2 [t::run post_system.tcl --dir $d2 --range wide {*}$S]
    list [dict get $r rc] [t::near [t::fig $r track_fine] [dict get $k errrms] 0.02] \
        [t::within [t::fig $r peak_pct_fine] 80 0.2] [t::within [t::fig $r droop_pct] 3.0 0.01] \
        [t::has $r track_wide] [t::has $r peak_pct] \
        [dict get $r2 rc] [t::near [t::fig $r2 track_wide] [dict get $k2 errrms] 0.02] \
        [t::within [t::fig $r2 droop_pct] 5.0 0.01] [t::has $r2 track_fine]
} -result {0 1 1 1 0 0 0 1 1 0}

test system-range-missing {--range fine where only the wide files exist: fail, no figure} -body {
    set d [t::dir rmiss]
    t::sysrange $d wide {}
    set r [t::run post_system.tcl --dir $d --range fine {*}$S]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]]
} -result {1 0}

test system-range-bad {--range other than wide, fine or both: fail before any figure} -body {
    set d [t::dir rbad]
    t::sysset $d
    set r [t::run post_system.tcl --dir $d --range wid {*}$S]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]]
} -result {1 0}

test system-rep-skip {--rep-skip: an earlier full-scale peak of the repeat record is left out; without it, not} -body {
    set d [t::dir repskip]
    t::sysrange $d wide {}
    # repeat record: 1.0 FS from 1 to 3 ns, then 0.8 FS from 6 to 9 ns
    set t [t::times 6000 2e-12]
    set i {}
    foreach a [t::ramp $t 1e-9 3e-9 500.0] b [t::ramp $t 6e-9 9e-9 400.0] { lappend i [expr {$a + $b}] }
    t::wrdata [file join $d sys_rep_wide.txt] [list $t $i]
    set r1 [t::run post_system.tcl --dir $d --range wide --skip 0.5e-9 --rep-skip 5e-9 --vcore 1.2]
    set r2 [t::run post_system.tcl --dir $d --range wide --skip 0.5e-9 --vcore 1.2]
    list [t::within [t::fig $r1 rep_peak_pct_wide] 80 0.2] [t::within [t::fig $r2 rep_peak_pct_wide] 100 0.2]
} -result {1 1}

# --- peak.tcl ---

proc peakfile {file t1 t2 rate {dt 2e-12} {n 6000}} {
    set t [t::times $n $dt]
    t::wrdata $file [list $t [t::ramp $t $t1 $t2 $rate]]
}

test peak-steady {di/dt held long at 0.8 FS: 80 %} -body {
    set d [t::dir pk1]
    peakfile [file join $d rep.txt] 2e-9 8e-9 400.0
    set r [t::run peak.tcl [file join $d rep.txt] 1e9 500]
    set o [string trim [dict get $r out]]
    list [dict get $r rc] [llength [split $o \n]] [t::within $o 80 0.05]
} -result {0 1 1}

test peak-pulse {100 ps of full-scale di/dt through 1 GHz: 1 - exp(-2 pi fc T)} -body {
    set d [t::dir pk2]
    peakfile [file join $d rep.txt] 2e-9 2.1e-9 500.0
    set r [t::run peak.tcl [file join $d rep.txt] 1e9 500]
    t::near [string trim [dict get $r out]] [expr {100.0 * (1 - exp(-2 * $t::PI * 1e9 * 100e-12))}] 0.01
} -result 1

test peak-negative {a falling current gives the same peak} -body {
    set d [t::dir pk3]
    peakfile [file join $d rep.txt] 2e-9 2.1e-9 -500.0
    set r [t::run peak.tcl [file join $d rep.txt] 1e9 500]
    t::near [string trim [dict get $r out]] [expr {100.0 * (1 - exp(-2 * $t::PI * 1e9 * 100e-12))}] 0.01
} -result 1

test peak-skip {--skip ignores an earlier, larger peak} -body {
    set d [t::dir pk4]
    set t [t::times 8000 2e-12]
    set i {}
    foreach a [t::ramp $t 1e-9 3e-9 1000.0] b [t::ramp $t 9e-9 12e-9 400.0] { lappend i [expr {$a + $b}] }
    t::wrdata [file join $d rep.txt] [list $t $i]
    set r1 [t::run peak.tcl [file join $d rep.txt] 1e9 500 --skip 6e-9]
    set r2 [t::run peak.tcl [file join $d rep.txt] 1e9 500]
    list [t::within [string trim [dict get $r1 out]] 80 0.05] [t::within [string trim [dict get $r2 out]] 200 0.1]
} -result {1 1}

test peak-fs {the percentage is of the FS argument: FS 100 reads five times FS 500} -body {
    set d [t::dir pk5]
    peakfile [file join $d rep.txt] 2e-9 8e-9 80.0
    set r [t::run peak.tcl [file join $d rep.txt] 1e9 100]
    t::within [string trim [dict get $r out]] 80 0.05
} -result 1

test peak-suffix {SPICE suffixes as decks write them: FC 1g, --skip 1n} -body {
    set d [t::dir pk8]
    peakfile [file join $d rep.txt] 2e-9 2.1e-9 500.0
    set r [t::run peak.tcl [file join $d rep.txt] 1g 500 --skip 1n]
    t::near [string trim [dict get $r out]] [expr {100.0 * (1 - exp(-2 * $t::PI * 1e9 * 100e-12))}] 0.01
} -result 1

test peak-usage {bad arguments: nothing on stdout, exit 1} -body {
    set d [t::dir pk6]
    peakfile [file join $d rep.txt] 2e-9 8e-9 400.0
    set r1 [t::run peak.tcl [file join $d rep.txt] 1x 500]
    set r2 [t::run peak.tcl [file join $d rep.txt] 1e9]
    list [dict get $r1 rc] [dict get $r1 out] [dict get $r2 rc] [dict get $r2 out]
} -result {1 {} 1 {}}

test peak-nonuniform {a record that was not linearized: nothing on stdout, exit 1} -body {
    set d [t::dir pk7]
    set t {}
    set x 0.0
    for {set k 0} {$k < 500} {incr k} { lappend t $x; set x [expr {$x + ($k % 2 ? 1e-12 : 3e-12)}] }
    t::wrdata [file join $d rep.txt] [list $t [t::ramp $t 0.1e-9 0.5e-9 400.0]]
    set r [t::run peak.tcl [file join $d rep.txt] 1e9 500]
    list [dict get $r rc] [dict get $r out]
} -result {1 {}}

t::cleanup
cleanupTests
