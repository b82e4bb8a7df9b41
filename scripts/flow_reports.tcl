# flow_reports.tcl -- reads the stock OpenROAD flow's own reports for flow/run.tcl (sourced; tests/flow.test).
# Each proc fails (Tcl error) on a missing file, a garbled line or an absent figure: never a zero.

namespace eval ::flowrep {
    # The sg13g2_minimal deck's global density rules: the ones it runs under its own densityRules switch. They are
    # met by the chip's fill over the whole die (800 um tiles and global figures), not by a 0.01 mm2 block.
    variable CHIP_DENSITY {AFil.g/g1 AFil.g2/g3 GFil.g M1.j/k M2.j/k M3.j/k M4.j/k M5.j/k
        M1Fil.h/k M2Fil.h/k M3Fil.h/k M4Fil.h/k M5Fil.h/k TM1.c/d TM2.c/d LBE.i}
}

proc ::flowrep::readfile {file} {
    if {![file isfile $file]} { error "no report $file" }
    set fh [open $file]
    set s [read $fh]
    close $fh
    return $s
}

# The detailed router's DRC report (5_route_drc.rpt): three lines a violation ("violation type: T", "srcs: ...",
# "bbox = ( x, y ) - ( x, y ) on Layer L"). Returns the count; an empty report is 0.
proc ::flowrep::route_drc {file} {
    set n 0
    set field 0
    set ln 0
    foreach line [split [readfile $file] \n] {
        incr ln
        if {[string trim $line] eq ""} continue
        switch $field {
            0 { set ok [regexp {^\s*violation type: \S} $line] }
            1 { set ok [regexp {^\s*srcs:} $line] }
            2 { set ok [regexp {^\s*bbox = \( [-0-9.e]+, [-0-9.e]+ \) - \( [-0-9.e]+, [-0-9.e]+ \) on Layer \S} $line] }
        }
        if {!$ok} { error "$file line $ln: unread line: $line" }
        if {$field == 2} { incr n }
        set field [expr {($field + 1) % 3}]
    }
    if {$field != 0} { error "$file: a violation cut short" }
    return $n
}

# The detailed route log (5_2_route.log): its last antenna check, "Found N net violations" and "Found N pin
# violations" (check_antennas). Returns the net violations, the count the rule is judged by.
proc ::flowrep::antennas {file} {
    set s [readfile $file]
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $s]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} $s]
    if {![llength $nets] || ![llength $pins]} { error "$file: no antenna check (ANT-0002, ANT-0001)" }
    return [lindex $nets end]
}

# KLayout's DRC marker database (6_drc.lyrdb). Returns a dict rule -> count of markers.
proc ::flowrep::klayout_drc {file} {
    set s [readfile $file]
    if {![regexp {<report-database>} $s] || ![regexp {</report-database>} $s]} {
        error "$file: not a whole KLayout report database"
    }
    if {![regexp {<generator>drc: script='[^']*'</generator>} $s]} { error "$file: no DRC deck named" }
    set r {}
    set items [regexp -all -inline {<item>.*?</item>} $s]
    if {[llength $items] != [regexp -all {<item>} $s]} { error "$file: an item not closed" }
    foreach it $items {
        if {![regexp {<category>'?([^<']+)'?</category>} $it -> cat]} { error "$file: an item without a rule" }
        dict incr r $cat
    }
    return $r
}

# Splits rule counts into {block chip}: violations the block must not have, and the chip-level density rules.
proc ::flowrep::drc_split {counts} {
    variable CHIP_DENSITY
    set block 0
    set chip 0
    dict for {rule n} $counts {
        if {$rule in $CHIP_DENSITY} { incr chip $n } else { incr block $n }
    }
    return [list $block $chip]
}

# flow/sta.tcl's output at one corner: "worst_setup_ns X", "worst_hold_ns X", "check_setup N". Returns a dict
# setup hold; unconstrained or unclocked endpoints (check_setup N > 0) fail.
proc ::flowrep::sta {text} {
    set r {}
    foreach key {worst_setup_ns worst_hold_ns check_setup} {
        set hits [regexp -all -inline -line "^$key (\\S+)\$" $text]
        if {[llength $hits] != 2} { error "sta: $key printed [expr {[llength $hits] / 2}] times" }
        set v [lindex $hits 1]
        if {![string is double -strict $v]} { error "sta: $key is not a number: $v" }
        dict set r $key $v
    }
    if {[dict get $r check_setup] != 0} { error "sta: check_setup found [dict get $r check_setup] problems" }
    # OpenSTA gives a very large slack when no path is timed.
    foreach key {worst_setup_ns worst_hold_ns} {
        if {abs([dict get $r $key]) > 1e3} { error "sta: $key [dict get $r $key]: no path timed" }
    }
    return [dict create setup [dict get $r worst_setup_ns] hold [dict get $r worst_hold_ns]]
}

# The worst (least) of a list of slacks.
proc ::flowrep::worst {slacks} {
    if {![llength $slacks]} { error "no slack" }
    return [tcl::mathfunc::min {*}$slacks]
}
