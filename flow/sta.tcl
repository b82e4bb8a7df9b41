# Times the routed culdi_agg_ctrl at one Liberty corner: openroad -exit -no_init flow/sta.tcl (run by flow/run.tcl).
# Environment: STA_ODB (the routed database), STA_LIB (one corner's Liberty), STA_SDC (flow/constraint.sdc, which
# holds the 5 % derate), STA_RCX (the platform's OpenRCX rules), STA_REPORT (the paths are written there).
# Prints "worst_setup_ns X" (recovery included), "worst_hold_ns X" (removal included) and "check_setup N" (lines of
# check_setup's complaints: unconstrained endpoints, unclocked sinks, loops).
foreach v {STA_ODB STA_LIB STA_SDC STA_RCX STA_REPORT} {
    if {![info exists ::env($v)]} { error "sta.tcl: $v is not set" }
}
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
# The clock through its built tree.
set_propagated_clock [all_clocks]
# Wire parasitics from the routed shapes (OpenRCX), not estimated.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX)

with_output_to_variable chk { check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks }
set fh [open $::env(STA_REPORT) w]
puts $fh "check_setup:\n$chk"
close $fh
report_checks -path_delay max -group_path_count 3 -digits 4 >> $::env(STA_REPORT)
report_checks -path_delay min -group_path_count 3 -digits 4 >> $::env(STA_REPORT)
puts "worst_setup_ns [format %.4f [sta::worst_slack -max]]"
puts "worst_hold_ns [format %.4f [sta::worst_slack -min]]"
puts "check_setup [llength [lsearch -all -inline -not [split $chk \n] {}]]"
