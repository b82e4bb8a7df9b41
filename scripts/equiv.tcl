#!/usr/bin/env tclsh
# equiv.tcl -- the reduction against Magic's own netlist (the "equiv" bench): the simulated netlists of the drawn
# blocks (build/merged/, written by scripts/merge_fingers.tcl and scripts/merge_chains.tcl) must give the ac response
# that signoff's per-finger extraction (build/extracted/) gives.
#
# A command bench: signoff runs it once a corner from the project's root with SIGNOFF_HEADER (models, temperature,
# vdd, parameters, options) and SIGNOFF_NETLIST (the leaf cells as simulated) set, in SIGNOFF_DIR. It runs the ac deck
# of the bandwidth rows (benches/ac.sp) twice through the same header: once on the netlist as given (folder reduced/),
# once on a copy in which each drawn cell's subcircuit is Magic's extraction build/extracted/CELL.spice (folder
# magic/). Each run's |H(20 MHz)| and -3 dB frequency on each range come from ::culdi::ac_figures (scripts/measure.tcl),
# the code of the bandwidth rows.
#
# usage: tclsh scripts/equiv.tcl [--dir RUNDIR] [--deck benches/ac.sp] [--extracted build/extracted]
#                                [--cells "culdi_amp culdi_range culdi_drv"] [--ngspice ngspice]
# prints, for R in wide, fine: h20_R_reduced, h20_R_magic (|H(20 MHz)|, mV per mA/ns), bw_R_reduced_mhz,
#   bw_R_magic_mhz, h20_diff_R_pct and bw_diff_R_pct (reduced - Magic, in % of Magic's, signed);
#   h20_dev_pct and bw_dev_pct, the larger |diff| of the two ranges (the rows' figures).
# Fails when a netlist, a drawn cell, its extraction or a run's file is missing or garbled, when a cell's ports differ
# between the two netlists, when the reference holds a transistor of more than one finger (it is then no per-finger
# extraction), and when ngspice fails.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog equiv

namespace eval ::eq {
    variable RANGES {wide fine}
}

# The lines of subcircuit cell in a netlist's text (continuations joined) as {first last ports}, the indices of its
# .subckt and .ends lines in ::culdi::spice_lines of the text. Fails unless there is exactly one, with its .ends.
proc ::eq::block {lines cell what} {
    set found {}
    set i 0
    set start -1
    foreach l $lines {
        set f [regexp -all -inline {\S+} $l]
        set t [string tolower [lindex $f 0]]
        if {$t eq ".subckt"} {
            if {$start >= 0} { ::culdi::fail "$what: .subckt [lindex $f 1] inside subcircuit $cell" }
            if {[string equal -nocase [lindex $f 1] $cell]} {
                set start $i
                set ports [lrange $f 2 end]
            }
        } elseif {$t eq ".ends" && $start >= 0} {
            lappend found [list $start $i $ports]
            set start -1
        }
        incr i
    }
    if {$start >= 0} { ::culdi::fail "$what: subcircuit $cell has no .ends" }
    if {[llength $found] != 1} { ::culdi::fail "$what holds [llength $found] subcircuits $cell, not one" }
    set b [lindex $found 0]
    if {[llength [lindex $b 2]] == 0} { ::culdi::fail "$what: subcircuit $cell has no ports" }
    return $b
}

# The reference must be a per-finger extraction: every kit transistor of one finger (no ng or m above 1). Returns the
# count of transistors.
proc ::eq::per_finger {lines what} {
    set n 0
    foreach l $lines {
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] < 6 || ![regexp -nocase {^sg13_(lv|hv)_[np]mos$} [lindex $f 5]]} continue
        incr n
        foreach kv [lrange $f 6 end] {
            if {[regexp -nocase {^(ng|m)=(\S+)$} $kv -> k v] && [::culdi::num "$what [lindex $f 0] $k" $v] != 1} {
                ::culdi::fail "$what: [lindex $f 0] has $k=$v: the reference is not a per-finger extraction"
            }
        }
    }
    return $n
}

