# en_model.tcl -- the judged record's aggressor setting from the aggressor's model, on chain records with known
# answers (--chains), and once on the model itself.

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Chain records as the model's testbench writes them (t i_0 t i_1 ... t i_7), 10 ps a step. Chain k draws a current
# ramp of 2^k x U mA/ns held for 5 ns from its start: in the repeat record every chain starts at 10 ns; in the random
# record chains 0 to 3 start at 60 ns and chains 4 to 7 at 120 ns. Held long against the 1 GHz pole, each
# setting's band-limited peak is U times its weight (repeat) or the larger of its two nibbles' weights (random).
set U 2.0
proc chainsfile {file n starts} {
    set t [t::times $n 1e-11]
    set cols {}
    for {set k 0} {$k < 8} {incr k} {
        set t1 [lindex $starts $k]
        lappend cols $t [t::ramp $t $t1 [expr {$t1 + 5e-9}] [expr {(2 ** $k) * $::U}]]
    }
    t::wrdata $file $cols
}
set D [t::dir chains]
chainsfile [file join $D agg_chains_rep.txt] 1900 [lrepeat 8 10e-9]
chainsfile [file join $D agg_chains_rand.txt] 14000 {60e-9 60e-9 60e-9 60e-9 120e-9 120e-9 120e-9 120e-9}
set A [list --chains $D --rep-skip 8e-9 --rand-skip 40e-9]

proc setting {r} { string trim [dict get $r out] }

test en-model-rep {from a repeat record at the target: the random setting whose peak equals its weight} -body {
    # setting 44 at 80 %: the random peak wanted is 44 U; 48 (two high chains) gives 48 U, the nearest
    set r [t::run en_model.tcl 1e9 500 --from rep --en 44 --pct 80 {*}$A]
    list [dict get $r rc] [setting $r]
} -result {0 48}

test en-model-scale {the measured peak scales the weight wanted by (target/pct)^(1/g)} -body {
    # 24 at 40 %: g 1 wants 48 U (setting 48), g 0.5 wants 96 U (setting 96, the first of that weight)
    set r1 [t::run en_model.tcl 1e9 500 --from rep --en 24 --pct 40 --g 1.0 {*}$A]
    set r2 [t::run en_model.tcl 1e9 500 --from rep --en 24 --pct 40 --g 0.5 {*}$A]
    set r3 [t::run en_model.tcl 1e9 500 --from rep --en 24 --pct 160 --g 1.0 {*}$A]
    list [setting $r1] [setting $r2] [setting $r3]
} -result {48 96 12}

test en-model-rand {from a random record: never the same setting again} -body {
    # 48 at 80 % wants 48 U again; 49 is the next setting of that peak
    set r [t::run en_model.tcl 1e9 500 --from rand --en 48 --pct 80 {*}$A]
    list [dict get $r rc] [setting $r]
} -result {0 49}

test en-model-window {the random record is read from --rand-skip: the high chains' burst alone counts after 100 ns} -body {
    # from 100 ns only chains 4 to 7 draw: setting 7 (low chains) has no peak there, so 7 at 80 % fails
    set r1 [t::run en_model.tcl 1e9 500 --from rand --en 7 --pct 80 --chains $D --rand-skip 100e-9]
    set r2 [t::run en_model.tcl 1e9 500 --from rand --en 7 --pct 80 {*}$A]
    list [expr {[dict get $r1 rc] != 0}] [dict get $r1 out] [dict get $r2 rc] [setting $r2]
} -result {1 {} 0 6}

test en-model-bad {bad arguments, a missing or garbled record: nothing on stdout, exit 1} -body {
    set r1 [t::run en_model.tcl 1e9 500 --from both --en 44 --pct 80 {*}$A]
    set r2 [t::run en_model.tcl 1e9 500 --from rep --en 300 --pct 80 {*}$A]
    set r3 [t::run en_model.tcl 1e9 500 --from rep --en 44 {*}$A]
    set e [t::dir empty]
    set r4 [t::run en_model.tcl 1e9 500 --from rep --en 44 --pct 80 --chains $e]
    set g [t::dir garbled]
    file copy [file join $D agg_chains_rand.txt] $g
    t::writefile [file join $g agg_chains_rep.txt] "0 1 2\n3 4 5\n"
    set r5 [t::run en_model.tcl 1e9 500 --from rep --en 44 --pct 80 --chains $g]
    lmap r [list $r1 $r2 $r3 $r4 $r5] { list [expr {[dict get $r rc] != 0}] [dict get $r out] }
} -result {{1 {}} {1 {}} {1 {}} {1 {}} {1 {}}}

test en-model-run {the aggressor's model itself: a wide setting above the repeat one, the records written} -body {
    # The model's random record peaks below its repeat bursts, so the same peak needs a larger setting.
    set d [t::dir model]
    set r [t::run en_model.tcl 1.6e9 500 --from rep --en 57 --pct 75 --dir $d]
    set e [setting $r]
    list [dict get $r rc] [expr {$e > 57 && $e <= 255}] \
        [file exists [file join $d agg_chains_rep.txt]] [file exists [file join $d agg_chains_rand.txt]]
} -result {0 1 1 1}

t::cleanup
cleanupTests
