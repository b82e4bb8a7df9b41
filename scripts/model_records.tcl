#!/usr/bin/env tclsh
# model_records.tcl -- the long records on the real-number model (`make model`): model figures only.
#
# For each range, with the parameter file of one corner's model bench run:
#  1. the aggressor's setting: a repeat-mode record at en = 255 (100 ns); the model's primary current is linear
#     in the enabled weight, so en = round(255 x 0.8 FS / peak) puts the band-limited peak (one pole at the
#     model's own -3 dB frequency, from 8 ns after reset) near 80 % of full scale; a repeat record at that en
#     gives the peak printed;
#  2. a random-mode record of --ns (default 10 us, 19.7 periods of the 127-clock pattern) at that en, written
#     every 20 ps; tracking as the system benches define it (scripts/post_system.tcl): true di/dt through one
#     pole at the model's -3 dB frequency, least-squares gain and delay (1 ps grid, 0 to 2 ns) over t >= --skip.
# Icarus runs model/culdi_record_tb.sv around rtl/culdi_agg_ctrl.sv, model/culdi_agg_model.sv and
# model/culdi_model.sv.
#
# usage: tclsh scripts/model_records.tcl --params FILE --dir DIR [--ns 10000] [--skip 40e-9]
# prints, for R in wide and fine (model figures): model_en_R, model_peak_pct_R (% FS), model_bw_R_mhz,
#   model_gain_R (mV per mA/ns), model_delay_R_ps, model_track_R (mA/ns rms)

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
set ::culdi::prog model_records

# Band-limited peak |di/dt| (mA/ns) of a primary current record from t >= skip; a record with none fails.
proc peak {t i fc skip file} {
    set pk [::culdi::band_peak_of $t $i $fc $skip $file]
    if {!($pk > 0)} { ::culdi::fail "$file: no di/dt" }
    return $pk
}

proc record {vvp params dir name range en mode ns} {
    set out [file join $dir $name]
    if {[catch {exec vvp -n $vvp +culdi_params=$params +range=$range +en=$en +mode=$mode +ns=$ns +dec=2 \
                    +out=$out 2>@1} msg] || [regexp -nocase {fatal|error} $msg]} {
        ::culdi::fail "vvp ($name): $msg"
    }
    lassign [::culdi::read_wrdata $out {r r} 100] t v i
    return [list $t $v $i]
}

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {params "" dir "" ns 10000 skip 40e-9}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set params [dict get $opts params]
    if {$params eq ""} { ::culdi::fail "--params is required" }
    set p [::mf::read_params $params]
    set dir [::culdi::rundir $opts]
    set ns [::culdi::num --ns [dict get $opts ns] 200]
    set skip [::culdi::num --skip [dict get $opts skip] 0 [expr {$ns * 0.5e-9}]]
    set vvp [file join $dir record.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp model/culdi_model.sv model/culdi_agg_model.sv rtl/culdi_agg_ctrl.sv \
                    model/culdi_record_tb.sv 2>@1} msg]} {
        ::culdi::fail "iverilog: $msg"
    }
}]} { ::culdi::finish }

foreach range {wide fine} rg {0 1} {
    ::culdi::attempt {
        set fs [dict get $::culdi::FS $range]
        set fc [::mf::model_f3 $p $range]
        ::culdi::figure model_bw_${range}_mhz [expr {$fc / 1e6}]
        lassign [record $vvp $params $dir rep255_$range.txt $rg 255 0 100] t v i
        set pk [peak $t $i $fc 8e-9 rep255_$range.txt]
        set en [expr {int(round(255.0 * 0.8 * $fs / $pk))}]
        if {$en < 1 || $en > 255} { ::culdi::fail [format "%s: en = %d for 80 %% of full scale (peak %.4g mA/ns at 255)" $range $en $pk] }
        lassign [record $vvp $params $dir rep_$range.txt $rg $en 0 100] t v i
        set pct [expr {100.0 * [peak $t $i $fc 8e-9 rep_$range.txt] / $fs}]
        ::culdi::figure model_en_$range $en %d
        ::culdi::figure model_peak_pct_$range $pct
        lassign [record $vvp $params $dir rand_$range.txt $rg $en 1 $ns] t v i
        set dt [::culdi::uniform_step $t rand_$range.txt]
        set i0 [::culdi::index_from $t $skip "rand_$range.txt (--skip $skip)"]
        set r [::mf::track $v $i $dt $fc $i0 2e-9]
        ::culdi::figure model_gain_$range [expr {[dict get $r g] * 1e3}]
        ::culdi::figure model_delay_${range}_ps [expr {[dict get $r d] * 1e12}]
        ::culdi::figure model_track_$range [dict get $r track]
    }
}
::culdi::finish
