# datasheet.test -- scripts/datasheet.tcl: the electrical table's min, typ and max, the mismatch statistics, the
# overload bench's recovery post, and the marked parts of a document; missing and garbled inputs fail.

source [file join [file dirname [file normalize [info script]]] support.tcl]

set CASE [file join [file dirname [file normalize [info script]]] cases datasheet_values.csv]
set HEAD "row,where,value,unit,netlist\n"

# A run folder holding spec/values.csv with the given text.
proc runfolder {name text} {
    set d [t::dir $name]
    file mkdir [file join $d spec]
    t::writefile [file join $d spec values.csv] $text
    return $d
}

# The table made from a schematic folder sch (the system and mismatch folders hold one row each).
proc table {sch} {
    set sys [runfolder sys "${::HEAD}tracking_wide,tt,2.5,mA/ns rms,schematic\n"]
    set mc [runfolder mc "${::HEAD}mismatch_yield,\"slow_cold, mean of 40 samples\",0.925,,schematic\n"]
    return [t::run datasheet.tcl table --sch $sch --sys $sys --mc $mc]
}

# The cells of the row that starts with words.
proc row {res words} {
    foreach line [split [dict get $res out] \n] {
        if {[string first "| $words |" $line] == 0} {
            return [lrange [lmap c [split $line |] {string trim $c}] 4 6]
        }
    }
    return "no row $words (rc [dict get $res rc]: [string trim [dict get $res err]])"
}

test ds-table-known {min, typ (tt) and max over the four corners, with their corners} -body {
    set r [table [runfolder sch [t::readfile $CASE]]]
    list [dict get $r rc] [row $r "Transfer, wide range"] [row $r "Linearity error, wide range"]
} -result {0 {{0.181 (slow_hot)} 0.2 {0.219 (fast_cold)}} {{1.25 (slow_hot)} 1.5 {2.75 (slow_cold)}}}

test ds-table-swapped {the same values at swapped corners move min and max with them} -body {
    set text [string map {slow_hot,0.181 slow_hot,0.219 fast_cold,0.219 fast_cold,0.181
                          slow_cold,2.75 slow_cold,1.25 slow_hot,1.25 slow_hot,2.75} [t::readfile $CASE]]
    set r [table [runfolder sch $text]]
    list [row $r "Transfer, wide range"] [row $r "Linearity error, wide range"]
} -result {{{0.181 (fast_cold)} 0.2 {0.219 (slow_hot)}} {{1.25 (slow_cold)} 1.5 {2.75 (slow_hot)}}}

test ds-table-partial {a row at fewer corners says so; a row not run says so; the mismatch mean from its folder} -body {
    set r [table [runfolder sch [t::readfile $CASE]]]
    list [row $r "Least Vds - Vdsat at full scale"] [lindex [row $r "Sensor power, aggressor excluded"] 1] \
        [lindex [row $r "Transfer, fine range"] 1] [lindex [row $r "Mismatch yield, 40 samples, slow_cold"] 1] \
        [lindex [row $r "Tracking error, wide range"] 1]
} -result {{{52.5 (slow_hot) (of slow_cold, slow_hot only)} {not run at tt} {59.5 (slow_cold) (of slow_cold, slow_hot only)}} {15.5 (of tt only)} {not run} {0.925 (slow_cold, mean of 40 samples)} {2.5 (of tt only)}}

test ds-table-missing {a missing values.csv fails} -body {
    set d [t::dir empty]
    set r [table $d]
    list [expr {[dict get $r rc] != 0}] [regexp {values.csv: missing} [dict get $r err]]
} -result {1 1}

test ds-table-garbled {a value that is no number, another header or a short line fails} -body {
    set out {}
    foreach text [list "${HEAD}transfer_wide,tt,0.2x,mV/(mA/ns),schematic\n" \
                       "row,where,value\ntransfer_wide,tt,0.2\n" \
                       "${HEAD}transfer_wide,tt,0.2,mV/(mA/ns)\n" \
                       "${HEAD}transfer_wide,tt,0.2,mV/(mA/ns),schematic\ntransfer_wide,tt,0.3,mV/(mA/ns),schematic\n"] {
        set r [table [runfolder bad $text]]
        lappend out [expr {[dict get $r rc] != 0 && [string match *values.csv* [dict get $r err]]}]
    }
    set out
} -result {1 1 1 1}

# Mismatch samples: post.log files with the four figures of each sample.
proc mcfolder {gw gf lw lf} {
    set d [t::dir mc]
    set k 0
    foreach a $gw b $gf c $lw e $lf {
        incr k
        set s [file join $d spec transfer slow_cold_sample_$k]
        file mkdir $s
        t::writefile [file join $s post.log] \
            "note: wide: offset 0.1 mV\ngain_wide = $a\nlin_wide_pct = $c\ngain_fine = $b\nlin_fine_pct = $e\nmc_pass = 1\n"
    }
    return $d
}

