#!/usr/bin/env tclsh
# corner_table.tcl -- the signed corner-by-block table from the runs of the blocks and ledger benches.
#
# usage: tclsh scripts/corner_table.tcl --runs DIR [--corners tt,slow_cold,...] [--out FILE]
# DIR is a `signoff sim --out` folder's spec/ folder: it reads DIR/blocks/CORNER/run.log and
# DIR/ledger/CORNER/command.log (lines "name = number", as the deck and the ledger command, scripts/ledger.tcl,
# print them). Writes a
# markdown table (to FILE, else stdout): per corner, each block's gain on both ranges and
# its change from the first corner in %, the -3 dB frequency of each block's own ratio,
# the product of the blocks' gains against the transfer targets (0.20 and 1.00 mV per
# mA/ns, within +-10 % by the plan), the supply current of each block and the least
# headroom of each block's devices at the full-scale peaks.
# Fails on a missing log, a figure missing from a log, a figure printed twice, or a
# product that disagrees with the transfer measured in the same run by more than 1 %.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog corner_table

# Figures "name = number" of a run log; a name printed twice is an error.
proc figs {file} {
    variable ::culdi::NUMRE
    if {![file exists $file]} { ::culdi::fail "$file: missing" }
    set fh [open $file]; set text [read $fh]; close $fh
    set d {}
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> n v]} {
            if {![regexp $::culdi::NUMRE $v]} { ::culdi::fail "$file: $n = $v is not a number" }
            if {[dict exists $d $n]} { ::culdi::fail "$file: $n printed twice" }
            dict set d $n $v
        }
    }
    return $d
}

proc need {d name file} {
    if {![dict exists $d $name]} { ::culdi::fail "$file: no figure $name" }
    return [dict get $d $name]
}

# The table's rows: {label figure format} (figure names with R for the range).
set GAINS {
    {"coil and Rd, A_in" ain_R %.3f}
    {"amplifier, A1" a1_R %.3f}
    {"range stage A, G" ga_R %.3f}
    {"range stage B, G" gb_R %.3f}
    {"driver, A3" a3_R %.3f}
    {"product (mV per mA/ns)" prod_R %.4f}
}
set POLES {
    {"coil and Rd" fin_R_ghz}
    {"amplifier" fa1_R_ghz}
    {"range stage A" fga_R_ghz}
    {"range stage B (with the driver)" fgb_R_ghz}
    {"driver (with pad, bond wire)" fa3_R_ghz}
}
set CURRENTS {
    {"amplifier (mirror inputs and outputs)" iamp_ma}
    {"range stages A and B (four sinks)" irng_ma}
    {"driver (follower)" idrv_ma}
    {"bias and the rest" ibias_ma}
    {"sensor, all" idd_ma}
}
set ROOMS {
    {"amplifier" room_amp_R_mv}
    {"range stage A" room_rga_R_mv}
    {"range stage B" room_rgb_R_mv}
    {"driver" room_drv_R_mv}
}
set TARGET {wide 0.20 fine 1.00}

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {runs "" corners "tt,slow_cold,slow_hot,fast_cold,x_ss_bcs_hot" out ""}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set runs [dict get $opts runs]
    if {$runs eq "" || ![file isdirectory $runs]} { ::culdi::fail "--runs must name a folder (got '$runs')" }
    set corners [split [dict get $opts corners] ,]
    if {[llength $corners] < 1} { ::culdi::fail "no corners" }
    foreach c $corners {
        set fb [file join $runs blocks $c run.log]
        set fl [file join $runs ledger $c command.log]
        set B($c) [figs $fb]
        set L($c) [figs $fl]
        foreach r {wide fine} {
            set p [need $B($c) prod_$r $fb]
            set h [need $B($c) h_$r $fb]
            if {abs($p - $h) > 0.01 * abs($h)} {
                ::culdi::fail [format "%s: %s product %.5g and measured transfer %.5g differ by more than 1 %%" $fb $r $p $h]
            }
        }
    }
    set c0 [lindex $corners 0]
    set o {}
    lappend o "| block | range | [join [lmap c $corners {set c}] { | }] |"
    lappend o "|---|---|[join [lmap c $corners {set x ---}] |]|"
    foreach row $GAINS {
        lassign $row label fig fmt
        foreach r {wide fine} {
            set f [string map [list R $r] $fig]
            set cells {}
            foreach c $corners {
                set v [need $B($c) $f [file join $runs blocks $c run.log]]
                set v0 [dict get $B($c0) $f]
                set cell [format $fmt $v]
                if {$c ne $c0} { append cell [format " (%+.1f %%)" [expr {100.0 * ($v / $v0 - 1)}]] }
                if {$fig eq "prod_R"} {
                    set t [dict get $TARGET $r]
                    append cell [format ", %+.1f %% of %.2f" [expr {100.0 * ($v / $t - 1)}] $t]
                }
                lappend cells $cell
            }
            lappend o "| $label | $r | [join $cells { | }] |"
        }
    }
    lappend o ""
    lappend o "-3 dB frequency of each block's own ratio (GHz):"
    lappend o ""
    lappend o "| block | range | [join [lmap c $corners {set c}] { | }] |"
    lappend o "|---|---|[join [lmap c $corners {set x ---}] |]|"
    foreach row $POLES {
        lassign $row label fig
        foreach r {wide fine} {
            set f [string map [list R $r] $fig]
            set cells [lmap c $corners {format %.2f [need $B($c) $f [file join $runs blocks $c run.log]]}]
            lappend o "| $label | $r | [join $cells { | }] |"
        }
    }
    lappend o ""
    lappend o "Supply current (mA, wide range, operating point):"
    lappend o ""
    lappend o "| block | [join [lmap c $corners {set c}] { | }] |"
    lappend o "|---|[join [lmap c $corners {set x ---}] |]|"
    foreach row $CURRENTS {
        lassign $row label fig
        set cells [lmap c $corners {format %.2f [need $B($c) $fig [file join $runs blocks $c run.log]]}]
        lappend o "| $label | [join $cells { | }] |"
    }
    lappend o ""
    lappend o "Headroom: the least Vds - Vdsat of each block's devices at the full-scale peaks (mV):"
    lappend o ""
    lappend o "| block | range | [join [lmap c $corners {set c}] { | }] |"
    lappend o "|---|---|[join [lmap c $corners {set x ---}] |]|"
    foreach row $ROOMS {
        lassign $row label fig
        foreach r {wide fine} {
            set f [string map [list R $r] $fig]
            set cells [lmap c $corners {format %.0f [need $L($c) $f [file join $runs ledger $c command.log]]}]
            lappend o "| $label | $r | [join $cells { | }] |"
        }
    }
    ::culdi::write_text "[join $o \n]\n" [dict get $opts out]
}]} { ::culdi::finish }
::culdi::finish
