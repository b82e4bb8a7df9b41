#!/usr/bin/env tclsh
# datasheet.tcl -- the generated parts of doc/datasheet.md, the data of its plots, and the post of the datasheet's
# overload bench, from the folders that `signoff sim` and `signoff run` leave (their spec/values.csv, the logs and the
# files their benches wrote with wrdata).
#
# usage: tclsh scripts/datasheet.tcl COMMAND [--option value ...]
#   table    --sch DIR --sys DIR --mc DIR [--ext DIR] [--sch-run S] [--ext-run E] [--out FILE]
#            The electrical table: each row's min, typ (tt) and max over tt, slow_cold, slow_hot, fast_cold on the
#            schematic (rows from DIR/spec/values.csv of --sch, --sys or --mc) and extracted (--ext; empty: not given).
#   mc       --mc DIR [--run S] [--samples 40] [--current 0|1] [--out FILE]
#            Mismatch statistics of the samples' gains and linearities (DIR/spec/transfer/CORNER_sample_N/post.log);
#            with --current 1, only when DIR's netlists equal the present build's (else a row that says so).
#   stated   --dir DIR [--run C] [--out FILE]
#            The datasheet benches' figures (DIR/spec/ds_*/CORNER/run.log and post.log) at every corner present.
#   levels   --sch DIR [--run S] [--out FILE]
#            The ports' DC levels at each corner (DIR/spec/rangestep/CORNER/run.log: its operating point's table).
#   runs     --list "LABEL DIR ..." [--root DIR] [--out FILE]
#            Each folder: its netlists (schematic or extracted) and whether they equal the present build's (under
#            --root, default the project's root: build/spice, build/merged, build/extracted).
#   plotdata --sch DIR --sys DIR --noise DIR --out DIR
#            Data files and labels.gp for scripts/plot_*.gp (transfer at tt, |H(f)| at each corner, tracking at tt,
#            noise density at tt).
#   fill     --doc FILE --part NAME --from FILE
#            Replaces what stands between "<!-- generated: NAME -->" and "<!-- end generated: NAME -->" in FILE.
#   recovery [--dir DIR] --t1 T [--k 15]
#            Post of benches/ds_overload.sp: reads ovl_R_S_big.txt and ovl_R_S_lin.txt (t, v(pin), t, i_prim; one
#            grid) and prints rec_R_S_ns (time after T until |v_big - k v_lin| stays within 1 mV, 1 % of the pin's
#            full scale) and pinpk_R_S_mv (the largest |v_big|), for R = wide, fine and S = pos, neg.
# Every command fails (non-zero exit, a message on stderr) on a missing or garbled input; a figure that a run did not
# make is written as such in its cell, never estimated.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require csv
set ::culdi::prog datasheet