test ds-mc-known {mean, sigma (n - 1) and the worst sample: gains farthest from the target, largest linearity} -body {
    set d [mcfolder {0.18 0.19 0.23} {0.90 1.05 1.08} {2.0 3.0 2.5} {1.0 2.0 1.5}]
    set r [t::run datasheet.tcl mc --mc $d --samples 3]
    set o [dict get $r out]
    list [dict get $r rc] \
        [regexp {gain, wide \(mV per mA/ns\) \| 0.2 \| 0.0265 \(13.2 %\) \| 0.23 \(sample 3\)} $o] \
        [regexp {gain, fine \(mV per mA/ns\) \| 1.01 \| 0.0964 \(9.5 %\) \| 0.9 \(sample 1\)} $o] \
        [regexp {linearity error, wide \(% FS\) \| 2.5 \| 0.5 \(20.0 %\) \| 3 \(sample 2\)} $o]
} -result {0 1 1 1}

test ds-mc-swapped {the worst sample follows its value when the order is reversed} -body {
    set d [mcfolder {0.23 0.19 0.18} {1.08 1.05 0.90} {2.5 3.0 2.0} {1.5 2.0 1.0}]
    set o [dict get [t::run datasheet.tcl mc --mc $d --samples 3] out]
    list [regexp {0.23 \(sample 1\)} $o] [regexp {0.9 \(sample 3\)} $o] [regexp {\| 2 \(sample 2\)} $o]
} -result {1 1 1}

test ds-mc-missing {a sample short of the count, or one without its figure, fails} -body {
    set d [mcfolder {0.2 0.2} {1 1} {2 2} {1 1}]
    set r1 [t::run datasheet.tcl mc --mc $d --samples 3]
    t::writefile [file join $d spec transfer slow_cold_sample_2 post.log] "gain_wide = 0.2\n"
    set r2 [t::run datasheet.tcl mc --mc $d --samples 2]
    list [expr {[dict get $r1 rc] != 0}] [expr {[dict get $r2 rc] != 0}] [regexp {no figure gain_fine} [dict get $r2 err]]
} -result {1 1 1}

# Overload records on a 5 ps grid: the linear record is a pulse response; the overloaded one is k times it plus an
# error of e0 mV that decays with tau after t1 = 4 ns (so it stays over 1 mV until t1 + tau ln(e0)); the peak of the
# overloaded record is 150 mV + e0 at t1.
proc ovl {dir range sign k e0 tau {kcur 15.0}} {
    set dt 5e-12
    set t [t::times 2000 $dt]
    set vl {}
    set vb {}
    set il {}
    set ib {}
    foreach x $t {
        # t1 taken 1 fs early: the grid's sample at 4 ns reads 3.9999999999999994e-9
        set u [expr {$x < 2e-9 ? 0.0 : ($x < 4e-9 - 1e-15 ? 1.0 - exp(-($x - 2e-9) / 0.1e-9) : \
                       (1.0 - exp(-2e-9 / 0.1e-9)) * exp(-($x - 4e-9) / 0.1e-9))}]
        set v [expr {$sign * 0.01 * $u}]
        set e [expr {$x < 4e-9 - 1e-15 ? -$sign * 0.013 : $sign * $e0 * 1e-3 * exp(-($x - 4e-9) / $tau)}]
        lappend vl $v
        lappend vb [expr {$k * $v + $e}]
        set q [expr {min(max($x - 2e-9, 0.0), 2e-9)}]
        lappend il [expr {$sign * 0.1 * 5e8 * $q}]
        lappend ib [expr {$sign * $kcur * 0.1 * 5e8 * $q}]
    }
    t::wrdata [file join $dir ovl_${range}_big.txt] [list $t $vb $t $ib]
    t::wrdata [file join $dir ovl_${range}_lin.txt] [list $t $vl $t $il]
}

test ds-recovery-known {recovery time t1 + tau ln(e0) and the peak, each range and sign} -body {
    set d [t::dir ovl]
    ovl $d wide_pos 1 15 5.0 1e-9
    ovl $d wide_neg -1 15 3.0 1e-9
    ovl $d fine_pos 1 15 3.0 0.5e-9
    ovl $d fine_neg -1 15 5.0 0.5e-9
    set r [t::run datasheet.tcl recovery --dir $d --t1 4e-9]
    list [dict get $r rc] [t::within [t::fig $r rec_wide_pos_ns] [expr {log(5.0)}] 0.006] \
        [t::within [t::fig $r rec_wide_neg_ns] [expr {log(3.0)}] 0.006] \
        [t::within [t::fig $r rec_fine_pos_ns] [expr {0.5 * log(3.0)}] 0.006] \
        [t::within [t::fig $r rec_fine_neg_ns] [expr {0.5 * log(5.0)}] 0.006] \
        [t::within [t::fig $r pinpk_wide_pos_mv] [expr {150.0 + 5.0}] 0.05]
} -result {0 1 1 1 1 1}

