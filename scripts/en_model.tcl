#!/usr/bin/env tclsh
# en_model.tcl -- the system benches' aggressor setting for the judged random-mode record, chosen over the
# record's whole length from the aggressor's own model (design review R9, W5).
#
# The tracking rows judge a random-mode record whose band-limited peak must lie within 80 +- 10 % of full scale.
# That peak comes late in the record, so a short pre-run under-reads it; the aggressor's model
# (model/culdi_agg_model.sv, driven by rtl/culdi_agg_ctrl.sv in model/culdi_agg_chains_tb.sv) gives every
# chain's share of the primary current over the record's whole length in seconds. The model is linear in the
# enabled weight and was fitted at tt; the transistors at the bench's corner set the scale: one measured record
# (a repeat-mode search record, or a random-mode record already run) at setting EN gave P % of full scale. The
# setting printed is the one whose model random-mode peak over the judged part is nearest
#     Pm(FROM, EN) x (TARGET / P)^(1/G),
# Pm(FROM, EN) being the model's peak of the measured record at EN in the same mode and window: the transistor
# aggressor compresses its peak with its load, pct ~ weight^G (G = 0.75 wide and 0.86 fine at slow_cold, by the
# search records), and the model's peak at a setting is the weight of one repeat-mode burst that draws the same
# band-limited di/dt. With --from rand the measured record's own setting is never printed again.
# Peaks as everywhere in the project (::culdi::band_peak_of): true di/dt through one pole at FC, max |y| over the
# window. Windows follow benches/system.inc: the repeat records are released from reset at 4 ns and read from
# --rep-skip (8 ns) to 19 ns, the random record at 32 ns and read from --rand-skip (40 ns) to 290 ns.
#
# usage: tclsh scripts/en_model.tcl FC FS --from rep|rand --en EN --pct P [--dir DIR] [--target 80] [--g 0.8]
#        [--rep-skip 8e-9] [--rand-skip 40e-9] [--max 255] [--chains DIR2]
#   FC the sensor's -3 dB frequency [Hz], FS the range's full scale [mA/ns]; DIR (default: the current folder)
#   takes the model's records agg_chains_rep.txt and agg_chains_rand.txt and its build; --chains reads records
#   of those names from DIR2 instead of running the model (records made elsewhere, as the tests make them).
# prints one integer, the setting (1 .. max); on stderr the model's peaks of both settings. On any error:
# nothing on stdout, exit 1.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog en_model

namespace eval ::enmodel {}

# Every chain's band-limited di/dt (mA/ns) over t >= skip of a chains record (t i_0 ... t i_7).
proc ::enmodel::chains {file fc skip} {
    set cols [::culdi::read_wrdata $file {r r r r r r r r} 100]
    set t [lindex $cols 0]
    set dt [::culdi::uniform_step $t $file]
    set i0 [::culdi::index_from $t $skip "$file (skip $skip)"]
    set ys {}
    foreach i [lrange $cols 1 end] {
        lappend ys [lrange [::culdi::band_didt $i $dt $fc] $i0 end]
    }
    return $ys
}

# The samples in order of the largest di/dt any setting can reach there (all chains' |y| summed): a setting's
# peak is found by walking them down and stopping where that bound falls under the best found.
proc ::enmodel::order {ys} {
    set n [llength [lindex $ys 0]]
    set bound {}
    for {set j 0} {$j < $n} {incr j} {
        set s 0.0
        foreach y $ys { set s [expr {$s + abs([lindex $y $j])}] }
        lappend bound [list $j $s]
    }
    return [lsort -real -decreasing -index 1 $bound]
}

# Peak |sum of the chains of setting en| (mA/ns).
proc ::enmodel::peak {ys order en} {
    set sel {}
    for {set k 0} {$k < 8} {incr k} {
        if {($en >> $k) & 1} { lappend sel [lindex $ys $k] }
    }
    set pk 0.0
    foreach jb $order {
        lassign $jb j b
        if {$b <= $pk} break
        set s 0.0
        foreach y $sel { set s [expr {$s + [lindex $y $j]}] }
        if {abs($s) > $pk} { set pk [expr {abs($s)}] }
    }
    return $pk
}