namespace eval ::ds {
    variable CORNERS {tt slow_cold slow_hot fast_cold}
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
    # The electrical table's rows: row, words, unit, limit, where its schematic figure comes from (sch, sys or mc).
    variable ROWS {
        transfer_wide          "Transfer, wide range"                    "mV/(mA/ns)" "0.16 to 0.24"            sch
        transfer_fine          "Transfer, fine range"                    "mV/(mA/ns)" "0.80 to 1.20"            sch
        linearity_wide         "Linearity error, wide range"             "% FS"       "at most 3"               sch
        linearity_fine         "Linearity error, fine range"             "% FS"       "at most 3"               sch
        bandwidth_wide         "-3 dB bandwidth, wide range"             "MHz"        "at least 1000"           sch
        bandwidth_fine         "-3 dB bandwidth, fine range"             "MHz"        "at least 400 (stretch 700)" sch
        flatness               "Flatness, 1 to 100 MHz, worse range"     "%"          "at most 3 (own row)"     sch
        noise_wide             "Input-referred noise (.noise), wide"     "mA/ns rms"  "at most 3"               sch
        tracking_wide          "Tracking error, wide range"              "mA/ns rms"  "at most 6"               sys
        tracking_fine_stretch  "Tracking error, fine range"              "mA/ns rms"  "stretch: at most 2"      sys
        power                  "Sensor power, aggressor excluded"        "mW"         "at most 16 (judged at tt)" sch
        mismatch_yield         "Mismatch yield, 40 samples, slow_cold"   "fraction"   "at least 0.95"           mc
        startup_fast           "Bias start-up after a 1 us supply ramp"  "us"         "at most 5 (own row)"     sch
        startup_slow           "Bias start-up after a 1 ms supply ramp"  "us"         "at most 5 (own row)"     sch
        startup_state          "Bias error after a 1 us ramp"            "%"          "at most 1 (own row)"     sch
        startup_state_slow     "Bias error after a 1 ms ramp"            "%"          "at most 1 (own row)"     sch
        loop_phase_margin      "Bias loops, worse phase margin"          "deg"        "at least 60 (own row)"   sch
        loop_gain_margin       "Replica loop gain margin"                "dB"         "at least 10 (own row)"   sch
        loop_gain_margin_cgm   "Constant-gm loop gain margin"            "dB"         "at least 10 (own row)"   sch
        headroom               "Least Vds - Vdsat at full scale"         "mV"         "at least 50 at slow_cold, slow_hot (own row)" sch
        drv_a3                 "Driver gain V(pin)/V(inp), 20 MHz"       "V/V"        "0.637 to 0.749 (block budget)" ext
    }
    # The datasheet benches' figures: bench, figure, words, unit.
    variable STATED {
        ds_rangestep pinstep_wf_mv "Range change wide to fine: pin offset step, 200 ns after the edge" mV
        ds_rangestep pinpk_wf_mv   "Range change wide to fine: largest pin transient"                 mV
        ds_rangestep settle_wf_ns  "Range change wide to fine: settling within 1 % FS (1 mV)"         ns
        ds_rangestep pinend_wf_mv  "Range change wide to fine: pin offset 2 us after the edge"        mV
        ds_rangestep pinstep_fw_mv "Range change fine to wide: pin offset step, 200 ns after the edge" mV
        ds_rangestep pinpk_fw_mv   "Range change fine to wide: largest pin transient"                 mV
        ds_rangestep settle_fw_ns  "Range change fine to wide: settling within 1 % FS (1 mV)"         ns
        ds_rangestep pinend_fw_mv  "Range change fine to wide: pin offset 2 us after the edge"        mV
        ds_overload  rec_wide_pos_ns   "Recovery from +150 % FS for 2 ns, wide (within 1 % FS of linear)" ns
        ds_overload  rec_wide_neg_ns   "Recovery from -150 % FS for 2 ns, wide (within 1 % FS of linear)" ns
        ds_overload  rec_fine_pos_ns   "Recovery from +150 % FS for 2 ns, fine (within 1 % FS of linear)" ns
        ds_overload  rec_fine_neg_ns   "Recovery from -150 % FS for 2 ns, fine (within 1 % FS of linear)" ns
        ds_overload  pinpk_wide_pos_mv "Pin at +150 % FS, wide (linear: +150 mV)"                         mV
        ds_overload  pinpk_wide_neg_mv "Pin at -150 % FS, wide, magnitude (linear: 150 mV)"              mV
        ds_overload  pinpk_fine_pos_mv "Pin at +150 % FS, fine (linear: +150 mV)"                         mV
        ds_overload  pinpk_fine_neg_mv "Pin at -150 % FS, fine, magnitude (linear: 150 mV)"              mV
        ds_powerup   pinpk_mv      "Power-up (1 us ramp): largest pin excursion"                      mV
        ds_powerup   settle_pu_us  "Power-up (1 us ramp): pin within 1 mV of 0 V after the ramp"      us
        ds_powerup   out_dc_v      "Driver output DC level (pad side of the DC block)"                V
        ds_noise     onoise_wide_uv "Output noise at the pin, 1 MHz to 10 GHz, wide"                  "uV rms"
        ds_noise     onoise_fine_uv "Output noise at the pin, 1 MHz to 10 GHz, fine"                  "uV rms"
        ds_bias      gain_wide_ib45 "Midband transfer, wide, ibias 45 uA"                             "mV/(mA/ns)"
        ds_bias      gain_wide_ib50 "Midband transfer, wide, ibias 50 uA"                             "mV/(mA/ns)"
        ds_bias      gain_wide_ib55 "Midband transfer, wide, ibias 55 uA"                             "mV/(mA/ns)"
        ds_bias      gain_fine_ib45 "Midband transfer, fine, ibias 45 uA"                             "mV/(mA/ns)"
        ds_bias      gain_fine_ib50 "Midband transfer, fine, ibias 50 uA"                             "mV/(mA/ns)"
        ds_bias      gain_fine_ib55 "Midband transfer, fine, ibias 55 uA"                             "mV/(mA/ns)"
        ds_bias      gain_wide_rs200 "Midband transfer, wide, 50 uA source with 200 kohm across it"   "mV/(mA/ns)"
        ds_bias      gain_wide_rs50  "Midband transfer, wide, 50 uA source with 50 kohm across it"    "mV/(mA/ns)"
        ds_bias      gain_rng3      "Midband transfer, range pin at 0.3 vdd"                          "mV/(mA/ns)"
        ds_bias      gain_rng4      "Midband transfer, range pin at 0.4 vdd"                          "mV/(mA/ns)"
        ds_bias      gain_rng5      "Midband transfer, range pin at 0.5 vdd"                          "mV/(mA/ns)"
        ds_bias      gain_rng6      "Midband transfer, range pin at 0.6 vdd"                          "mV/(mA/ns)"
        ds_bias      gain_rng7      "Midband transfer, range pin at 0.7 vdd"                          "mV/(mA/ns)"
        ds_bias      gain_rng8      "Midband transfer, range pin at 0.8 vdd"                          "mV/(mA/ns)"
        ds_bias      gain_rng9      "Midband transfer, range pin at 0.9 vdd"                          "mV/(mA/ns)"
        ds_bias      gain_rng10     "Midband transfer, range pin at vdd"                              "mV/(mA/ns)"
    }
}

