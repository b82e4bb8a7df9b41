# en_search.test -- scripts/en_search.tcl, the aggressor setting search, on records with known peaks.

source [file join [file dirname [file normalize [info script]]] support.tcl]

# A repeat record whose di/dt is held at share x FS (mA/ns, sign as given) from 2 to 8 ns:
# its band-limited peak (one pole at 1 GHz) is 100 x |share| % of FS.
proc rec {file share {fs 500.0}} {
    set t [t::times 6000 2e-12]
    t::wrdata $file [list $t [t::ramp $t 2e-9 8e-9 [expr {$share * $fs}]]]
}

# One search step in folder d at setting en with a record of the given share; extra options after.
proc step {d en share args} {
    rec [file join $d try.txt] $share
    return [t::run en_search.tcl [file join $d try.txt] [file join $d hist.txt] $en 1e9 500 \
                --out [file join $d rep.txt] {*}$args]
}

proc out {r} { string trim [dict get $r out] }

test en_search-hit {80 % of FS at the first setting: the search ends there, the record is kept} -body {
    set d [t::dir hit]
    set r [step $d 96 0.8]
    lassign [t::readfile [file join $d hist.txt]] en pct
    list [dict get $r rc] [out $r] $en [t::within $pct 80 0.05] \
        [expr {[t::readfile [file join $d rep.txt]] eq [t::readfile [file join $d try.txt]]}] \
        [file exists [file join $d try_96.txt]]
} -result {0 -96 96 1 1 1}

test en_search-first-up {50 % at setting 100: next 180 (100 (80 / 50)^(1 / 0.8)), no record chosen yet} -body {
    set d [t::dir up]
    set r [step $d 100 0.5]
    list [dict get $r rc] [out $r] [file exists [file join $d rep.txt]]
} -result {0 180 0}

test en_search-first-down {a falling current at 120 % of FS, setting 100: next 60 (100 (80 / 120)^1.25); the sign does not matter} -body {
    set d [t::dir down]
    set r [step $d 100 -1.2]
    list [dict get $r rc] [out $r] [t::within [lindex [t::readfile [file join $d hist.txt]] 1] 120 0.05]
} -result {0 60 1}

test en_search-fs {the percentage is of FS: 100 mA/ns held reads 20 % of 500, next setting 10 x 4^1.25} -body {
    set d [t::dir fs]
    set r [step $d 10 0.2]
    out $r
} -result 57

test en_search-power {two settings below: the power law through them} -body {
    set d [t::dir pow]
    step $d 100 0.5
    set r [step $d 150 0.7]
    # pct ~ en^g through (100, 50) and (150, 70); next = 150 (80 / 70)^(1 / g)
    set g [expr {log(70.0 / 50.0) / log(1.5)}]
    list [dict get $r rc] [out $r] [expr {int(round(150 * (80.0 / 70.0) ** (1.0 / $g)))}]
} -result {0 176 176}

test en_search-bracket {68 % at 10 and 95 % at 12: the log-log line gives 11} -body {
    set d [t::dir br]
    step $d 10 0.68
    set r [step $d 12 0.95]
    list [dict get $r rc] [out $r]
} -result {0 11}

test en_search-adjacent {no setting left between 68 % (10) and 95 % (11): the nearer to 80, in both orders} -body {
    set d1 [t::dir adj1]
    step $d1 10 0.68
    set r1 [step $d1 11 0.95]
    set d2 [t::dir adj2]
    step $d2 11 0.95
    set r2 [step $d2 10 0.68]
    # the chosen record is the one of setting 10 (68 %): its peak read back
    set pk [t::run peak.tcl [file join $d1 rep.txt] 1e9 500]
    list [out $r1] [out $r2] [t::within [out $pk] 68 0.05]
} -result {-10 -10 1}

test en_search-adjacent-high {within +- 3 of 80 none: 73 % (10) and 84 % (11) give the nearer, 11, in both orders} -body {
    set d1 [t::dir adh1]
    step $d1 10 0.73 --tol 3
    set r1 [step $d1 11 0.84 --tol 3]
    set d2 [t::dir adh2]
    step $d2 11 0.84 --tol 3
    set r2 [step $d2 10 0.73 --tol 3]
    list [out $r1] [out $r2]
} -result {-11 -11}

test en_search-target {aiming at 76 +- 4: 84 % goes on (to 100 (76 / 84)^1.25), 77 % ends it} -body {
    set d [t::dir tgt]
    set r1 [step $d 100 0.84 --target 76 --tol 4]
    set r2 [step $d 90 0.77 --target 76 --tol 4]
    list [out $r1] [out $r2]
} -result {88 -90}

test en_search-window-first {target 76: 69 % is nearer 76 than 86.5 %, but only 86.5 % is within 80 +- 10} -body {
    set d [t::dir win]
    step $d 10 0.69 --target 76 --tol 3
    set r [step $d 11 0.865 --target 76 --tol 3]
    out $r
} -result -11

test en_search-top {below 80 % at the largest setting: it ends there} -body {
    set d [t::dir top]
    set r [step $d 255 0.5]
    list [dict get $r rc] [out $r]
} -result {0 -255}

test en_search-tries {--tries 2: the second record ends the search at the nearer of the two} -body {
    set d [t::dir tries]
    step $d 100 0.5 --tries 2
    set r [step $d 160 0.6 --tries 2]
    out $r
} -result -160

test en_search-repeat {a setting run twice: error, nothing on stdout} -body {
    set d [t::dir rep]
    step $d 100 0.5
    set r [step $d 100 0.6]
    list [dict get $r rc] [out $r] [regexp {tried before} [dict get $r err]]
} -result {1 {} 1}

test en_search-missing {no record: error, nothing on stdout, nothing added to the history} -body {
    set d [t::dir miss]
    set r [t::run en_search.tcl [file join $d none.txt] [file join $d hist.txt] 10 1e9 500 --out [file join $d rep.txt]]
    list [dict get $r rc] [out $r] [file exists [file join $d hist.txt]]
} -result {1 {} 0}

test en_search-garbled {a garbled history line or record: error, nothing on stdout} -body {
    set d [t::dir garb]
    t::writefile [file join $d hist.txt] "10 68\neleven 95\n"
    set r1 [step $d 12 0.8]
    set d2 [t::dir garb2]
    t::writefile [file join $d2 try.txt] " 0 0\n 1e-12 0x10\n 2e-12 0\n"
    set r2 [t::run en_search.tcl [file join $d2 try.txt] [file join $d2 hist.txt] 10 1e9 500 --out [file join $d2 rep.txt]]
    list [dict get $r1 rc] [out $r1] [dict get $r2 rc] [out $r2]
} -result {1 {} 1 {}}

test en_search-usage {bad arguments: no --out, a setting out of range, a target window outside 80 +- 10} -body {
    set d [t::dir use]
    rec [file join $d try.txt] 0.8
    set r1 [t::run en_search.tcl [file join $d try.txt] [file join $d hist.txt] 10 1e9 500]
    set r2 [step $d 256 0.8]
    set r3 [step $d 0 0.8]
    set r4 [step $d 10 0.8 --target 86 --tol 5]
    lmap r [list $r1 $r2 $r3 $r4] { list [dict get $r rc] [out $r] }
} -result {{1 {}} {1 {}} {1 {}} {1 {}}}

t::cleanup
cleanupTests
