# flow.test -- scripts/flow_reports.tcl, which reads the stock OpenROAD flow's reports for flow/run.tcl, on fixture
# texts in tests/cases/flow_* (the detailed router's DRC report, the route log's antenna lines, KLayout's DRC
# database, flow/sta.tcl's output at two corners), and flow/run.tcl's refusal to run without SIGNOFF_DIR.

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $t::ROOT scripts flow_reports.tcl]

proc case {name} { file join $t::ROOT tests cases $name }

# 1 when the script errs (an unread input never passes as a figure).
proc errs {args} { expr {[catch {uplevel 1 $args}] ? 1 : 0} }

test flow-route-drc {three violations counted; an empty report is 0; a cut or missing report fails} -body {
    set d [t::dir route]
    t::writefile [file join $d empty.rpt] ""
    list [::flowrep::route_drc [case flow_route_drc.rpt]] [::flowrep::route_drc [file join $d empty.rpt]] \
        [errs ::flowrep::route_drc [case flow_route_drc_cut.rpt]] [errs ::flowrep::route_drc [file join $d none.rpt]]
} -result {3 0 1 1}

test flow-route-drc-garbled {a line of another form fails} -body {
    set d [t::dir garbled]
    t::writefile [file join $d g.rpt] "violation type: Short\n\tsrcs: net a net b\n\tbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal1\n"
    errs ::flowrep::route_drc [file join $d g.rpt]
} -result 1

test flow-antennas {the last antenna check's net count, not the first; a log without one fails} -body {
    set d [t::dir ant]
    t::writefile [file join $d none.log] "\[INFO DRT-0199\]   Number of violations = 0.\n"
    list [::flowrep::antennas [case flow_route.log]] [errs ::flowrep::antennas [file join $d none.log]]
} -result {2 1}

test flow-klayout-drc {markers by rule; the global density rules apart from the block's} -body {
    set c [::flowrep::klayout_drc [case flow_drc.lyrdb]]
    list [lsort -stride 2 -index 0 $c] [::flowrep::drc_split $c] [::flowrep::drc_split [::flowrep::klayout_drc [case flow_drc_clean.lyrdb]]]
} -result {{M1.b 2 M2.j/k 1 TM1.c/d 1 V2.a 1} {3 2} {0 0}}

test flow-klayout-drc-garbled {a cut database, an item without a rule and a missing file fail} -body {
    set d [t::dir lyrdb]
    set s [t::readfile [case flow_drc.lyrdb]]
    t::writefile [file join $d cut.lyrdb] [string range $s 0 [expr {[string first </items> $s] - 1}]]
    set cat <category>'M2.j/k'</category>
    set n [string first $cat $s]
    t::writefile [file join $d nocat.lyrdb] [string replace $s $n [expr {$n + [string length $cat] - 1}] ""]
    list [errs ::flowrep::klayout_drc [file join $d cut.lyrdb]] [errs ::flowrep::klayout_drc [file join $d nocat.lyrdb]] \
        [errs ::flowrep::klayout_drc [file join $d none.lyrdb]]
} -result {1 1 1}

test flow-sta {each corner's slacks; the worst over both corners, in both orders} -body {
    set a [::flowrep::sta [t::readfile [case flow_sta_slow.log]]]
    set b [::flowrep::sta [t::readfile [case flow_sta_fast.log]]]
    list $a $b \
        [::flowrep::worst [list [dict get $a setup] [dict get $b setup]]] \
        [::flowrep::worst [list [dict get $b setup] [dict get $a setup]]] \
        [::flowrep::worst [list [dict get $a hold] [dict get $b hold]]] \
        [::flowrep::worst [list [dict get $b hold] [dict get $a hold]]]
} -result {{setup 2.2257 hold 0.2902} {setup 2.7141 hold -0.0646} 2.2257 2.2257 -0.0646 -0.0646}

test flow-sta-garbled {a missing, doubled or unread slack, a check_setup complaint or an untimed design fails} -body {
    set s [t::readfile [case flow_sta_slow.log]]
    list [errs ::flowrep::sta [regsub -line {^worst_hold_ns .*$} $s ""]] \
        [errs ::flowrep::sta "$s\nworst_setup_ns 1.0\n"] \
        [errs ::flowrep::sta [regsub -line {^worst_setup_ns .*$} $s "worst_setup_ns nan"]] \
        [errs ::flowrep::sta [regsub -line {^check_setup 0$} $s "check_setup 2"]] \
        [errs ::flowrep::sta [regsub -line {^worst_setup_ns .*$} $s "worst_setup_ns 1e+30"]] \
        [errs ::flowrep::worst {}]
} -result {1 1 1 1 1 1}

test flow-run-no-dir {flow/run.tcl without SIGNOFF_DIR exits non-zero before the flow} -body {
    set saved ""
    if {[info exists ::env(SIGNOFF_DIR)]} { set saved $::env(SIGNOFF_DIR) }
    unset -nocomplain ::env(SIGNOFF_DIR)
    set here [pwd]
    cd $t::ROOT
    set rc [catch {exec [info nameofexecutable] flow/run.tcl 2>@1} msg]
    cd $here
    if {$saved ne ""} { set ::env(SIGNOFF_DIR) $saved }
    list $rc [string match *SIGNOFF_DIR* $msg]
} -result {1 1}

t::cleanup
cleanupTests