# --- reading ---------------------------------------------------------------------------------------------------

proc ::ds::slurp {file} {
    if {![file exists $file]} { ::culdi::fail "$file: missing" }
    if {[catch {open $file r} fh]} { ::culdi::fail "$file: cannot open: $fh" }
    set s [read $fh]
    close $fh
    return $s
}

# spec/values.csv of a run folder: dict row -> dict where -> value. Fails on a missing file, another header, a line
# of other than five fields, a value that is not a number, or a row and place given twice.
proc ::ds::values {dir} {
    set file [file join $dir spec values.csv]
    set lines [split [string trimright [slurp $file] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        ::culdi::fail "$file: header is not row,where,value,unit,netlist"
    }
    set d {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[string trim $line] eq ""} { ::culdi::fail "$file:$n: empty line" }
        set f [::csv::split $line]
        if {[llength $f] != 5} { ::culdi::fail "$file:$n: [llength $f] fields where 5 are expected" }
        lassign $f row where val
        if {![regexp $::culdi::NUMRE $val]} { ::culdi::fail "$file:$n: value '$val' is not a number" }
        if {[dict exists $d $row $where]} { ::culdi::fail "$file:$n: $row at $where given twice" }
        dict set d $row $where [expr {double($val)}]
    }
    return $d
}

# Figures "name = number" of a log; a name printed twice is an error.
proc ::ds::figs {file} {
    set d {}
    foreach line [split [slurp $file] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> n v]} {
            if {![regexp $::culdi::NUMRE $v]} { ::culdi::fail "$file: $n = $v is not a number" }
            if {[dict exists $d $n]} { ::culdi::fail "$file: $n printed twice" }
            dict set d $n [expr {double($v)}]
        }
    }
    return $d
}

proc ::ds::need {d name file} {
    if {![dict exists $d $name]} { ::culdi::fail "$file: no figure $name" }
    return [dict get $d $name]
}

# A netlist's lines that make the circuit: no comments, no empty lines, ".ends NAME" as ".ends", spaces collapsed.
proc ::ds::circuit {file} {
    set out {}
    foreach line [split [slurp $file] \n] {
        set l [string trim [regsub -all {\s+} $line " "]]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        regsub -nocase {^\.ends .*$} $l .ends l
        lappend out $l
    }
    return $out
}

# The netlists a run folder simulated, against the present build: dict kind (schematic or extracted), cells (the
# extracted cells), differ (files that differ, with the reason). Kit cells (sg13g2_*) are left out.
proc ::ds::netcheck {dir} {
    variable ROOT
    set nd [file join $dir netlists]
    if {![file isdirectory $nd]} { ::culdi::fail "$dir: no netlists folder" }
    set files [lsort [glob -nocomplain -directory $nd *.spice]]
    set ext {}
    set differ {}
    set seen 0
    foreach f $files {
        set base [file rootname [file tail $f]]
        if {[string match sg13g2_* $base]} continue
        incr seen
        if {[regexp {^(.*)\.schematic$} $base -> cell]} {
            set builds [list spice]
        } else {
            set cell $base
            lappend ext $cell
            set builds [list merged extracted]
        }
        # Equal to one of the present build's netlists of the cell (an extracted cell is simulated either as merged
        # by the project or as extracted).
        set have {}
        set same 0
        foreach b $builds {
            set built [file join $ROOT build $b $cell.spice]
            if {![file exists $built]} continue
            lappend have build/$b/$cell.spice
            if {[circuit $f] eq [circuit $built]} { set same 1 }
        }
        if {![llength $have]} {
            lappend differ "$cell (no netlist of it in build/)"
        } elseif {!$same} {
            lappend differ "$cell (differs from [join $have { and }])"
        }
    }
    if {$seen == 0} { ::culdi::fail "$nd: no netlist of the project's cells" }
    return [dict create kind [expr {[llength $ext] ? "extracted" : "schematic"}] cells $ext differ $differ]
}

