# ac.test -- post_ac.tcl and bw.tcl on transfers with known answers.

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Write ac_wide.txt and ac_fine.txt in dir from two transfer commands.
proc acpair {d hw hf} {
    t::acfile [file join $d ac_wide.txt] $hw
    t::acfile [file join $d ac_fine.txt] $hf
}

# The -3 dB point is taken from |H(20 MHz)|, so a 550 MHz pole crosses at 550.73 MHz.
test ac-onepole {j w one-pole data: bandwidth within 1 %, midband, no peaking} -body {
    set d [t::dir onepole]
    acpair $d {t::h_onepole 0.2 1.3e9} {t::h_onepole 1.0 0.55e9}
    set r [t::run post_ac.tcl --dir $d]
    list [dict get $r rc] \
        [t::near [t::fig $r bw_wide_mhz] [expr {[t::onepole_f3 1.3e9] / 1e6}] 0.01] \
        [t::near [t::fig $r bw_fine_mhz] [expr {[t::onepole_f3 0.55e9] / 1e6}] 0.01] \
        [t::near [t::fig $r mid_wide] [expr {0.2 / hypot(1, 20 / 1300.0)}] 1e-4] \
        [t::near [t::fig $r mid_fine] [expr {1.0 / hypot(1, 20 / 550.0)}] 1e-4] \
        [t::fig $r peaking_wide_db] [t::fig $r peaking_db] [expr {[t::fig $r onepole_dev_db] < 0.01}]
} -result {0 1 1 1 1 0 0 1}

test ac-onepole-tight {one-pole bandwidth to 0.1 %, so a factor of 2 or sqrt(2) cannot hide} -body {
    set d [t::dir tight]
    acpair $d {t::h_onepole 0.2 1.3e9} {t::h_onepole 1.0 0.55e9}
    set r [t::run post_ac.tcl --dir $d]
    list [t::near [t::fig $r bw_wide_mhz] [expr {[t::onepole_f3 1.3e9] / 1e6}] 0.001] \
        [t::near [t::fig $r bw_fine_mhz] [expr {[t::onepole_f3 0.55e9] / 1e6}] 0.001]
} -result {1 1}

test ac-twopole {two equal poles at fp: -3 dB at fp sqrt(sqrt2 - 1), known one-pole deviation} -body {
    set d [t::dir twopole]
    acpair $d {t::h_twopole 0.2 1.5e9} {t::h_twopole 1.0 1.0e9}
    set r [t::run post_ac.tcl --dir $d]
    set k [expr {sqrt(sqrt(2.0) - 1.0)}]
    set devw [t::onepole_dev {t::h_twopole 0.2 1.5e9} [expr {1.5e9 * $k}]]
    set devf [t::onepole_dev {t::h_twopole 1.0 1.0e9} [expr {1.0e9 * $k}]]
    list [dict get $r rc] \
        [t::near [t::fig $r bw_wide_mhz] [expr {1500 * $k}] 0.01] \
        [t::near [t::fig $r bw_fine_mhz] [expr {1000 * $k}] 0.01] \
        [t::fig $r peaking_db] \
        [t::within [t::fig $r onepole_dev_db] [expr {max($devw, $devf)}] 0.01] \
        [expr {[t::fig $r onepole_dev_db] > 0.1}]
} -result {0 1 1 0 1 1}

test ac-peaked {second order with Q = 2: known peaking and bandwidth} -body {
    set d [t::dir peaked]
    acpair $d {t::h_peaked 0.2 1.5e9 2.0} {t::h_onepole 1.0 0.6e9}
    set r [t::run post_ac.tcl --dir $d]
    list [dict get $r rc] \
        [t::within [t::fig $r peaking_wide_db] [t::peaked_db 2.0] 0.02] \
        [t::near [t::fig $r bw_wide_mhz] [expr {[t::peaked_f3 1.5e9 2.0] / 1e6}] 0.01] \
        [t::fig $r peaking_fine_db]
} -result {0 1 1 0}

