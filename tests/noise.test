# noise.test -- post_noise.tcl on a real ngspice file and on files with known sums.

source [file join [file dirname [file normalize [info script]]] support.tcl]

# cases/noise_totals_small.txt is "print all" of the noise2 plot of ngspice 45 after
# "noise v(pin) vsrc dec 10 1meg 10g 1" on a small circuit: a 50 ohm source rs, a
# subcircuit xdut.xamp of three sg13_lv MOS (xm1, xm2, xm3) and three PDK resistors
# (xr1, xr2, xr3), a 50 ohm xdut.rout and a 50 ohm load rl. Its OSDI devices print
# whole-device lines that disagree with their own sub-terms; the sub-terms add up
# to onoise_total.
set REAL [file join [file dirname [file normalize [info script]]] cases noise_totals_small.txt]

# Power of a device from its sub-term lines, read here without the script's code.
proc subpower {file dev} {
    set p 0.0
    foreach line [split [t::readfile $file] \n] {
        if {[string first "onoise_total_${dev}_" $line] == 0} {
            regexp {= (\S+)$} $line -> v
            set p [expr {$p + $v * $v}]
        }
    }
    return $p
}

# ac_wide.txt with a flat 0.2 mV per mA/ns (|H20| = 0.2 exactly).
proc flat_ac {d {h 0.2}} {
    t::acfile [file join $d ac_wide.txt] [list t::h_flat $h] [t::sweep 10]
}

test noise-real {real ngspice file: in_wide and the top five by sub-term power} -body {
    set d [t::dir real]
    file copy $REAL [file join $d noise_totals.txt]
    flat_ac $d
    set r [t::run post_noise.tcl --dir $d]
    set ok [list [dict get $r rc] [t::near [t::fig $r in_wide] [expr {9.032034e-05 * 1e3 / 0.2}] 1e-5]]
    set k 0
    foreach dev {rl n.xdut.xamp.xm2.nsg13_lv_pmos n.xdut.xamp.xm1.nsg13_lv_nmos
                 n.xdut.xamp.xr1.nr1 r.xdut.rout} {
        incr k
        set p [subpower $REAL $dev]
        lappend ok [t::near [t::fig $r in_top$k] [expr {sqrt($p) * 1e3 / 0.2}] 1e-5]
        lappend ok [regexp "note: in_top$k is [string map {. \\.} $dev], " [dict get $r out]]
    }
    set ok
} -result {0 1 1 1 1 1 1 1 1 1 1 1}

test noise-real-share {real file: shares of the output noise power in the notes} -body {
    set d [t::dir share]
    file copy $REAL [file join $d noise_totals.txt]
    flat_ac $d
    set r [t::run post_noise.tcl --dir $d]
    regexp {in_top1 is rl, ([0-9.]+) %} [dict get $r out] -> s
    t::within $s [expr {100.0 * 8.866779e-05 ** 2 / 9.032034e-05 ** 2}] 0.01
} -result 1

test noise-gain {the referral divides by |H20|: twice the gain halves the figures} -body {
    set d [t::dir gain]
    file copy $REAL [file join $d noise_totals.txt]
    flat_ac $d 0.4
    set r [t::run post_noise.tcl --dir $d]
    list [t::near [t::fig $r in_wide] [expr {9.032034e-05 * 1e3 / 0.4}] 1e-5] \
        [t::near [t::fig $r in_top1] [expr {8.866779e-05 * 1e3 / 0.4}] 1e-5]
} -result {1 1}

# A file in the plain form: device lines with sub-terms _id _rd _rs _1overf, a device
# name with underscores, a resistor r.rout and a second one r.rout_2 whose name
# extends the first, and inoise lines to be ignored.
proc synth {file {scale 1.0} {drop {}} {total ""}} {
    set devs {
        xdut.xamp.xm1   {_id 3e-5 _rd 1e-6 _rs 1e-6 _1overf 4e-6}
        xdut.xm_in_1    {_id 2e-5 _1overf 1e-5}
        xdut.xamp.xm3   {_id 1e-5}
        r.rout          {_thermal 1.2e-5 _1overf 0}
        r.rout_2        {_thermal 5e-6 _1overf 0}
        xdut.xbias.xm9  {_id 2e-6}
    }
    set lines {}
    set ptot 0.0
    foreach {dev subs} $devs {
        if {$dev in $drop} continue
        set p 0.0
        foreach {s v} $subs { set p [expr {$p + $v * $v}] }
        set ptot [expr {$ptot + $p}]
        lappend lines [format "onoise_total_%s = %e" $dev [expr {sqrt($p) * $scale}]]
        foreach {s v} $subs { lappend lines [format "onoise_total_%s%s = %e" $dev $s [expr {$v * $scale}]] }
        lappend lines [format "inoise_total_%s = %e" $dev 1.0]
    }
    if {$total eq ""} { set total [expr {sqrt($ptot)}] }
    set lines [linsert $lines 0 "inoise_total = 1.0" [format "onoise_total = %e" $total]]
    t::writefile $file [join $lines \n]\n
    return $ptot
}