# --- formatting ------------------------------------------------------------------------------------------------

proc ::ds::fmt {v} {
    if {$v == 0} { return 0 }
    set a [expr {abs($v)}]
    if {$a >= 1000} { return [format %.0f $v] }
    return [format %.4g $v]
}

# min, typ, max cells of one row in one folder's values: dict min typ max (cell texts).
proc ::ds::cells {vals row run} {
    variable CORNERS
    if {![dict exists $vals $row]} {
        return [dict create min "not run" typ "not run" max "not run"]
    }
    set w [dict get $vals $row]
    set have {}
    foreach c $CORNERS { if {[dict exists $w $c]} { lappend have $c } }
    if {[llength $have] == 0} {
        # A figure of its own place (the mismatch set's mean).
        set k [lindex [dict keys $w] 0]
        return [dict create min "" typ "[fmt [dict get $w $k]] ($k)" max ""]
    }
    set lo [lindex $have 0]
    set hi $lo
    foreach c $have {
        if {[dict get $w $c] < [dict get $w $lo]} { set lo $c }
        if {[dict get $w $c] > [dict get $w $hi]} { set hi $c }
    }
    set typ [expr {[dict exists $w tt] ? [fmt [dict get $w tt]] : "not run at tt"}]
    set mark [expr {[llength $have] < 4 ? " (of [join $have {, }] only)" : ""}]
    if {[llength $have] == 1} {
        return [dict create min "" typ "$typ$mark" max ""]
    }
    return [dict create min "[fmt [dict get $w $lo]] ($lo)$mark" typ $typ max "[fmt [dict get $w $hi]] ($hi)$mark"]
}

proc ::ds::stamp {what} {
    return "Generated by `make datasheet` (scripts/datasheet.tcl $what); do not edit.\n\n"
}

# --- commands --------------------------------------------------------------------------------------------------

proc ::ds::cmd_table {opts} {
    variable ROWS
    foreach k {sch sys mc} {
        if {[dict get $opts $k] eq ""} { ::culdi::fail "table: --$k is required" }
    }
    set src [dict create sch [values [dict get $opts sch]] sys [values [dict get $opts sys]] mc [values [dict get $opts mc]]]
    set srun [dict get $opts sch-run]
    set erun [dict get $opts ext-run]
    set ext [dict get $opts ext]
    set evals ""
    set enote ""
    if {$ext eq ""} {
        set enote "no extracted run given"
    } else {
        set nc [netcheck $ext]
        if {[dict get $nc kind] ne "extracted"} {
            set enote "$ext is not an extracted run"
        } elseif {[llength [dict get $nc differ]]} {
            set enote "not current (run $erun: other netlists than the present build's)"
        } else {
            set evals [values $ext]
        }
    }
    set t [stamp "table: schematic run $srun, extracted run $erun"]
    append t "| figure | unit | limit | schematic min | schematic typ (tt) | schematic max | extracted min | extracted typ (tt) | extracted max | runs |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {row words unit limit kind} $ROWS {
        if {$kind eq "ext"} {
            set s [dict create min "" typ "not run (extracted driver only)" max ""]
        } else {
            set s [cells [dict get $src $kind] $row $srun]
        }
        if {$evals eq ""} {
            set e [dict create min "" typ $enote max ""]
            set runs $srun
        } else {
            set e [cells $evals $row $erun]
            set runs "$srun, $erun"
        }
        append t "| $words | $unit | $limit | [dict get $s min] | [dict get $s typ] | [dict get $s max] |\
                  [dict get $e min] | [dict get $e typ] | [dict get $e max] | $runs |\n"
    }
    return $t
}

