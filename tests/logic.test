# logic.test -- scripts/logic_bench.tcl's refusals, which end it before any compile: a missing parameter file, no
# output folder, an unknown option. (The benches themselves run as the "logic" bench of the sign-off.)

source [file join [file dirname [file normalize [info script]]] support.tcl]

test logic-missing-params {a parameter file that is not there: non-zero exit, the file named} -body {
    set r [t::runenv [list SIGNOFF_DIR [t::dir out]] logic_bench.tcl --params tests/cases/no_such.params]
    list [expr {[dict get $r rc] != 0}] [string match *no_such.params* [dict get $r err]] [t::has $r failures]
} -result {1 1 0}

test logic-no-out {neither --out nor SIGNOFF_DIR: non-zero exit} -body {
    set r [t::run logic_bench.tcl]
    list [expr {[dict get $r rc] != 0}] [t::has $r failures] [t::has $r reset_unknown]
} -result {1 0 0}

test logic-unknown-option {an unknown option: non-zero exit} -body {
    set r [t::runenv [list SIGNOFF_DIR [t::dir out2]] logic_bench.tcl --corner tt]
    expr {[dict get $r rc] != 0}
} -result 1

t::cleanup
cleanupTests
