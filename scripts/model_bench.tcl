#!/usr/bin/env tclsh
# model_bench.tcl -- the "model" bench: fits the real-number model from block runs at one corner and
# compares it with the transistors: the transfer staircase and a recorded random di/dt (the replay).
#
# A command bench: signoff runs it once a corner from the project's root with SIGNOFF_HEADER (models,
# temperature, vdd, parameters) and SIGNOFF_NETLIST (the leaf cells as simulated) set, in SIGNOFF_DIR.
#  1. Block runs (benches/model_blocks.sp, through header and netlist): the sensor wired there from the leaves,
#     each block between its own input and output in the whole chain, driven by the block before it and loaded
#     by the one after (the real coil into the amplifier, the driver into pad, bond wire, DC block and 50 ohm);
#     per range, each block's ratio from .ac and its large-signal transfer from a 50 MHz sine of di/dt rising to
#     twice full scale. Fits (scripts/model_fit.tcl): the coil's RD and CD; each stage's band gain, zero and
#     poles, fitted over 20 MHz to 3 times the chain's own -3 dB frequency with each frequency weighted by the
#     whole transfer's |H / H(20 MHz)|^2 (a stage's error counted as it reaches the pin); its limits; the
#     coupling high-passes from each stage's low -3 dB point (the driver's after the DC block's own, 1 uF into
#     50 ohm). The ratios multiply to the whole transfer, so the model's gain and bandwidth are the chain's.
#     Writes culdi_model.params in the run folder (and a copy where --params says).
#  2. The transfer staircase on the model: model/culdi_stair_tb.sv in Icarus, each range, then
#     scripts/post_transfer.tcl on its records.
#  3. The transfer staircase on the transistors: benches/transfer.sp, its own ngspice run through header
#     and netlist (the whole sensor, spice/culdi.spice), then scripts/post_transfer.tcl.
#  4. The replay: tests/cases/model_replay.pwl (scripts/replay_record.tcl; the fine range's record the wide
#     one's scaled by 0.2) on the model (model/culdi_replay_tb.sv in Icarus) and on the transistors
#     (benches/model_replay.sp, its own ngspice run of the whole sensor, the primary driven by the PWL current
#     with 10 kohm across it); the rms difference of the two pins over the rms of the transistors' pin from the
#     record's start (2 ns) to its end (52 ns). No alignment: the model carries its own delay and gain.
# No block run reads the staircase, the replay or any system figure.
#
# usage: tclsh scripts/model_bench.tcl [--dir RUNDIR] [--params FILE] [--ngspice ngspice]
# prints: transfer_err_pct (the worse range's |model gain - transistor gain| / |transistor gain|, %),
#   err_wide_pct, err_fine_pct, gain_model_wide, gain_model_fine, gain_tr_wide, gain_tr_fine (mV per mA/ns),
#   lin_model_wide_pct, lin_model_fine_pct, bw_model_wide_mhz, bw_model_fine_mhz (the model's own -3 dB),
#   bw_tr_wide_mhz, bw_tr_fine_mhz (the chain's of the block run, the transistors' bandwidth),
#   replay_err_pct (the worse of replay_wide_pct and replay_fine_pct, %), replay_peak_pct_wide and
#   replay_peak_pct_fine (the record's |di/dt| through one pole at the chain's bandwidth, % of full scale),
#   and the fitted block figures fit_S_g_R, fit_S_f3_R_ghz (S in in a1 ga gb a3, R in wide fine).
# Exits non-zero when a simulation, a fit or a read fails.

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
set ::culdi::prog model_bench

# The coil's element values from spice/culdi_coil.spice: l1, l2 [H], r2 [ohm], k; M = k sqrt(l1 l2).
proc coil_values {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set v {}
    foreach {name re} {l1 {^l1\s+\S+\s+\S+\s+(\S+)} l2 {^l2\s+\S+\s+\S+\s+(\S+)} r2 {^r2\s+\S+\s+\S+\s+(\S+)} k {^k12\s+\S+\s+\S+\s+(\S+)}} {
        if {![regexp -line -nocase $re $text -> x]} { ::culdi::fail "$file: no $name" }
        dict set v $name [::culdi::num "$file $name" $x 0]
    }
    dict set v m [expr {[dict get $v k] * sqrt([dict get $v l1] * [dict get $v l2])}]
    return $v
}

