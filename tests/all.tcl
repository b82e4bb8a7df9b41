# all.tcl -- run every tests/*.test, each in its own tclsh, and sum the results.
#
# usage: tclsh tests/all.tcl
# The last line reads "tcltest: N passed, N failed" (every failure counted). Exits
# non-zero when a failed test, or a test file that did not finish, is not named in
# tests/known_misses.txt (one test name a line, a reason after '#').

set here [file dirname [file normalize [info script]]]

set known {}
set kfile [file join $here known_misses.txt]
if {[file exists $kfile]} {
    set fh [open $kfile]
    foreach line [split [read $fh] \n] {
        set name [string trim [lindex [split $line #] 0]]
        if {$name ne ""} { lappend known $name }
    }
    close $fh
}

set passed 0
set failed 0
set skipped 0
set failures {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set tail [file tail $file]
    set rc [catch {exec [info nameofexecutable] $file 2>@1} out]
    if {$rc} { regsub {\n?child process exited abnormally$} $out "" out }
    puts -nonewline $out
    if {![string match *\n $out]} { puts "" }
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $out]
    foreach {- n} $names {
        if {$n ni $failures} { lappend failures $n }
    }
    if {[regexp -line "^${tail}:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
             $out -> tot p s f]} {
        incr passed $p
        incr skipped $s
        incr failed $f
        # A count without names (an error outside a test) still counts, by file.
        set named [expr {[llength $names] / 2}]
        if {$f > $named} { lappend failures $tail }
    } else {
        # The file did not reach its summary: count it as one failure, by its name.
        incr failed
        lappend failures $tail
    }
}

set unknown {}
foreach n $failures {
    if {$n in $known} {
        puts "known miss: $n"
    } else {
        lappend unknown $n
    }
}
if {$passed + $failed == 0} {
    # No test ran (no file found, or none reached a summary): that is a failure, never a pass.
    puts "no test ran"
    lappend unknown {no test ran}
    incr failed
}
if {[llength $unknown]} { puts "unexpected failures: [join $unknown {, }]" }
if {$skipped} { puts "skipped: $skipped" }
puts "tcltest: $passed passed, $failed failed"
exit [expr {[llength $unknown] ? 1 : 0}]