# Worst of two, both orders, unequal values in each range.
foreach {name hw hf} {
    order1 {t::h_peaked 0.2 1.5e9 2.0} {t::h_peaked 1.0 0.9e9 1.0}
    order2 {t::h_peaked 0.2 1.5e9 1.0} {t::h_peaked 1.0 0.9e9 2.0}
} {
    test ac-worst-peaking-$name {peaking_db is the worse of two unequal ranges} -body {
        set d [t::dir $name]
        acpair $d $hw $hf
        set r [t::run post_ac.tcl --dir $d]
        set pw [t::fig $r peaking_wide_db]
        set pf [t::fig $r peaking_fine_db]
        list [dict get $r rc] [expr {abs($pw - $pf) > 1}] \
            [t::within [t::fig $r peaking_db] [t::peaked_db 2.0] 0.02] \
            [t::within [t::fig $r peaking_db] [expr {max($pw, $pf)}] 1e-5]
    } -result {0 1 1 1}
}
foreach {name hw hf fw ff} {
    order1 {t::h_twopole 0.2 1.5e9} {t::h_peaked 1.0 0.9e9 1.0} 1.5e9 0.9e9
    order2 {t::h_peaked 0.2 1.5e9 1.0} {t::h_twopole 1.0 0.9e9} 1.5e9 0.9e9
} {
    test ac-worst-onepole-$name {onepole_dev_db is the worse of two unequal ranges} -body {
        set d [t::dir dev$name]
        acpair $d $hw $hf
        set r [t::run post_ac.tcl --dir $d]
        set dw [t::onepole_dev $hw [expr {[t::fig $r bw_wide_mhz] * 1e6}]]
        set df [t::onepole_dev $hf [expr {[t::fig $r bw_fine_mhz] * 1e6}]]
        list [dict get $r rc] [expr {abs($dw - $df) > 0.2}] \
            [t::within [t::fig $r onepole_dev_db] [expr {max($dw, $df)}] 0.01]
    } -result {0 1 1}
}

test ac-inverted {an inverted chain: midband signed negative, same bandwidth} -body {
    set d [t::dir inv]
    acpair $d {t::h_onepole -0.2 1.3e9} {t::h_onepole 1.0 0.55e9}
    set r [t::run post_ac.tcl --dir $d]
    list [dict get $r rc] [t::near [t::fig $r mid_wide] -0.2 1e-3] [t::near [t::fig $r bw_wide_mhz] 1300 0.01]
} -result {0 1 1}

test ac-nocrossing {a pure differentiator (flat H): no crossing is an error, no bandwidth} -body {
    set d [t::dir flat]
    acpair $d {t::h_flat 0.2} {t::h_onepole 1.0 0.55e9}
    set r [t::run post_ac.tcl --dir $d]
    list [expr {[dict get $r rc] != 0}] [t::has $r bw_wide_mhz] [t::has $r mid_wide] \
        [t::has $r peaking_db] [t::has $r onepole_dev_db] [t::has $r bw_fine_mhz] \
        [regexp {never falls} [dict get $r err]]
} -result {1 0 0 0 0 1 1}

test ac-ranges {--ranges wide: only the wide figures} -body {
    set d [t::dir ranges]
    t::acfile [file join $d ac_wide.txt] {t::h_onepole 0.2 1.3e9}
    set r [t::run post_ac.tcl --dir $d --ranges wide]
    list [dict get $r rc] [lsort [dict keys [dict get $r figs]]]
} -result {0 {bw_wide_mhz flat_wide_pct mid_wide peaking_wide_db}}

test ac-no20 {no point within 1 % of 20 MHz: fail} -body {
    set d [t::dir no20]
    set fl {}
    foreach f [t::sweep 10] { if {abs($f - 20e6) > 0.02 * 20e6} { lappend fl $f } }
    t::acfile [file join $d ac_wide.txt] {t::h_onepole 0.2 1.3e9} $fl
    set r [t::run post_ac.tcl --dir $d --ranges wide]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]] [regexp {20 MHz} [dict get $r err]]
} -result {1 0 1}

test ac-xcolumn {the second vector's frequency column disagrees: fail} -body {
    set d [t::dir xcol]
    t::acfile [file join $d ac_wide.txt] {t::h_onepole 0.2 1.3e9}
    set f [file join $d ac_wide.txt]
    set out {}
    foreach l [split [string trim [t::readfile $f]] \n] {
        set w [regexp -all -inline {\S+} $l]
        lappend out [join [lreplace $w 3 3 [expr {[lindex $w 3] * 1.1}]] " "]
    }
    t::writefile $f [join $out \n]\n
    set r [t::run post_ac.tcl --dir $d --ranges wide]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]]
} -result {1 0}