test noise-synth {plain form: top five in order, names with underscores kept whole} -body {
    set d [t::dir synth]
    set ptot [synth [file join $d noise_totals.txt]]
    flat_ac $d
    set r [t::run post_noise.tcl --dir $d]
    set out [dict get $r out]
    set order {}
    foreach k {1 2 3 4 5} {
        regexp "note: in_top$k is (\\S+)," $out -> n
        lappend order $n
    }
    list [dict get $r rc] [t::near [t::fig $r in_wide] [expr {sqrt($ptot) * 1e3 / 0.2}] 1e-5] \
        [t::near [t::fig $r in_top1] [expr {sqrt(9e-10 + 2e-12 + 1.6e-11) * 1e3 / 0.2}] 1e-5] \
        [t::near [t::fig $r in_top3] [expr {1.2e-5 * 1e3 / 0.2}] 1e-5] $order
} -result {0 1 1 1 {xdut.xamp.xm1 xdut.xm_in_1 r.rout xdut.xamp.xm3 r.rout_2}}

test noise-garbled-sum {contributions exceeding the total by more than 1 %: fail, no figure} -body {
    set d [t::dir over]
    set ptot [synth [file join $d noise_totals.txt] 1.0 {} ]
    # total 3 % low in power
    synth [file join $d noise_totals.txt] 1.0 {} [expr {sqrt($ptot / 1.03)}]
    flat_ac $d
    set r [t::run post_noise.tcl --dir $d]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]] [regexp {garbled} [dict get $r err]]
} -result {1 0 1}

test noise-within-1pct {contributions 0.5 % over the total in power: accepted} -body {
    set d [t::dir within]
    set ptot [synth [file join $d noise_totals.txt]]
    synth [file join $d noise_totals.txt] 1.0 {} [expr {sqrt($ptot / 1.005)}]
    flat_ac $d
    set r [t::run post_noise.tcl --dir $d]
    list [dict get $r rc] [t::has $r in_top5]
} -result {0 1}

test noise-few {fewer than five devices: fail} -body {
    set d [t::dir few]
    synth [file join $d noise_totals.txt] 1.0 {r.rout_2 xdut.xbias.xm9}
    flat_ac $d
    set r [t::run post_noise.tcl --dir $d]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]] [regexp {five} [dict get $r err]]
} -result {1 0 1}

test noise-no-total {no onoise_total line: fail} -body {
    set d [t::dir nototal]
    set f [file join $d noise_totals.txt]
    synth $f
    t::writefile $f [regsub -line {^onoise_total = .*\n} [t::readfile $f] ""]
    flat_ac $d
    set r [t::run post_noise.tcl --dir $d]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]] [regexp {onoise_total} [dict get $r err]]
} -result {1 0 1}

test noise-garbled-line {a value that is not a number: fail} -body {
    set d [t::dir badval]
    set f [file join $d noise_totals.txt]
    synth $f
    t::writefile $f [regsub -line {^(onoise_total_r.rout_thermal = ).*$} [t::readfile $f] {\1 1.2e-5x}]
    flat_ac $d
    set r [t::run post_noise.tcl --dir $d]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]]
} -result {1 0}

test noise-no-ac {ac_wide.txt missing: fail, no figure} -body {
    set d [t::dir noac]
    file copy $REAL [file join $d noise_totals.txt]
    set r [t::run post_noise.tcl --dir $d]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]] [regexp {missing} [dict get $r err]]
} -result {1 0 1}

t::cleanup
cleanupTests
