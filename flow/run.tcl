# culdi_agg_ctrl through the kit's stock OpenROAD flow, then timed at the slow and the fast Liberty corner.
#
#   tclsh flow/run.tcl          (from the project's root, with SIGNOFF_DIR set: the "flow" bench of signoff/culdi.toml)
#
# 1. ORFS ($FLOW_HOME, default /opt/orfs/flow; platform ihp-sg13g2, flow/config.mk) from synthesis through detailed
#    routing, then its finish and KLayout DRC steps, in $SIGNOFF_DIR/orfs (WORK_HOME). Two cores.
# 2. flow/sta.tcl on the routed database with OpenRCX parasitics, one Liberty corner at a time: slow (1.08 V, 125 C)
#    and fast (1.32 V, -40 C), each with flow/constraint.sdc's 5 % derate (early 0.95, late 1.05).
# Prints route_drc, antenna, drc_block (the DRC deck's rules but its global density ones), drc_chip_density (those:
# the chip's fill meets them, printed, not added), violations (the sum of the first three), the slacks of each
# corner and setup_slack_ns, hold_slack_ns (the worse corner's). Any failed step, missing report or unread figure
# exits non-zero.

set root [pwd]
source [file join $root scripts flow_reports.tcl]

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} { fail "SIGNOFF_DIR is not set" }
set out [file normalize $::env(SIGNOFF_DIR)]
set flowhome /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} { set flowhome $::env(FLOW_HOME) }
if {![file isfile [file join $flowhome Makefile]]} { fail "no ORFS Makefile in $flowhome" }
set work [file join $out orfs]
file mkdir $work
set make [list make -C $flowhome DESIGN_CONFIG=[file join $root flow config.mk] FLOW_HOME=$flowhome \
    WORK_HOME=$work NUM_CORES=2]

# Through routing, then finish and DRC. A failed step fails make; the tail of its log goes to stderr.
foreach target {route drc} {
    set log [file join $out flow_$target.log]
    if {[catch {exec {*}$make $target >& $log} msg]} {
        catch {exec tail -20 $log >@ stderr}
        fail "ORFS make $target failed (log $log)"
    }
}

set sub [file join ihp-sg13g2 culdi_agg_ctrl base]
set results [file join $work results $sub]
set reports [file join $work reports $sub]
set logs [file join $work logs $sub]
set platform [file join $flowhome platforms ihp-sg13g2]

if {[catch {
    set route [::flowrep::route_drc [file join $reports 5_route_drc.rpt]]
    set ant [::flowrep::antennas [file join $logs 5_2_route.log]]
    lassign [::flowrep::drc_split [::flowrep::klayout_drc [file join $reports 6_drc.lyrdb]]] block chip
} msg]} { fail $msg }

set slacks {setup {} hold {}}
foreach corner {slow fast} lib {sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set env(STA_ODB) [file join $results 5_route.odb]
    set env(STA_LIB) [file join $platform lib $lib]
    set env(STA_SDC) [file join $root flow constraint.sdc]
    set env(STA_RCX) [file join $platform rcx_patterns.rules]
    set env(STA_REPORT) [file join $out sta_$corner.rpt]
    set log [file join $out sta_$corner.log]
    if {[catch {exec openroad -exit -no_init [file join $root flow sta.tcl] >& $log} msg]} {
        catch {exec tail -20 $log >@ stderr}
        fail "openroad timing at $corner failed (log $log)"
    }
    if {[catch {::flowrep::sta [::flowrep::readfile $log]} r]} { fail "$corner: $r" }
    puts "setup_slack_${corner}_ns = [dict get $r setup]"
    puts "hold_slack_${corner}_ns = [dict get $r hold]"
    dict lappend slacks setup [dict get $r setup]
    dict lappend slacks hold [dict get $r hold]
}

puts "route_drc = $route"
puts "antenna = $ant"
puts "drc_block = $block"
puts "drc_chip_density = $chip"
puts "violations = [expr {$route + $ant + $block}]"
puts "setup_slack_ns = [::flowrep::worst [dict get $slacks setup]]"
puts "hold_slack_ns = [::flowrep::worst [dict get $slacks hold]]"
