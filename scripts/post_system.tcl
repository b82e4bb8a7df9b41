#!/usr/bin/env tclsh
# post_system.tcl -- tracking of the whole circuit from the system benches.
#
# For each range R (wide and fine, or the one --range names) reads in the run folder:
#   sys_ac_R.txt    ac format (f, re/im v(pin), f, re/im i_prim): fc = its -3 dB
#                   frequency, by the code of post_ac.tcl
#   sys_rand_R.txt  t, v(pin) [V], t, i_prim [A], t, v_agg [V] (aggressor rail minus
#                   its ground), aggressor in random mode, uniform step: the judged record
#   sys_rep_R.txt   t, i_prim [A], repeat mode at the setting the search chose; its band-limited
#                   peak is taken over t >= rep-skip (the en_search.tcl code)
#   sys_repv_R.txt  t, v_agg [V] of the same repeat record, for its droop over t >= rep-skip
# ref(t) = true di/dt (mA/ns) through one pole at fc. Fit pin(t) ~ g ref(t - d) by
# least squares for d on a 1 ps grid in [0, maxdelay] over t >= skip, keeping the d
# with the least residual; track_R = rms(pin/g - ref(t - d)). The judged record's
# band-limited peak (max |ref| over t >= skip) must lie within 80 +- 10 % of full scale
# (design review D8, R9): outside it, and where g <= 0, the tracking figure is withheld
# with a note (the exit status stays 0).
#
# usage: tclsh scripts/post_system.tcl [--dir RUNDIR] [--range wide|fine|both] [--skip T]
#        [--rep-skip T (default: --skip)] [--maxdelay 2e-9] [--vcore V]   (else env SIGNOFF_VCORE)
# prints: track_wide track_fine (mA/ns rms), peak_pct peak_pct_fine (% FS, the judged record),
#         rep_peak_pct_wide rep_peak_pct_fine (% FS, the repeat record),
#         gain_sys_wide gain_sys_fine (mV per mA/ns), delay_wide_ps delay_fine_ps,
#         droop_pct (max of (vcore - v_agg)/vcore over the judged records of the ranges read),
#         droop_rep_pct (the same over the repeat records); with --range, those of that range alone

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog post_system

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {dir "" range both skip 0 rep-skip "" maxdelay 2e-9 vcore ""}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set dir      [::culdi::rundir $opts]
    set ranges   [dict get $opts range]
    switch -- $ranges {
        both    { set ranges {wide fine} }
        wide    - fine {}
        default { ::culdi::fail "--range is wide, fine or both, not '$ranges'" }
    }
    set skip     [::culdi::num --skip [dict get $opts skip] 0]
    set repskip  [dict get $opts rep-skip]
    set repskip  [expr {$repskip eq "" ? $skip : [::culdi::num --rep-skip $repskip 0]}]
    set maxdelay [::culdi::num --maxdelay [dict get $opts maxdelay] 0 1e-6]
    set vc [dict get $opts vcore]
    if {$vc eq "" && [info exists ::env(SIGNOFF_VCORE)]} { set vc $::env(SIGNOFF_VCORE) }
    if {$vc eq ""} { ::culdi::fail "no core supply: give --vcore or set SIGNOFF_VCORE" }
    set vcore [::culdi::num vcore $vc 0.1 10]
}]} { ::culdi::finish }

# Droop of a rail record in % of vcore; a record that is no rail near vcore fails.
proc droop {v vcore file} {
    set vm [::culdi::mean $v]
    if {$vm < 0.5 * $vcore || $vm > 1.5 * $vcore} {
        ::culdi::fail [format "%s: v_agg averages %.4g V, not a rail near vcore %.4g V (columns swapped?)" $file $vm $vcore]
    }
    return [expr {100.0 * ($vcore - [tcl::mathfunc::min {*}$v]) / $vcore}]
}

set droops {}
set rdroops {}
foreach range $ranges {
    ::culdi::attempt {
        set fs [dict get $::culdi::FS $range]
        set fc [dict get [::culdi::ac_figures [file join $dir sys_ac_$range.txt]] f3db]
        ::culdi::note [format "%s: reference pole at %.5g MHz" $range [expr {$fc / 1e6}]]

        set rpct [expr {100.0 * [::culdi::band_peak [file join $dir sys_rep_$range.txt] $fc $repskip] / $fs}]
        ::culdi::figure rep_peak_pct_$range $rpct
        set file [file join $dir sys_repv_$range.txt]
        lassign [::culdi::read_wrdata $file {r} 3] tv vr
        set vr [lrange $vr [::culdi::index_from $tv $repskip "$file (--rep-skip $repskip)"] end]
        lappend rdroops [droop $vr $vcore $file]

        set file [file join $dir sys_rand_$range.txt]
        lassign [::culdi::read_wrdata $file {r r r} 3] t pin i vagg
        set dt [::culdi::uniform_step $t $file]
        set i0 [::culdi::index_from $t $skip "$file (--skip $skip)"]
        lappend droops [droop [lrange $vagg $i0 end] $vcore $file]

        set pct [expr {100.0 * [::culdi::band_peak_of $t $i $fc $skip $file] / $fs}]
        ::culdi::figure [expr {$range eq "wide" ? "peak_pct" : "peak_pct_fine"}] $pct

        set ref [::culdi::band_didt $i $dt $fc]
        set fit [::culdi::fit_gain_delay $pin $ref $dt $i0 $maxdelay 1e-12]
        set g [dict get $fit g]
        ::culdi::figure gain_sys_$range [expr {$g * 1e3}]
        ::culdi::figure delay_${range}_ps [expr {[dict get $fit d] * 1e12}]
        ::culdi::note [format "%s: pin mean %.4g mV, ref rms %.4g mA/ns over the judged part" \
            $range [expr {1e3 * [::culdi::mean [lrange $pin $i0 end]]}] [::culdi::rms [lrange $ref $i0 end]]]
        # A withheld figure is no error of the script: the row it feeds then fails as unmeasured, while the
        # other range's figures of the same run still count.
        set judged 1
        if {!($g > 0)} {
            ::culdi::note "$range: best gain is negative; no tracking figure"
            set judged 0
        }
        if {abs($pct - 80.0) > 10.0} {
            ::culdi::note [format "%s: aggressor peak %.2f %% of full scale, not 80 +- 10 %%; no tracking figure" $range $pct]
            set judged 0
        }
        if {$judged} {
            ::culdi::figure track_$range [dict get $fit track]
        }
    }
}
if {[llength $droops] == [llength $ranges]} {
    ::culdi::figure droop_pct [tcl::mathfunc::max {*}$droops]
}
if {[llength $rdroops] == [llength $ranges]} {
    ::culdi::figure droop_rep_pct [tcl::mathfunc::max {*}$rdroops]
}
::culdi::finish