# The netlist's own words on its cells: its comment lines outside any subcircuit, but the first.
proc netlist_cells {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set in 0
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt} $line]} { set in 1 } elseif {[regexp -nocase {^\s*\.ends} $line]} { set in 0 } \
        elseif {!$in && [regexp {^\*\s+(.+)$} $line -> c] && ![string match "The cells of*" $c]} { lappend out [string trim $c] }
    }
    if {![llength $out]} { return "(not stated)" }
    return [join $out "; "]
}

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {dir "" params "" ngspice ngspice}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set dir [file normalize [::culdi::rundir $opts]]
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($v)] || ![file readable $::env($v)]} { ::culdi::fail "$v is not set to a readable file" }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set ngspice [dict get $opts ngspice]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
    foreach sub {blocks model transistors} { file mkdir [file join $dir $sub] }
}]} { ::culdi::finish }

# --- 1. block runs and the fit ---------------------------------------------------------------------------
set fitted 0
set bwtr {}
::culdi::attempt {
    set coil [coil_values spice/culdi_coil.spice]
    set bdir [file join $dir blocks]
    ::culdi::write_deck [file join $bdir blocks.sp] "CULDI model fit: block runs (written by scripts/model_bench.tcl)" $header $netlist benches/model_blocks.sp
    ::culdi::run_ngspice $ngspice $bdir blocks.sp blocks.log
    set fmid $::culdi::F_MID
    set p [dict create m_nh [expr {[dict get $coil m] * 1e9}] l2_nh [expr {[dict get $coil l2] * 1e9}] \
               r2_ohm [dict get $coil r2]]
    set hp {}
    foreach range {wide fine} {
        lassign [::culdi::read_wrdata [file join $bdir mb_ac_$range.txt] {c c c c c c} 20] \
            f ipr ipi u1r u1i y1r y1i y2r y2i y3r y3i y4r y4i
        set emf {}; set u1 {}; set y1 {}; set y2 {}; set y3 {}; set y4 {}
        foreach fr $f a $ipr b $ipi c1 $u1r d1 $u1i c2 $y1r d2 $y1i c3 $y2r d3 $y2i c4 $y3r d4 $y3i c5 $y4r d5 $y4i {
            # EMF = M di/dt = j w M I
            set w [expr {2.0 * $::mf::PI * $fr * [dict get $coil m]}]
            lappend emf [list [expr {-$w * $b}] [expr {$w * $a}]]
            lappend u1 [list $c1 $d1]; lappend y1 [list $c2 $d2]; lappend y2 [list $c3 $d3]
            lappend y3 [list $c4 $d4]; lappend y4 [list $c5 $d5]
        }
        # The whole transfer V(pin) / EMF of this chain: its -3 dB frequency (the transistors' bandwidth, as the
        # ac bench measures it) and the weight of each frequency in the stages' fits, |H / H(20 MHz)|^2: a stage's
        # error counts as much as it reaches the pin. The fits span 20 MHz to 3 times that bandwidth.
        set hw [::mf::ratio $y4 $emf]
        set mw {}
        foreach z $hw { lappend mw [::mf::cabs $z] }
        set im [::mf::index_near $f $fmid]
        set f3w [::mf::cross $f $mw $im [expr {[lindex $mw $im] / sqrt(2.0)}] 1]
        if {$f3w eq ""} { ::culdi::fail "$range: the chain's transfer does not fall 3 dB up to [lindex $f end] Hz" }
        ::culdi::figure bw_tr_${range}_mhz [expr {$f3w / 1e6}]
        dict set bwtr $range $f3w
        set wt {}
        foreach m $mw { lappend wt [expr {($m / [lindex $mw $im]) ** 2}] }
        set fhi [expr {3.0 * $f3w}]
        set c [::mf::fit_coil $f [::mf::ratio $u1 $emf] $fmid [dict get $coil l2] [dict get $coil r2]]
        if {$range eq "wide"} {
            dict set p rd_ohm [dict get $c rd]
            dict set p cd_pf [expr {[dict get $c cd] * 1e12}]
        }
        ::culdi::figure fit_in_g_$range [dict get $c g]
        ::culdi::figure fit_in_f3_${range}_ghz [expr {[dict get $c f3] / 1e9}]
        ::culdi::note [format "%s: coil into the amplifier: rd %.4g ohm, cd %.4g pF, rms relative error %.3g" \
            $range [dict get $c rd] [expr {[dict get $c cd] * 1e12}] [dict get $c rms_err]]
        lassign [::culdi::read_wrdata [file join $bdir mb_tr_$range.txt] {r r r r r} 100] t tu1 ty1 ty2 ty3 ty4
        set i0 [::culdi::index_from $t 10e-9 "[file join $bdir mb_tr_$range.txt] (from 10 ns)"]
        # range stage B's output is written as V(a2p, a2n) / 2, the driver's input: its own ratio is twice that
        set ty3b {}
        foreach v $ty3 { lappend ty3b [expr {2.0 * $v}] }
        set y3b {}
        foreach z $y3 { lappend y3b [list [expr {2.0 * [lindex $z 0]}] [expr {2.0 * [lindex $z 1]}]] }
        foreach s {a1 ga gb a3} num [list $y1 $y2 $y3b $y4] den [list $u1 $y1 $y2 $y3] \
                tu [list $tu1 $ty1 $ty2 $ty3] ty [list $ty1 $ty2 $ty3b $ty4] {
            set r [::mf::fit_stage $f [::mf::ratio $num $den] $fmid $fhi $wt]
            set l [::mf::fit_limit [lrange $tu $i0 end] [lrange $ty $i0 end]]
            dict set p ${s}_g_$range [dict get $r g]
            dict set p ${s}_a_ps_$range [expr {[dict get $r a] * 1e12}]
            dict set p ${s}_b_ps2_$range [expr {[dict get $r b] * 1e24}]
            dict set p ${s}_c_ps_$range [expr {[dict get $r c] * 1e12}]
            dict set p ${s}_vp_$range [dict get $l vp]
            dict set p ${s}_vn_$range [dict get $l vn]
            ::culdi::figure fit_${s}_g_$range [dict get $r g]
            ::culdi::figure fit_${s}_f3_${range}_ghz [expr {[dict get $r f3] / 1e9}]
            set f3fit [dict get $r f3fit]
            ::culdi::note [format "%s %s: gain %.4f (%.4f at 20 MHz), -3 dB %.4g GHz (fitted: %s), a %.4g ps, b %.4g ps2, c %.4g ps (%s); large signal: slope %.4f, limits +%.4g / -%.4g V, rms residual %.3g mV" \
                $range $s [dict get $r g] [dict get $r g20] [expr {[dict get $r f3] / 1e9}] \
                [expr {$f3fit eq "" ? "none below 1 THz" : [format "%.4g GHz" [expr {$f3fit / 1e9}]]}] \
                [expr {[dict get $r a] * 1e12}] [expr {[dict get $r b] * 1e24}] [expr {[dict get $r c] * 1e12}] \
                [dict get $r order] [dict get $l gs] [dict get $l vp] [dict get $l vn] [expr {1e3 * [dict get $l rms]}]]
            if {$range eq "wide"} { dict set hp $s [dict get $r flo] }
        }
    }
    # The DC block: 1 uF into the 50 ohm load (the bench's elements, spice/culdi_tb.spice).
    set fdcb [expr {1.0 / (2.0 * $::mf::PI * 50.0 * 1e-6)}]
    dict set p ga_fhp_hz [::mf::hp_corner [dict get $hp ga]]
    dict set p gb_fhp_hz [::mf::hp_corner [dict get $hp gb]]
    dict set p a3_fhp_hz [::mf::hp_corner [dict get $hp a3] $fdcb]
    dict set p dcb_fhp_hz $fdcb
    set pfile [file join $dir culdi_model.params]
    ::mf::write_params $pfile "culdi_model parameters, corner $corner: generated by scripts/model_bench.tcl from the block runs
(benches/model_blocks.sp: each block in the whole sensor); do not edit. The cells, as the netlist names them:
[netlist_cells $netlist]" $p
    set out [dict get $opts params]
    if {$out ne ""} { file mkdir [file dirname $out]; file copy -force $pfile $out }
    foreach range {wide fine} {
        ::culdi::figure bw_model_${range}_mhz [expr {[::mf::model_f3 $p $range] / 1e6}]
    }
    set fitted 1
}