# Mismatch statistics: each figure's mean, sigma (n - 1) and worst sample (gains: farthest from the target;
# linearity: largest).
proc ::ds::mcstats {dir nwant} {
    set runs [file join $dir spec transfer]
    set found {}
    foreach d [glob -nocomplain -directory $runs -types d *_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $d -> k]} continue
        dict set found $k $d
    }
    if {[dict size $found] != $nwant} {
        ::culdi::fail "$runs: [dict size $found] samples where $nwant are expected"
    }
    set targets {gain_wide 0.20 gain_fine 1.00 lin_wide_pct "" lin_fine_pct ""}
    set out {}
    foreach {name target} $targets {
        set xs {}
        set worst ""
        foreach k [lsort -integer [dict keys $found]] {
            set file [file join [dict get $found $k] post.log]
            set v [need [figs $file] $name $file]
            lappend xs $v
            set bad [expr {$target eq "" ? $v : abs($v / $target - 1.0)}]
            if {$worst eq "" || $bad > [lindex $worst 0]} { set worst [list $bad $v $k] }
        }
        set m [::culdi::mean $xs]
        set s 0.0
        foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
        set s [expr {sqrt($s / ([llength $xs] - 1))}]
        dict set out $name [dict create mean $m sigma $s worst [lindex $worst 1] sample [lindex $worst 2] n [llength $xs]]
    }
    return $out
}

proc ::ds::cmd_mc {opts} {
    set n [dict get $opts samples]
    if {![string is integer -strict $n] || $n < 2} { ::culdi::fail "--samples must be an integer of 2 or more" }
    set run [dict get $opts run]
    set t [stamp "mc: run $run, $n samples"]
    append t "| run | figure | mean | sigma | worst sample |\n|---|---|---|---|---|\n"
    if {[dict get $opts current]} {
        # Only a run of the present build's netlists is printed.
        set nc [netcheck [dict get $opts mc]]
        if {[llength [dict get $nc differ]]} {
            append t "| $run | all | not current (other netlists than the present build's) | | |\n"
            return $t
        }
    }
    set st [mcstats [dict get $opts mc] $n]
    foreach {name words} {gain_wide "gain, wide (mV per mA/ns)" gain_fine "gain, fine (mV per mA/ns)"
                          lin_wide_pct "linearity error, wide (% FS)" lin_fine_pct "linearity error, fine (% FS)"} {
        set s [dict get $st $name]
        dict with s {}
        append t [format "| %s | %s | %.4g | %.3g (%.1f %%) | %.4g (sample %d) |\n" \
            $run $words $mean $sigma [expr {100.0 * $sigma / $mean}] $worst $sample]
    }
    return $t
}

proc ::ds::cmd_stated {opts} {
    variable STATED
    variable CORNERS
    set dir [dict get $opts dir]
    if {$dir eq ""} { ::culdi::fail "stated: --dir is required" }
    set spec [file join $dir spec]
    if {![file isdirectory $spec]} { ::culdi::fail "$dir: no spec folder" }
    set run [dict get $opts run]
    set nc [netcheck $dir]
    set any 0
    set t [stamp "stated: run $run, [dict get $nc kind]"]
    append t "| figure | unit | [join $CORNERS { | }] |\n|---|---|[string repeat ---| [llength $CORNERS]]\n"
    foreach {bench name words unit} $STATED {
        set row "| $words | $unit |"
        foreach c $CORNERS {
            set bd [file join $spec $bench $c]
            if {![file isdirectory $bd]} { append row " not run |"; continue }
            set d [figs [file join $bd run.log]]
            if {[file exists [file join $bd post.log]]} { set d [dict merge $d [figs [file join $bd post.log]]] }
            append row " [fmt [need $d $name $bd]] |"
            incr any
        }
        append t "$row\n"
    }
    if {!$any} { ::culdi::fail "$spec: no run of any datasheet bench" }
    if {[llength [dict get $nc differ]]} {
        append t "\nNot current: [join [dict get $nc differ] {; }].\n"
    }
    return $t
}

# The ports' DC levels at the operating point that benches/rangestep.sp prints (ngspice's table of node voltages,
# against bench ground; its first table), at each corner.
proc ::ds::cmd_levels {opts} {
    variable CORNERS
    set dir [dict get $opts sch]
    if {$dir eq ""} { ::culdi::fail "levels: --sch is required" }
    set nodes {vdd vss ibias coilp coiln range out}
    set t [stamp "levels: run [dict get $opts run], the rangestep bench's operating point, range pin low"]
    append t "| port | [join $CORNERS { | }] |\n|---|[string repeat ---| [llength $CORNERS]]\n"
    foreach c $CORNERS {
        set file [file join $dir spec rangestep $c run.log]
        set text [slurp $file]
        foreach n $nodes {
            if {![regexp -line "^xtb\\.$n\\s+(\\S+)\\s*\$" $text -> v] || ![regexp $::culdi::NUMRE $v]} {
                ::culdi::fail "$file: no operating-point level of xtb.$n"
            }
            set lv($n,$c) $v
        }
    }
    foreach n $nodes {
        set row "| $n (V) |"
        foreach c $CORNERS { append row " [format %.4g $lv($n,$c)] |" }
        append t "$row\n"
    }
    return $t
}

