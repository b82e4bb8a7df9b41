# agg_ctrl.test -- the aggressor's control logic: rtl/culdi_agg_ctrl.sv in Icarus against known answers
# (tests/cases/agg_ctrl_tb.sv), and scripts/synth_agg_ctrl.tcl's SPICE subcircuit. Without iverilog, vvp or
# yosys these tests fail.

source [file join [file dirname [file normalize [info script]]] support.tcl]

# "name value" lines of the Icarus bench; a compile or run error fails the test.
proc icarus {} {
    set d [t::dir icarus]
    set vvp [file join $d tb.vvp]
    exec iverilog -g2012 -o $vvp [file join $t::ROOT tests cases agg_ctrl_tb.sv] \
        [file join $t::ROOT rtl culdi_agg_ctrl.sv] 2>@1
    set out [exec vvp -n $vvp 2>@1]
    set r {}
    foreach line [split $out \n] {
        if {[regexp {^([a-z_0-9]+) (-?[0-9]+)$} $line -> n v]} { dict set r $n $v }
    }
    return $r
}

# Synthesis in a copy of rtl/ and scripts/ (the script writes build/spice/ under its working folder).
proc synth {} {
    set d [t::dir synth]
    file mkdir [file join $d rtl] [file join $d scripts]
    file copy [file join $t::ROOT rtl culdi_agg_ctrl.sv] [file join $d rtl]
    file copy [file join $t::ROOT scripts synth_agg_ctrl.tcl] [file join $d scripts]
    set here [pwd]
    cd $d
    set rc [catch {exec env TMPDIR=/tmp yosys -q -c scripts/synth_agg_ctrl.tcl 2>@1} msg]
    cd $here
    if {$rc} { error "yosys: $msg" }
    return [t::readfile [file join $d build spice culdi_agg_ctrl.spice]]
}

test agg_ctrl-rtl {reset, LFSR period 127, chains toggling on one sequence one clock apart, repeat mode, trig} -body {
    set r [icarus]
    set want {reset_d 0 reset_trig 0 period 127 toggles0 64 toggles1 64 toggles2 64 toggles3 64
              toggles4 64 toggles5 64 toggles6 64 toggles7 64 not_shifted 0 repeat_misses 0
              after_lockup 254 period_after_lockup 127 trig_period 32 trig_high 16}
    set miss {}
    dict for {n v} $want {
        if {![dict exists $r $n]} { lappend miss "$n missing"; continue }
        if {[dict get $r $n] != $v} { lappend miss "$n [dict get $r $n] (want $v)" }
    }
    set miss
} -result {}

test agg_ctrl-synth {the SPICE subcircuit: its ports, 13 flops, every output a flop's Q, supplies on vdd and vss} -body {
    set net [synth]
    set sub [lindex [regexp -all -inline -line {^\.SUBCKT .*$} $net] 0]
    set inst [regexp -all -inline -line {^X\S+ .*$} $net]
    set flops 0
    set qnets {}
    set cells {}
    set supplies 1
    foreach line $inst {
        set f [regexp -all -inline {\S+} $line]
        set cell [lindex $f end]
        lappend cells $cell
        # SPICE port order of the kit cells: outputs first, then inputs, VDD, VSS last
        if {[lrange $f end-2 end-1] ne {vdd vss}} { set supplies 0 }
        if {$cell eq "sg13g2_dfrbpq_1"} { incr flops; lappend qnets [lindex $f 1] }
    }
    set outs {d0 d1 d2 d3 d4 d5 d6 d7 trig}
    set notq {}
    foreach o $outs { if {$o ni $qnets} { lappend notq $o } }
    list $sub $flops $notq $supplies [llength [lsearch -all -inline -not -glob $cells sg13g2_*]]
} -result {{.SUBCKT culdi_agg_ctrl vdd vss clk rst_n mode d0 d1 d2 d3 d4 d5 d6 d7 trig} 13 {} 1 0}

t::cleanup
cleanupTests
