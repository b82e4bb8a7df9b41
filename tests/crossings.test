# crossings.test -- scripts/crossings.tcl on a made-up `signoff sim` log: every figure and every row kept, the
# missed rows listed as failures, and failures on a corner with no line, an error line, or no row line.

source [file join [file dirname [file normalize [info script]]] support.tcl]

proc simlog {dir text} {
    set f [file join $dir sim.log]
    t::writefile $f $text
    return $f
}

set GOOD "ac x_a: bw_wide_mhz=1200, bw_fine_mhz=750
ac x_b: bw_wide_mhz=1100, bw_fine_mhz=700
row bandwidth_wide, met on the schematic: 1100 MHz (at least 1000) at x_b; 2 values from 1100 to 1200
row bandwidth_fine_stretch, missed on the schematic: 700 MHz (at least 750) at x_b; 2 values from 700 to 750, 1 outside
Not a sign-off. Schematic of culdi_amp; runs in build/x/spec
"

test crossings-known {figures, rows and the missed row} -body {
    set d [t::dir ok]
    set f [simlog $d $GOOD]
    set r [t::run crossings.tcl --log $f --runs $d --corners x_a,x_b --command "signoff sim x"]
    set o [dict get $r out]
    list [dict get $r rc] [regexp {\- x_b: bw_wide_mhz=1100, bw_fine_mhz=700} $o] \
        [regexp {## Failures\n\n- row bandwidth_fine_stretch, missed} $o] [regexp {Command: `signoff sim x`} $o] \
        [regexp {corner-by-block} $o]
} -result {0 1 1 1 0}

test crossings-all-met {no missed row: the failures section says so} -body {
    set d [t::dir met]
    set f [simlog $d [string map {missed met} $GOOD]]
    set r [t::run crossings.tcl --log $f --runs $d --corners x_a,x_b --command c]
    list [dict get $r rc] [regexp {None: every row was met} [dict get $r out]]
} -result {0 1}

test crossings-missing-corner {a bench with no line at one corner fails} -body {
    set d [t::dir nocorner]
    set f [simlog $d $GOOD]
    set r [t::run crossings.tcl --log $f --runs $d --corners x_a,x_b,x_c --command c]
    list [expr {[dict get $r rc] != 0}] [regexp {printed nothing at x_c} [dict get $r err]]
} -result {1 1}

test crossings-error-line {an error line in the log fails} -body {
    set d [t::dir err]
    set f [simlog $d "$GOOD\nac x_c: ngspice error: singular matrix\n"]
    set r [t::run crossings.tcl --log $f --runs $d --corners x_a,x_b --command c]
    list [expr {[dict get $r rc] != 0}] [regexp {singular matrix} [dict get $r err]]
} -result {1 1}

test crossings-no-rows {a log with no row line fails} -body {
    set d [t::dir norow]
    set f [simlog $d "ac x_a: bw_wide_mhz=1200\nac x_b: bw_wide_mhz=1100\n"]
    set r [t::run crossings.tcl --log $f --runs $d --corners x_a,x_b --command c]
    list [expr {[dict get $r rc] != 0}] [regexp {no row line} [dict get $r err]]
} -result {1 1}

test crossings-missing-log {a missing log fails} -body {
    set r [t::run crossings.tcl --log /nonexistent/sim.log --runs /tmp --corners x_a --command c]
    list [expr {[dict get $r rc] != 0}] [regexp {missing} [dict get $r err]]
} -result {1 1}

t::cleanup
cleanupTests