proc ::ds::cmd_runs {opts} {
    variable ROOT
    if {[dict get $opts root] ne ""} { set ROOT [file normalize [dict get $opts root]] }
    set list [dict get $opts list]
    if {[llength $list] == 0 || [llength $list] % 2} { ::culdi::fail "runs: --list holds LABEL DIR pairs" }
    set t [stamp runs]
    append t "| run | folder | netlists | equal to the present build's |\n|---|---|---|---|\n"
    foreach {label dir} $list {
        if {![file isdirectory $dir]} {
            append t "| $label | $dir | (folder missing) | not run here |\n"
            continue
        }
        set nc [netcheck $dir]
        set kind [dict get $nc kind]
        if {$kind eq "extracted"} { append kind " ([join [dict get $nc cells] {, }])" }
        set eq [expr {[llength [dict get $nc differ]] ? "no: [join [dict get $nc differ] {; }]" : "yes"}]
        append t "| $label | $dir | $kind | $eq |\n"
    }
    return $t
}

# The transfer steps of a post.log of benches/transfer.sp (scripts/post_transfer.tcl): dict didt vout gain offset lin.
proc ::ds::steps {file range} {
    set didt {}
    set vout {}
    set off ""
    foreach line [split [slurp $file] \n] {
        if {[regexp "^note: $range step +(\[0-9\]+): di/dt +(\\S+) mA/ns, vout +(\\S+) mV," $line -> k x y]} {
            if {$k != [llength $didt]} { ::culdi::fail "$file: $range step $k out of order" }
            foreach v [list $x $y] {
                if {![regexp $::culdi::NUMRE $v]} { ::culdi::fail "$file: $range step $k: '$v' is not a number" }
            }
            lappend didt [expr {double($x)}]
            lappend vout [expr {double($y)}]
        } elseif {[regexp "^note: $range: offset (\\S+) mV" $line -> a]} {
            if {![regexp $::culdi::NUMRE $a]} { ::culdi::fail "$file: offset '$a' is not a number" }
            set off [expr {double($a)}]
        }
    }
    if {[llength $didt] < 3} { ::culdi::fail "$file: [llength $didt] $range steps, three or more expected" }
    if {$off eq ""} { ::culdi::fail "$file: no $range offset" }
    set f [figs $file]
    return [dict create didt $didt vout $vout offset $off gain [need $f gain_$range $file] \
                lin [need $f lin_${range}_pct $file]]
}

proc ::ds::writedat {file header rows} {
    set fh [open $file w]
    puts $fh "# $header"
    puts $fh "# written by scripts/datasheet.tcl plotdata"
    foreach r $rows { puts $fh [join $r " "] }
    close $fh
}

# The option of a post's command line (post.log.cmd), e.g. --skip.
proc ::ds::postopt {dir name} {
    set file [file join $dir post.log.cmd]
    if {![regexp -- "--$name (\\S+?)'?(\\s|$)" [slurp $file] -> v]} { ::culdi::fail "$file: no --$name" }
    return [::culdi::num --$name $v]
}