test ds-recovery-fails {a record that never recovers, a current not in the ratio 15, a missing file: each fails} -body {
    set out {}
    set d [t::dir never]
    foreach r {wide_neg fine_pos fine_neg} { ovl $d $r 1 15 3.0 1e-9 }
    ovl $d wide_pos 1 15 5.0 1e-6
    set r [t::run datasheet.tcl recovery --dir $d --t1 4e-9]
    lappend out [expr {[dict get $r rc] != 0}] [regexp {not back within 1 mV} [dict get $r err]] [t::has $r rec_wide_neg_ns]
    set d [t::dir ratio]
    foreach r {wide_neg fine_pos fine_neg} { ovl $d $r 1 15 3.0 1e-9 }
    ovl $d wide_pos 1 15 3.0 1e-9 7.5
    set r [t::run datasheet.tcl recovery --dir $d --t1 4e-9]
    lappend out [expr {[dict get $r rc] != 0}] [regexp {not in the ratio 15} [dict get $r err]]
    file delete [file join $d ovl_wide_pos_big.txt]
    set r [t::run datasheet.tcl recovery --dir $d --t1 4e-9]
    lappend out [regexp {ovl_wide_pos_big.txt: missing} [dict get $r err]]
} -result {1 1 1 1 1 1}

test ds-fill {the marked part is replaced and the rest kept; unmarked or twice-marked parts fail} -body {
    set d [t::dir fill]
    set doc [file join $d doc.md]
    t::writefile $doc "A\n<!-- generated: x -->\nold\n<!-- end generated: x -->\nB\n"
    t::writefile [file join $d new.md] "new 1\nnew 2\n"
    set r1 [t::run datasheet.tcl fill --doc $doc --part x --from [file join $d new.md]]
    set got [t::readfile $doc]
    set r2 [t::run datasheet.tcl fill --doc $doc --part y --from [file join $d new.md]]
    t::writefile $doc "<!-- generated: x -->\n<!-- end generated: x -->\n<!-- generated: x -->\n"
    set r3 [t::run datasheet.tcl fill --doc $doc --part x --from [file join $d new.md]]
    list [dict get $r1 rc] $got [expr {[dict get $r2 rc] != 0}] [expr {[dict get $r3 rc] != 0}]
} -result [list 0 "A\n<!-- generated: x -->\nnew 1\nnew 2\n\n<!-- end generated: x -->\nB\n" 1 1]

test ds-runs-netlists {a run's netlists against the build: comments and ".ends NAME" aside, one changed value shows} -body {
    set root [t::dir root]
    file mkdir [file join $root build spice] [file join $root build extracted]
    t::writefile [file join $root build spice culdi_x.spice] \
        "** sch_path: x\n.subckt culdi_x a b\nR1 a b 1k\n.ends\n"
    t::writefile [file join $root build extracted culdi_y.spice] "* by Magic\n.subckt culdi_y a b\nC1 a b 1f\n.ends\n"
    set same [t::dir same]
    file mkdir [file join $same netlists]
    t::writefile [file join $same netlists culdi_x.schematic.spice] "* culdi_x\n.subckt  culdi_x a b\n\nR1 a  b 1k\n.ends culdi_x\n"
    t::writefile [file join $same netlists culdi_y.spice] "* culdi_y, extracted\n.subckt culdi_y a b\nC1 a b 1f\n.ends culdi_y\n"
    t::writefile [file join $same netlists sg13g2_pad.schematic.spice] "* a kit cell: not compared\n"
    set diff [t::dir diff]
    file mkdir [file join $diff netlists]
    t::writefile [file join $diff netlists culdi_x.schematic.spice] "* culdi_x\n.subckt culdi_x a b\nR1 a b 2k\n.ends culdi_x\n"
    set none [t::dir none]
    set r [t::run datasheet.tcl runs --root $root --list "A $same B $diff"]
    set o [dict get $r out]
    set r2 [t::run datasheet.tcl runs --root $root --list "C $none"]
    list [dict get $r rc] [regexp {\| A \| [^|]* \| extracted \(culdi_y\) \| yes \|} $o] \
        [regexp {\| B \| [^|]* \| schematic \| no: culdi_x \(differs from build/spice/culdi_x.spice\) \|} $o] \
        [expr {[dict get $r2 rc] != 0}] [regexp {no netlists folder} [dict get $r2 err]]
} -result {0 1 1 1 1}

t::cleanup
cleanupTests