# The netlist text with each cell's subcircuit replaced by the one in DIR/CELL.spice (ports in the same order).
proc ::eq::swap_cells {text cells dir} {
    set lines [::culdi::spice_lines $text]
    foreach cell $cells {
        set file [file join $dir $cell.spice]
        if {![file readable $file]} { ::culdi::fail "$file: missing" }
        set fh [open $file]; set rtext [read $fh]; close $fh
        set rlines [::culdi::spice_lines $rtext]
        lassign [block $lines $cell "the netlist"] a b ports
        lassign [block $rlines $cell $file] ra rb rports
        if {[string tolower $ports] ne [string tolower $rports]} {
            ::culdi::fail "$cell: ports '$ports' in the netlist against '$rports' in $file"
        }
        set ref [lrange $rlines $ra $rb]
        if {![llength [lsearch -all -regexp [lrange $ref 1 end-1] {^\s*[A-Za-z]}]]} {
            ::culdi::fail "$file: subcircuit $cell holds no element"
        }
        per_finger $ref $file
        set lines [concat [lrange $lines 0 [expr {$a - 1}]] \
                       [list "* $cell: Magic's per-finger extraction $file (scripts/equiv.tcl)"] $ref \
                       [lrange $lines [expr {$b + 1}] end]]
    }
    return [join $lines \n]
}

# Figures of the two runs: dict R -> {h20_red h20_mag bw_red bw_mag} (|H20| in mV per mA/ns, bw in Hz).
proc ::eq::read_runs {reddir magdir} {
    variable RANGES
    set res {}
    foreach r $RANGES {
        set a [::culdi::ac_figures [file join $reddir ac_$r.txt]]
        set b [::culdi::ac_figures [file join $magdir ac_$r.txt]]
        dict set res $r [list [dict get $a m20] [dict get $b m20] [dict get $a f3db] [dict get $b f3db]]
    }
    return $res
}

# Print the figures; the rows' figures are the larger |reduced - Magic| / Magic over the ranges, in %.
proc ::eq::report {res} {
    set hdev {}
    set bdev {}
    dict for {r v} $res {
        lassign $v hr hm br bm
        if {!($hm > 0) || !($bm > 0)} { ::culdi::fail "$r: Magic's run gives no transfer or bandwidth" }
        set dh [expr {100.0 * ($hr / $hm - 1.0)}]
        set db [expr {100.0 * ($br / $bm - 1.0)}]
        ::culdi::figure h20_${r}_reduced $hr
        ::culdi::figure h20_${r}_magic $hm
        ::culdi::figure bw_${r}_reduced_mhz [expr {$br / 1e6}]
        ::culdi::figure bw_${r}_magic_mhz [expr {$bm / 1e6}]
        ::culdi::figure h20_diff_${r}_pct $dh
        ::culdi::figure bw_diff_${r}_pct $db
        lappend hdev [expr {abs($dh)}]
        lappend bdev [expr {abs($db)}]
    }
    ::culdi::figure h20_dev_pct [tcl::mathfunc::max {*}$hdev]
    ::culdi::figure bw_dev_pct [tcl::mathfunc::max {*}$bdev]
}

# The tests source this file with ::eq::library set, for its procedures alone.
if {[info exists ::eq::library]} { return }

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {dir "" deck benches/ac.sp extracted build/extracted
        cells "culdi_amp culdi_range culdi_drv" ngspice ngspice}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set dir [::culdi::rundir $opts]
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($v)] || ![file readable $::env($v)]} { ::culdi::fail "$v is not set to a readable file" }
    }
    set deck [dict get $opts deck]
    if {![file readable $deck]} { ::culdi::fail "$deck: missing" }
    set cells [dict get $opts cells]
    if {![llength $cells]} { ::culdi::fail "--cells is empty" }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set fh [open $netlist]; set text [read $fh]; close $fh
    set magic [file normalize [file join $dir cells_magic.spice]]
    set fh [open $magic w]
    puts $fh [::eq::swap_cells $text $cells [dict get $opts extracted]]
    close $fh
    set ngspice [dict get $opts ngspice]
    set secs {}
    foreach {name nl} [list reduced $netlist magic $magic] {
        set d [file join $dir $name]
        file delete -force $d
        file mkdir $d
        ::culdi::write_deck [file join $d run.sp] "$deck on $nl (written by scripts/equiv.tcl)" $header $nl $deck
        dict set secs $name [::culdi::run_ngspice $ngspice $d run.sp run.log]
    }
    ::eq::report [::eq::read_runs [file join $dir reduced] [file join $dir magic]]
    ::culdi::note [format "ac deck %s: %.1f s on the netlist as given, %.1f s with Magic's cells (%s)" \
        $deck [dict get $secs reduced] [dict get $secs magic] [join $cells {, }]]
}]} { ::culdi::finish }
::culdi::finish