proc ::ds::cmd_plotdata {opts} {
    variable CORNERS
    foreach k {sch sys noise out} {
        if {[dict get $opts $k] eq ""} { ::culdi::fail "plotdata: --$k is required" }
    }
    set out [dict get $opts out]
    file mkdir $out
    set sch [dict get $opts sch]
    set gp "# written by scripts/datasheet.tcl plotdata; loaded by scripts/plot_*.gp\n"
    # Transfer at tt: each step's output against its di/dt, the fitted line and the step's distance from it (% FS).
    foreach range {wide fine} {
        set file [file join $sch spec transfer tt post.log]
        set s [steps $file $range]
        set fs [dict get $::culdi::FS $range]
        dict with s {}
        set rows {}
        foreach x $didt y $vout {
            set fit [expr {$offset + $gain * $x}]
            lappend rows [list $x $y $fit [expr {100.0 * ($y - $fit) / (abs($gain) * $fs)}]]
        }
        writedat [file join $out stair_$range.dat] "di/dt mA/ns, vout mV, fitted line mV, off the line % FS" $rows
        append gp [format "g_%s = %.5g\nlin_%s = %.4g\noff_%s = %.4g\n" $range $gain $range $lin $range $offset]
    }
    # |H(f)| at each corner.
    foreach range {wide fine} {
        foreach c $CORNERS {
            set file [file join $sch spec ac $c ac_$range.txt]
            set a [::culdi::ac_figures $file]
            set rows {}
            foreach f [dict get $a f] m [dict get $a mag] { lappend rows [list [expr {$f / 1e6}] $m] }
            writedat [file join $out ac_${range}_$c.dat] "f MHz, |H| mV per mA/ns ($file)" $rows
            append gp [format "f3_%s_%s = %.4g\n" $range $c [expr {[dict get $a f3db] / 1e6}]]
        }
    }
    # Tracking at tt, wide: the pin over its fitted gain against true di/dt through one pole at fc, delayed.
    set sd [file join [dict get $opts sys] spec system_wide tt]
    set skip [postopt $sd skip]
    set fc [dict get [::culdi::ac_figures [file join $sd sys_ac_wide.txt]] f3db]
    set file [file join $sd sys_rand_wide.txt]
    lassign [::culdi::read_wrdata $file {r r r} 3] t pin i vagg
    set dt [::culdi::uniform_step $t $file]
    set i0 [::culdi::index_from $t $skip $file]
    set ref [::culdi::band_didt $i $dt $fc]
    set fit [::culdi::fit_gain_delay $pin $ref $dt $i0 2e-9 1e-12]
    set g [dict get $fit g]
    set d [dict get $fit d]
    set track [dict get $fit track]
    set want [dict get [values [dict get $opts sys]] tracking_wide tt]
    if {abs($track - $want) > 1e-3 * $want} {
        ::culdi::fail [format "%s: tracking %.5g mA/ns rms here, %.5g in the run's values.csv" $file $track $want]
    }
    set rows {}
    set k [expr {int(round($d / $dt))}]
    for {set j $i0} {$j < [llength $t]} {incr j} {
        set jr [expr {max($j - $k, 0)}]
        lappend rows [list [format %.4f [expr {[lindex $t $j] * 1e9}]] [format %.4f [lindex $ref $jr]] \
                          [format %.4f [expr {[lindex $pin $j] / $g}]]]
    }
    writedat [file join $out track_wide_tt.dat] "t ns, reference di/dt (one pole at fc, delayed) mA/ns, pin/g mA/ns" $rows
    append gp [format "trk_g = %.5g\ntrk_d = %.4g\ntrk_rms = %.4g\ntrk_fc = %.4g\n" \
                   [expr {$g * 1e3}] [expr {$d * 1e12}] $track [expr {$fc / 1e6}]]
    # Noise density at tt: at the pin and referred to the primary's di/dt by |H(f)|.
    set nd [file join [dict get $opts noise] spec ds_noise tt]
    foreach range {wide fine} {
        set af [file join $nd ds_ac_$range.txt]
        set a [::culdi::ac_read $af]
        set nf [file join $nd ds_onoise_$range.txt]
        lassign [::culdi::read_wrdata $nf {r} 3] f on
        if {[llength $f] != [llength [dict get $a f]]} { ::culdi::fail "$nf: other frequencies than $af" }
        set rows {}
        set p 0.0
        set prev ""
        foreach fi $f fa [dict get $a f] m [dict get $a mag] v $on {
            if {abs($fi - $fa) > 1e-6 * $fi} { ::culdi::fail "$nf: frequency $fi where $af has $fa" }
            if {$v < 0} { ::culdi::fail "$nf: negative density $v at $fi Hz" }
            lappend rows [list [expr {$fi / 1e6}] [expr {$v * 1e9}] [expr {$v / (1e-3 * $m)}]]
            if {$prev ne ""} {
                lassign $prev f0 v0
                set p [expr {$p + 0.5 * ($v0 * $v0 + $v * $v) * ($fi - $f0)}]
            }
            set prev [list $fi $v]
        }
        writedat [file join $out noise_${range}_tt.dat] "f MHz, output density nV/sqrt(Hz), input-referred (mA/ns)/sqrt(Hz)" $rows
        append gp [format "nz_%s = %.4g\n" $range [expr {sqrt($p) * 1e3 / [dict get $a m20]}]]
    }
    ::culdi::write_text $gp [file join $out labels.gp]
    return ""
}