# --- Flatness from 1 MHz to 100 MHz against |H(20 MHz)| ---------------------------------------------------------
# The bench's sweep: 40 points a decade from 20 MHz / 10^(92/40) (about 100.24 kHz) to 20 GHz, so 20 MHz is a sample
# and neither 1 MHz nor 100 MHz is (both band ends are interpolated).
proc bench_sweep {{lo_k -92} {n 40}} {
    set f {}
    for {set k $lo_k} {20e6 * 10.0 ** ($k / double($n)) <= 20e9 * 1.000001} {incr k} {
        lappend f [expr {20e6 * 10.0 ** ($k / double($n))}]
    }
    return $f
}
# A one-pole low-pass at fp with a one-pole high-pass at fc: h0 (j f/fc) / ((1 + j f/fc)(1 + j f/fp)).
proc h_band {h0 fc fp f} {
    set x [expr {$f / $fc}]
    set y [expr {$f / $fp}]
    # numerator j x h0; denominator (1 + j x)(1 + j y) = (1 - x y) + j (x + y)
    t::cdiv 0.0 [expr {$h0 * $x}] [expr {1.0 - $x * $y}] [expr {$x + $y}]
}
# The known answer: | |H(f)| / |H(20 MHz)| - 1 | in %, largest over 1 MHz to 100 MHz, from the formula on a grid of
# 2000 points a decade that holds both ends exactly (independent of the post's interpolation).
proc flat_ref {hproc} {
    lassign [{*}$hproc 20e6] a b
    set m20 [expr {hypot($a, $b)}]
    set w 0.0
    for {set k 0} {$k <= 4000} {incr k} {
        lassign [{*}$hproc [expr {1e6 * 10.0 ** ($k / 2000.0)}]] a b
        set e [expr {abs(100.0 * (hypot($a, $b) / $m20 - 1.0))}]
        if {$e > $w} { set w $e }
    }
    return $w
}

# A high-pass corner at 100 kHz droops 0.496 % at 1 MHz (1/sqrt(1.01)), 0.484 % against |H(20 MHz)|, which the
# 1.3 GHz pole lowers by 0.012 %; that pole costs 0.28 % at 100 MHz, so the droop at 1 MHz is the worst.
test ac-flat-highpass {100 kHz high-pass: the droop at 1 MHz, to 1 %, printed per range and as the worse} -body {
    set d [t::dir flathp]
    t::acfile [file join $d ac_wide.txt] {h_band 0.2 100e3 1.3e9} [bench_sweep]
    t::acfile [file join $d ac_fine.txt] {h_band 1.0 100e3 1.3e9} [bench_sweep]
    set r [t::run post_ac.tcl --dir $d]
    set want [flat_ref {h_band 0.2 100e3 1.3e9}]
    list [dict get $r rc] [t::within $want 0.484 0.001] \
        [t::near [t::fig $r flat_wide_pct] $want 0.01] [t::near [t::fig $r flat_fine_pct] $want 0.01] \
        [t::near [t::fig $r flat_pct] $want 0.01] [regexp {wide: largest deviation in band -0\.48\d % at 1 MHz} [dict get $r out]]
} -result {0 1 1 1 1 1}

# Twice the corner (200 kHz) gives four times the droop: a factor of 2 in the frequency scale cannot hide.
test ac-flat-corner-scale {a 200 kHz corner: 1.94 % at 1 MHz, four times the 100 kHz droop} -body {
    set d [t::dir flathp2]
    t::acfile [file join $d ac_wide.txt] {h_band 0.2 200e3 1.3e9} [bench_sweep]
    set r [t::run post_ac.tcl --dir $d --ranges wide]
    list [dict get $r rc] [t::near [t::fig $r flat_wide_pct] [flat_ref {h_band 0.2 200e3 1.3e9}] 0.01] \
        [t::near [t::fig $r flat_wide_pct] [expr {100 * (1 - 1 / sqrt(1.04))}] 0.02]
} -result {0 1 1}