# Run the model: both records into dir.
proc ::enmodel::run_model {dir} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set vvp [file join $dir agg_chains.vvp]
    set src [lmap f {model/culdi_agg_model.sv rtl/culdi_agg_ctrl.sv model/culdi_agg_chains_tb.sv} {file join $root $f}]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$src 2>@1} msg]} { ::culdi::fail "iverilog: $msg" }
    foreach {name mode trst ns} {rep 0 4 19 rand 1 32 290} {
        set out [file join $dir agg_chains_$name.txt]
        if {[catch {exec vvp -n $vvp +mode=$mode +trst=$trst +ns=$ns +out=$out 2>@1} msg]
            || [regexp -nocase {fatal|error} $msg]} {
            ::culdi::fail "vvp ($name): $msg"
        }
    }
}

if {[catch {
    lassign [::culdi::getopts $argv {from "" en "" pct "" dir . target 80 g 0.8 rep-skip 8e-9 rand-skip 40e-9 max 255 chains ""}] opts pos
    if {[llength $pos] != 2} { ::culdi::fail "usage: en_model.tcl FC FS --from rep|rand --en EN --pct P" }
    lassign $pos fc fs
    set fc [::culdi::num FC $fc 1]
    set fs [::culdi::num FS $fs 1e-12]
    set from [dict get $opts from]
    if {$from ni {rep rand}} { ::culdi::fail "--from is rep or rand, not '$from'" }
    set emax [dict get $opts max]
    if {![string is integer -strict $emax] || $emax < 1 || $emax > 255} { ::culdi::fail "--max is not an integer in 1 .. 255: '$emax'" }
    set en [dict get $opts en]
    if {![string is integer -strict $en] || $en < 1 || $en > $emax} { ::culdi::fail "--en is not an integer in 1 .. $emax: '$en'" }
    set pct [::culdi::num --pct [dict get $opts pct] 1e-6]
    set target [::culdi::num --target [dict get $opts target] 70 90]
    set g [::culdi::num --g [dict get $opts g] 0.5 1.5]
    set repskip [::culdi::num --rep-skip [dict get $opts rep-skip] 0]
    set randskip [::culdi::num --rand-skip [dict get $opts rand-skip] 0]
    set dir [dict get $opts dir]
    if {![file isdirectory $dir]} { ::culdi::fail "folder $dir does not exist" }

    if {[dict get $opts chains] eq ""} {
        ::enmodel::run_model $dir
    } else {
        set dir [dict get $opts chains]
    }
    set yrand [::enmodel::chains [file join $dir agg_chains_rand.txt] $fc $randskip]
    set orand [::enmodel::order $yrand]
    if {$from eq "rep"} {
        set yrep [::enmodel::chains [file join $dir agg_chains_rep.txt] $fc $repskip]
        set pm [::enmodel::peak $yrep [::enmodel::order $yrep] $en]
    } else {
        set pm [::enmodel::peak $yrand $orand $en]
    }
    # A measured record whose setting draws (next to) nothing in the model's window cannot set the scale.
    if {!($pm > 1e-6 * [::enmodel::peak $yrand $orand 255])} { ::culdi::fail "the model's $from record at setting $en has no di/dt" }
    set want [expr {$pm * ($target / $pct) ** (1.0 / $g)}]
    set best ""
    for {set e 1} {$e <= $emax} {incr e} {
        if {$from eq "rand" && $e == $en} continue
        set p [::enmodel::peak $yrand $orand $e]
        if {$best eq "" || abs($p - $want) < abs($bp - $want)} { set best $e; set bp $p }
    }
    puts stderr [format "en_model: %s record at %d gave %.2f %%; model peak %.4g mA/ns there; setting %d: model random peak %.4g mA/ns (wanted %.4g), %.2f %% of full scale expected" \
        $from $en $pct $pm $best $bp $want [expr {$pct * ($bp / $pm) ** $g}]]
} msg]} {
    puts stderr "en_model: error: $msg"
    exit 1
}
puts $best