proc ::ds::cmd_fill {opts} {
    foreach k {doc part from} {
        if {[dict get $opts $k] eq ""} { ::culdi::fail "fill: --$k is required" }
    }
    set doc [dict get $opts doc]
    set part [dict get $opts part]
    set text [slurp $doc]
    set new [slurp [dict get $opts from]]
    set b "<!-- generated: $part -->"
    set e "<!-- end generated: $part -->"
    set i [string first $b $text]
    set j [string first $e $text]
    if {$i < 0 || $j < 0 || $j < $i} { ::culdi::fail "$doc: no \"$b\" ... \"$e\"" }
    if {[string first $b $text [expr {$i + 1}]] >= 0 || [string first $e $text [expr {$j + 1}]] >= 0} {
        ::culdi::fail "$doc: part $part marked twice"
    }
    set head [string range $text 0 [expr {$i + [string length $b] - 1}]]
    set tail [string range $text $j end]
    ::culdi::write_text "$head\n$new\n$tail" $doc
    return ""
}

# Recovery of one range from its two overload records.
proc ::ds::recovery {dir range t1 k} {
    set fb [file join $dir ovl_${range}_big.txt]
    set fl [file join $dir ovl_${range}_lin.txt]
    # range: wide_pos, wide_neg, fine_pos or fine_neg
    lassign [::culdi::read_wrdata $fb {r r} 3] tb vb ib
    lassign [::culdi::read_wrdata $fl {r r} 3] tl vl il
    if {[llength $tb] != [llength $tl]} { ::culdi::fail "$fb and $fl: not on one grid" }
    set dt [::culdi::uniform_step $tb $fb]
    foreach a $tb b $tl {
        if {abs($a - $b) > 1e-3 * $dt} { ::culdi::fail "$fb and $fl: not on one grid (t $a, $b)" }
    }
    set i1 [::culdi::index_from $tb $t1 "$fb (--t1)"]
    # The stimuli: the current steps by k times as much in the big record, the same shape.
    set db [expr {[lindex $ib end] - [lindex $ib 0]}]
    set dl [expr {[lindex $il end] - [lindex $il 0]}]
    if {$dl == 0 || abs($db / $dl - $k) > 0.02 * $k} {
        ::culdi::fail [format "%s, %s: the current steps %.4g A and %.4g A, not in the ratio %g" $fb $fl $db $dl $k]
    }
    set pk 0.0
    set last ""
    for {set j 0} {$j < [llength $tb]} {incr j} {
        set v [lindex $vb $j]
        if {abs($v) > $pk} { set pk [expr {abs($v)}] }
        if {$j >= $i1 && abs($v - $k * [lindex $vl $j]) > 1e-3} { set last $j }
    }
    if {$last eq ""} {
        set rec 0.0
    } else {
        if {$last == [llength $tb] - 1} {
            ::culdi::fail [format "%s: the pin is not back within 1 mV of its linear response by the record's end (%.4g s)" \
                $fb [lindex $tb end]]
        }
        set rec [expr {[lindex $tb [expr {$last + 1}]] - $t1}]
    }
    return [list [expr {$rec * 1e9}] [expr {$pk * 1e3}]]
}

proc ::ds::cmd_recovery {opts} {
    set dir [::culdi::rundir $opts]
    set t1 [::culdi::num --t1 [dict get $opts t1] 0]
    set k [::culdi::num --k [dict get $opts k] 1.0001]
    foreach range {wide_pos wide_neg fine_pos fine_neg} {
        ::culdi::attempt {
            lassign [recovery $dir $range $t1 $k] rec pk
            ::culdi::figure rec_${range}_ns $rec
            ::culdi::figure pinpk_${range}_mv $pk
        }
    }
    return ""
}

# --- main ------------------------------------------------------------------------------------------------------

set SPEC {
    table    {sch "" sys "" mc "" ext "" sch-run S ext-run E out ""}
    mc       {mc "" run S samples 40 current 0 out ""}
    stated   {dir "" run C out ""}
    runs     {list "" root "" out ""}
    levels   {sch "" run S out ""}
    plotdata {sch "" sys "" noise "" out ""}
    fill     {doc "" part "" from ""}
    recovery {dir "" t1 "" k 15}
}
::culdi::attempt {
    set cmd [lindex $argv 0]
    if {![dict exists $SPEC $cmd]} { ::culdi::fail "command is one of [join [dict keys $SPEC] {, }], not '$cmd'" }
    lassign [::culdi::getopts [lrange $argv 1 end] [dict get $SPEC $cmd]] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set text [::ds::cmd_$cmd $opts]
    if {$text ne ""} { ::culdi::write_text $text [dict get $opts out] }
}
::culdi::finish