# A rise is counted as much as a droop: Q = 2 at 300 MHz rises 12.3 % by 100 MHz, the band's upper end (interpolated).
test ac-flat-rise {a peaked pole above the band: the rise at 100 MHz, positive in the note} -body {
    set d [t::dir flatrise]
    t::acfile [file join $d ac_wide.txt] {t::h_peaked 0.2 300e6 2.0} [bench_sweep]
    set r [t::run post_ac.tcl --dir $d --ranges wide]
    set want [flat_ref {t::h_peaked 0.2 300e6 2.0}]
    list [dict get $r rc] [t::near [t::fig $r flat_wide_pct] $want 0.01] [expr {$want > 10}] \
        [regexp {largest deviation in band \+\S+ % at 100 MHz} [dict get $r out]]
} -result {0 1 1 1}

# Worst of two ranges, unequal, in both orders.
foreach {name hw hf worse} {
    order1 {h_band 0.2 300e3 1.3e9} {h_band 1.0 100e3 0.6e9} wide
    order2 {h_band 0.2 100e3 1.3e9} {h_band 1.0 300e3 0.6e9} fine
} {
    test ac-flat-worst-$name "flat_pct is the worse range, here $worse" -body {
        set d [t::dir flat$name]
        t::acfile [file join $d ac_wide.txt] $hw [bench_sweep]
        t::acfile [file join $d ac_fine.txt] $hf [bench_sweep]
        set r [t::run post_ac.tcl --dir $d]
        set w [t::fig $r flat_wide_pct]
        set f [t::fig $r flat_fine_pct]
        set want [flat_ref [expr {$worse eq "wide" ? $hw : $hf}]]
        list [dict get $r rc] [expr {abs($w - $f) > 1}] [t::near [t::fig $r flat_pct] $want 0.01] \
            [t::within [t::fig $r flat_pct] [expr {max($w, $f)}] 1e-6] \
            [t::near [t::fig $r flat_${worse}_pct] $want 0.01]
    } -result {0 1 1 1 1}
}

# The old bench's sweep from 20 MHz does not cover the band: that range fails with no flatness; the other still prints.
test ac-flat-short {a sweep from 20 MHz: fail, no flat figures for it, none for flat_pct} -body {
    set d [t::dir flatshort]
    t::acfile [file join $d ac_wide.txt] {h_band 0.2 100e3 1.3e9} [bench_sweep 0]
    t::acfile [file join $d ac_fine.txt] {h_band 1.0 100e3 0.6e9} [bench_sweep]
    set r [t::run post_ac.tcl --dir $d]
    list [expr {[dict get $r rc] != 0}] [t::has $r flat_wide_pct] [t::has $r bw_wide_mhz] [t::has $r flat_pct] \
        [t::has $r flat_fine_pct] [regexp {does not cover} [dict get $r err]]
} -result {1 0 0 0 1 1}

# A sweep that stops at 50 MHz misses the band's top.
test ac-flat-top {a sweep from 100 kHz to 50 MHz: fail} -body {
    set d [t::dir flattop]
    set fl [lsearch -all -inline -not [lmap f [bench_sweep] {expr {$f <= 50e6 ? $f : "x"}}] x]
    t::acfile [file join $d ac_wide.txt] {h_band 0.2 100e3 100e6} $fl
    set r [t::run post_ac.tcl --dir $d --ranges wide]
    list [expr {[dict get $r rc] != 0}] [t::has $r flat_wide_pct]
} -result {1 0}

# 10 points a decade is too sparse for the band (a dip between samples would not show).
test ac-flat-sparse {10 points a decade: fail} -body {
    set d [t::dir flatsparse]
    t::acfile [file join $d ac_wide.txt] {h_band 0.2 100e3 1.3e9} [bench_sweep -23 10]
    set r [t::run post_ac.tcl --dir $d --ranges wide]
    list [expr {[dict get $r rc] != 0}] [t::has $r flat_wide_pct] [regexp {sparser} [dict get $r err]]
} -result {1 0 1}