# Run post_transfer.tcl on a folder's stair_wide.txt and stair_fine.txt: dict gain_wide ... lin_fine_pct.
proc post_transfer {dir} {
    set script [file join [file dirname [file normalize [info script]]] post_transfer.tcl]
    if {[catch {exec tclsh $script --t0 2e-9 --step 2e-9 --steps 11 --dir $dir 2>@1} out]} {
        ::culdi::fail "post_transfer.tcl on $dir failed: [lindex [split $out \n] end]"
    }
    set fh [open [file join $dir post.log] w]; puts $fh $out; close $fh
    set r {}
    foreach k {gain_wide gain_fine lin_wide_pct lin_fine_pct} {
        if {![regexp -line "^$k = (\\S+)\$" $out -> v]} { ::culdi::fail "post_transfer.tcl on $dir printed no $k" }
        dict set r $k $v
    }
    return $r
}

# --- 2. the staircase on the model ------------------------------------------------------------------------
set gm {}
if {$fitted} {
    ::culdi::attempt {
        set mdir [file join $dir model]
        set vvp [file join $mdir stair.vvp]
        if {[catch {exec iverilog -g2012 -o $vvp model/culdi_model.sv model/culdi_stair_tb.sv 2>@1} msg]} {
            ::culdi::fail "iverilog: $msg"
        }
        foreach range {wide fine} rg {0 1} {
            set fs [expr {[dict get $::culdi::FS $range] * 1e6}]
            if {[catch {exec vvp -n $vvp +culdi_params=$pfile +range=$rg +fs=$fs \
                            +out=[file join $mdir stair_$range.txt] 2>@1} msg] || [regexp -nocase {fatal|error} $msg]} {
                ::culdi::fail "vvp (model staircase, $range): $msg"
            }
        }
        set gm [post_transfer $mdir]
    }
}