# The fine file missing: the wide figures stand, the fine ones and the worse-of-two do not, and the post fails.
test ac-flat-missing {ac_fine.txt missing: fail, wide flatness still printed} -body {
    set d [t::dir flatmiss]
    t::acfile [file join $d ac_wide.txt] {h_band 0.2 100e3 1.3e9} [bench_sweep]
    set r [t::run post_ac.tcl --dir $d]
    list [expr {[dict get $r rc] != 0}] [t::has $r flat_wide_pct] [t::has $r flat_fine_pct] [t::has $r flat_pct] \
        [regexp {missing} [dict get $r err]]
} -result {1 1 0 0 1}

test bw-onepole {bw.tcl prints the -3 dB frequency alone, within 1 %} -body {
    set d [t::dir bw]
    set f [file join $d ac.txt]
    t::acfile $f {t::h_onepole 0.2 1.3e9}
    set r [t::run bw.tcl $f]
    set o [string trim [dict get $r out]]
    list [dict get $r rc] [llength [split $o \n]] [t::near $o [t::onepole_f3 1.3e9] 0.001]
} -result {0 1 1}

test bw-twopole {bw.tcl on two-pole data} -body {
    set d [t::dir bw2]
    set f [file join $d ac.txt]
    t::acfile $f {t::h_twopole 1.0 1.0e9}
    set r [t::run bw.tcl $f]
    t::near [string trim [dict get $r out]] [expr {1e9 * sqrt(sqrt(2.0) - 1.0)}] 0.01
} -result 1

test bw-nocrossing {bw.tcl with no crossing: nothing on stdout, exit 1} -body {
    set d [t::dir bw3]
    set f [file join $d ac.txt]
    t::acfile $f {t::h_flat 0.2}
    set r [t::run bw.tcl $f]
    list [dict get $r rc] [dict get $r out] [expr {[dict get $r err] ne ""}]
} -result {1 {} 1}

test bw-same-code {bw.tcl and post_ac.tcl agree} -body {
    set d [t::dir bw4]
    t::acfile [file join $d ac_wide.txt] {t::h_peaked 0.2 1.5e9 1.3}
    set r1 [t::run bw.tcl [file join $d ac_wide.txt]]
    set r2 [t::run post_ac.tcl --dir $d --ranges wide]
    t::near [string trim [dict get $r1 out]] [expr {[t::fig $r2 bw_wide_mhz] * 1e6}] 1e-5
} -result 1

# A real ngspice run: a coupled coil (M = 0.1 nH) whose secondary drives 50 ohm in
# series into 50 ohm || 1.5 pF. Known answer: H = M 1e9 Rl / (Rl + (Rs + s L2)(1 + s Rl C)),
# |H20| = 0.05 mV per mA/ns and -3 dB (from |H20|) at 4560.27 MHz. The deck takes
# bw.tcl through backquotes as the benches do.
# ngspice is a tool the project needs: without it this test fails, it is never skipped.
test bw-ngspice {ngspice ac file and backquoted bw.tcl: known midband and bandwidth} -body {
    set d [t::dir ngspice]
    set bw [file join $t::ROOT scripts bw.tcl]
    t::writefile [file join $d coil.cir] [string map [list @TCLSH@ [info nameofexecutable] @BW@ $bw] {* coupled coil into an RC pole
iprim 0 p dc 0 ac 1m
vprim p p2 0
l1 p2 0 1n
l2 s 0 1n
k1 l1 l2 0.1
rs s pin 50
cp pin 0 1.5p
rl pin 0 50
.control
ac dec 50 1meg 20g
wrdata ac_wide.txt v(pin) i(vprim)
set fc = `@TCLSH@ @BW@ ac_wide.txt`
echo fc_from_bw $fc
.endc
.end
}]
    set here [pwd]
    cd $d
    catch {exec ngspice -b coil.cir 2>@1} log
    cd $here
    regexp {fc_from_bw (\S+)} $log -> fc
    set r [t::run post_ac.tcl --dir $d --ranges wide]
    list [t::near $fc 4560.27e6 0.002] [t::near [t::fig $r bw_wide_mhz] 4560.27 0.002] \
        [t::near [t::fig $r mid_wide] 0.05 1e-3]
} -result {1 1 1}

t::cleanup
cleanupTests