# --- 3. the staircase on the transistors -------------------------------------------------------------------
set gt {}
::culdi::attempt {
    set tdir [file join $dir transistors]
    ::culdi::write_deck [file join $tdir transfer.sp] "CULDI transfer staircase, for the model bench (written by scripts/model_bench.tcl)" $header $netlist benches/transfer.sp
    ::culdi::run_ngspice $ngspice $tdir transfer.sp transfer.log
    set gt [post_transfer $tdir]
}

# --- 4. the replay record on the model and on the transistors -------------------------------------------------
# tests/cases/model_replay.pwl (scripts/replay_record.tcl), the wide range's record as written and the fine
# range's scaled by 0.2: model/culdi_replay_tb.sv in Icarus, and benches/model_replay.sp, its own ngspice run of
# the whole sensor. Judged from the record's start (2 ns) to its end (52 ns), with no alignment: the model
# carries its delay and gain itself, and both pins start at their quiescent 0 (the DC block).
set RPWL tests/cases/model_replay.pwl
set RT0 2e-9
set RT1 52e-9
set rm {}
if {$fitted} {
    ::culdi::attempt {
        set rdir [file join $dir replay]
        file mkdir $rdir
        ::mf::read_pwl $RPWL
        set vvp [file join $rdir replay.vvp]
        if {[catch {exec iverilog -g2012 -o $vvp model/culdi_model.sv model/culdi_replay_tb.sv 2>@1} msg]} {
            ::culdi::fail "iverilog: $msg"
        }
        foreach range {wide fine} rg {0 1} sc {1 0.2} {
            set out [file join $rdir model_$range.txt]
            if {[catch {exec vvp -n $vvp +culdi_params=$pfile +pwl=$RPWL +scale=$sc +range=$rg +out=$out 2>@1} msg] \
                    || [regexp -nocase {fatal|error} $msg]} {
                ::culdi::fail "vvp (model replay, $range): $msg"
            }
            dict set rm $range [::culdi::read_wrdata $out {r r} 100]
        }
    }
}
set rt {}
::culdi::attempt {
    set rdir [file join $dir replay]
    file mkdir $rdir
    lassign [::mf::read_pwl $RPWL] pt pi
    set fh [open [file join $rdir replay_pwl.inc] w]
    puts $fh "* $RPWL as a PWL current source (written by scripts/model_bench.tcl), isc times the file's values"
    puts $fh [::mf::pwl_source $pt $pi iprim 0 pa isc]
    close $fh
    ::culdi::write_deck [file join $rdir replay.sp] "CULDI replay record, for the model bench (written by scripts/model_bench.tcl)" $header $netlist benches/model_replay.sp
    ::culdi::run_ngspice $ngspice $rdir replay.sp replay.log
    foreach range {wide fine} {
        dict set rt $range [::culdi::read_wrdata [file join $rdir replay_$range.txt] {r r} 100]
    }
}
if {[dict size $rm] == 2 && [dict size $rt] == 2} {
    ::culdi::attempt {
        set worst ""
        foreach range {wide fine} {
            lassign [dict get $rm $range] tm vm
            lassign [dict get $rt $range] tt vt it
            set r [::mf::replay_err $tm $vm $tt $vt $RT0 $RT1]
            set e [dict get $r err_pct]
            ::culdi::figure replay_${range}_pct $e
            if {[dict exists $bwtr $range]} {
                set pk [::culdi::band_peak_of $tt $it [dict get $bwtr $range] $RT0 "replay_$range.txt"]
                ::culdi::figure replay_peak_pct_$range [expr {100.0 * $pk / [dict get $::culdi::FS $range]}]
            }
            set b [::mf::replay_best_shift $tm $vm $tt $vt [expr {$RT0 + 100e-12}] [expr {$RT1 - 100e-12}] 50e-12 2e-12]
            ::culdi::note [format "replay %s: transistors' pin %.3g mV rms, rms difference %.3g mV, model over transistors %.4f (least squares); a free shift would give %.3g %% at %+.0f ps (the model lagging for +), not used" \
                $range [expr {1e3 * [dict get $r rms_tr]}] [expr {1e3 * [dict get $r rms_diff]}] [dict get $r gain] \
                [dict get $b err_pct] [expr {1e12 * [dict get $b shift]}]]
            if {$worst eq "" || $e > $worst} { set worst $e }
        }
        ::culdi::figure replay_err_pct $worst
    }
}

if {[dict size $gm] && [dict size $gt]} {
    ::culdi::attempt {
        set a [::mf::agreement [dict create wide [dict get $gm gain_wide] fine [dict get $gm gain_fine]] \
                   [dict create wide [dict get $gt gain_wide] fine [dict get $gt gain_fine]]]
        foreach range {wide fine} {
            ::culdi::figure gain_model_$range [dict get $gm gain_$range]
            ::culdi::figure gain_tr_$range [dict get $gt gain_$range]
            ::culdi::figure lin_model_${range}_pct [dict get $gm lin_${range}_pct]
            ::culdi::figure err_${range}_pct [dict get $a err_$range]
        }
        ::culdi::figure transfer_err_pct [dict get $a worst]
    }
}
::culdi::finish
