# support.tcl -- shared procs of the CULDI script tests: run a post as the benches
# do, write ngspice wrdata files, read figures, and make signals with known answers.
# The generators here are independent of scripts/measure.tcl.

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::t {
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
    variable PI   3.14159265358979323846
    variable TMP
    # A private temporary folder next to where Tcl makes its temporary files.
    close [file tempfile probe]
    set TMP [file join [file dirname $probe] culdi_tests_[pid]_[clock clicks]]
    file delete $probe
    file mkdir $TMP
    variable seq 0
}

# A fresh empty folder for one case.
proc ::t::dir {name} {
    variable TMP
    variable seq
    set d [file join $TMP [incr seq]_$name]
    file mkdir $d
    return $d
}

proc ::t::cleanup {} {
    variable TMP
    file delete -force $TMP
}

# Run scripts/SCRIPT with args from the project root, as the benches do.
# envs: list of NAME VALUE set for the child only. Returns dict rc out err figs.
proc ::t::run {script args} {
    return [runenv {} $script {*}$args]
}

proc ::t::runenv {envs script args} {
    variable ROOT
    variable TMP
    set out [file join $TMP stdout.txt]
    set err [file join $TMP stderr.txt]
    # Set and restore single variables: unsetting the whole env array would cut it
    # off from the process environment.
    set saved {}
    foreach name [lsort -unique [concat {SIGNOFF_DIR SIGNOFF_VCORE} [dict keys $envs]]] {
        if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
        unset -nocomplain ::env($name)
    }
    foreach {k v} $envs { set ::env($k) $v }
    set here [pwd]
    cd $ROOT
    set rc 0
    if {[catch {exec [info nameofexecutable] [file join scripts $script] {*}$args >$out 2>$err} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set rc [lindex $ec 2]
        } else {
            set rc -1
        }
    }
    cd $here
    foreach name [lsort -unique [concat {SIGNOFF_DIR SIGNOFF_VCORE} [dict keys $envs]]] {
        unset -nocomplain ::env($name)
    }
    dict for {k v} $saved { set ::env($k) $v }
    set fh [open $out]; set o [read $fh]; close $fh
    set fh [open $err]; set e [read $fh]; close $fh
    return [dict create rc $rc out $o err $e figs [figs $o]]
}

# Figures "name = number" of an output.
proc ::t::figs {text} {
    set d {}
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> n v]} {
            if {[dict exists $d $n]} { error "figure $n printed twice" }
            dict set d $n $v
        }
    }
    return $d
}

proc ::t::fig {res name} {
    set f [dict get $res figs]
    if {![dict exists $f $name]} {
        return "missing $name (rc [dict get $res rc]: [string trim [dict get $res err]])"
    }
    return [dict get $f $name]
}

proc ::t::has {res name} {
    return [dict exists [dict get $res figs] $name]
}

# 1 when a is within rel (relative) of b.
proc ::t::near {a b rel} {
    if {![string is double -strict $a]} { return 0 }
    return [expr {abs($a - $b) <= $rel * abs($b)}]
}

# 1 when a is within abs of b.
proc ::t::within {a b tol} {
    if {![string is double -strict $a]} { return 0 }
    return [expr {abs($a - $b) <= $tol}]
}

# Write rows of columns as ngspice wrdata does (9 significant digits).
proc ::t::wrdata {file cols} {
    set fh [open $file w]
    set n [llength [lindex $cols 0]]
    for {set i 0} {$i < $n} {incr i} {
        set line ""
        foreach c $cols { append line [format " %.8e " [lindex $c $i]] }
        puts $fh $line
    }
    close $fh
}

proc ::t::writefile {file text} {
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

proc ::t::readfile {file} {
    set fh [open $file]
    set s [read $fh]
    close $fh
    return $s
}

# --- ac data -----------------------------------------------------------------------

# Log sweep from 1 MHz to 20 GHz, n points a decade, with 20 MHz exactly.
proc ::t::sweep {{n 100}} {
    set f {}
    set k 0
    while {1} {
        set x [expr {1e6 * 10.0 ** ($k / double($n))}]
        if {$x > 20e9 * 1.000001} break
        lappend f $x
        incr k
    }
    lappend f 20e6
    return [lsort -real -unique $f]
}

# Write an ac file for transfer H(f) (proc hproc f -> {re im}, mV per mA/ns):
# V(pin) = H j w I 1e-9 with a primary current I of 1 mA turning with f.
proc ::t::acfile {file hproc {flist ""}} {
    variable PI
    if {$flist eq ""} { set flist [sweep] }
    set cols [lrepeat 6 {}]
    foreach f $flist {
        lassign [{*}$hproc $f] hr hi
        set w [expr {2 * $PI * $f}]
        set ph [expr {-$f / 3e10}]
        set ir [expr {1e-3 * cos($ph)}]
        set ii [expr {1e-3 * sin($ph)}]
        # Z = j w I
        set zr [expr {-$w * $ii}]
        set zi [expr {$w * $ir}]
        set vr [expr {1e-9 * ($hr * $zr - $hi * $zi)}]
        set vi [expr {1e-9 * ($hr * $zi + $hi * $zr)}]
        foreach c {0 1 2 3 4 5} v [list $f $vr $vi $f $ir $ii] {
            lset cols $c [concat [lindex $cols $c] [list $v]]
        }
    }
    wrdata $file $cols
}

# Transfers with known answers.
proc ::t::cdiv {ar ai br bi} {
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc ::t::h_onepole {h0 fc f} { cdiv $h0 0.0 1.0 [expr {$f / $fc}] }
proc ::t::h_twopole {h0 fp f} {
    set x [expr {$f / $fp}]
    cdiv $h0 0.0 [expr {1.0 - $x * $x}] [expr {2.0 * $x}]
}
proc ::t::h_peaked {h0 f0 q f} {
    set u [expr {$f / $f0}]
    cdiv $h0 0.0 [expr {1.0 - $u * $u}] [expr {$u / $q}]
}
proc ::t::h_flat {h0 f} { list $h0 0.0 }

# Known -3 dB frequency of a one-pole, taken from |H(20 MHz)| as the posts define it.
proc ::t::onepole_f3 {fc} {
    return [expr {$fc * sqrt(1.0 + 2.0 * (20e6 / $fc) ** 2)}]
}

# Known answers of the peaked second order: -3 dB frequency and peaking (dB).
proc ::t::peaked_f3 {f0 q} {
    set b [expr {2.0 - 1.0 / ($q * $q)}]
    return [expr {$f0 * sqrt(($b + sqrt($b * $b + 4.0)) / 2.0)}]
}
proc ::t::peaked_db {q} {
    return [expr {20.0 * log10($q / sqrt(1.0 - 1.0 / (4.0 * $q * $q)))}]
}

# Largest |20log10(|H|/|H20|) - one-pole at f3| over sweep points 20 MHz <= f <= f3,
# computed from the analytic transfer.
proc ::t::onepole_dev {hproc f3 {flist ""}} {
    if {$flist eq ""} { set flist [sweep] }
    lassign [{*}$hproc 20e6] a b
    set m20 [expr {hypot($a, $b)}]
    set dev 0.0
    foreach f $flist {
        if {$f < 20e6 || $f > $f3} continue
        lassign [{*}$hproc $f] a b
        set e [expr {abs(20.0 * log10(hypot($a, $b) / $m20) + 10.0 * log10(1.0 + ($f / $f3) ** 2))}]
        if {$e > $dev} { set dev $e }
    }
    return $dev
}

# --- time-domain references, written from the definitions -------------------------

# Central difference (one-sided at the ends), A/s -> mA/ns, then one pole at fc.
proc ::t::bandref {i dt fc} {
    variable PI
    set n [llength $i]
    set a [expr {1.0 - exp(-2.0 * $PI * $fc * $dt)}]
    set y ""
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        if {$k == 0} {
            set x [expr {([lindex $i 1] - [lindex $i 0]) / $dt}]
        } elseif {$k == $n - 1} {
            set x [expr {([lindex $i $k] - [lindex $i $k-1]) / $dt}]
        } else {
            set x [expr {([lindex $i $k+1] - [lindex $i $k-1]) / (2.0 * $dt)}]
        }
        set x [expr {$x * 1e-6}]
        if {$y eq ""} { set y $x }
        set y [expr {$y + $a * ($x - $y)}]
        lappend out $y
    }
    return $out
}

# ref delayed by d with linear interpolation, ref(0) held before the start.
proc ::t::delayed {ref dt d} {
    set n [llength $ref]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set u [expr {$k - $d / $dt}]
        if {$u <= 0} { lappend out [lindex $ref 0]; continue }
        set j [expr {int(floor($u))}]
        set al [expr {$u - $j}]
        set r0 [lindex $ref $j]
        set r1 [lindex $ref [expr {min($j + 1, $n - 1)}]]
        lappend out [expr {(1.0 - $al) * $r0 + $al * $r1}]
    }
    return $out
}

# Primary current [A] with di/dt held at `rate` mA/ns from t1 to t2, flat elsewhere.
proc ::t::ramp {t t1 t2 rate} {
    set out {}
    foreach x $t {
        set u [expr {min(max($x, $t1), $t2) - $t1}]
        lappend out [expr {$rate * 1e6 * $u}]
    }
    return $out
}

proc ::t::times {n dt} {
    set t {}
    for {set k 0} {$k < $n} {incr k} { lappend t [expr {$k * $dt}] }
    return $t
}

# --- the transfer staircase ----------------------------------------------------------

# Levels (units of FS) of the alternating staircase: 0, +1/p, -1/p, ... +1, -1.
proc ::t::levels {steps} {
    set p [expr {($steps - 1) / 2}]
    set l {0.0}
    for {set k 1} {$k <= $p} {incr k} {
        lappend l [expr {double($k) / $p}] [expr {-double($k) / $p}]
    }
    return $l
}

# Write a staircase file. opts (dict): fs gain (mV per mA/ns) offset (mV) scale
# (stimulus factor) ipol (sign of the probe) tau (settling, s) extra (dict step ->
# mV added) droop ({B tau} baseline B mV exp(-t/tau)) t0 step steps dt tail.
# Columns t, v(pin), t, i_prim unless swap is set (t, i, t, v).
proc ::t::stair {file opts} {
    set o [dict merge {fs 500.0 gain 0.2 offset 0.3 scale 1.0 ipol 1 tau 0.5e-9
        extra {} droop {} t0 5e-9 step 10e-9 steps 11 dt 0.1e-9 tail 2e-9 swap 0} $opts]
    dict with o {}
    set lv [levels $steps]
    set n [expr {int(round(($t0 + $steps * $step + $tail) / $dt)) + 1}]
    set tl {}
    set vl {}
    set il {}
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$k * $dt}]
        # current: integral of the staircase (mA/ns = 1e6 A/s)
        set q 0.0
        set j [expr {int(floor(($t - $t0) / $step + 1e-9))}]
        set lvl 0.0
        for {set m 0} {$m < $steps} {incr m} {
            set a [expr {$t0 + $m * $step}]
            set u [expr {min(max($t - $a, 0.0), $step)}]
            set q [expr {$q + [lindex $lv $m] * $u}]
        }
        set i [expr {$ipol * $scale * $fs * 1e6 * $q}]
        # output: first-order settling to gain x level (+ extra) from the previous level
        if {$j < 0} {
            set v 0.0
        } else {
            if {$j >= $steps} { set j [expr {$steps - 1}] }
            set want [expr {$gain * $scale * $fs * [lindex $lv $j]}]
            if {[dict exists $extra $j]} { set want [expr {$want + [dict get $extra $j]}] }
            set prev 0.0
            if {$j > 0} {
                set prev [expr {$gain * $scale * $fs * [lindex $lv $j-1]}]
                if {[dict exists $extra [expr {$j - 1}]]} { set prev [expr {$prev + [dict get $extra [expr {$j - 1}]]}] }
            }
            set te [expr {$t - ($t0 + $j * $step)}]
            set v [expr {$want + ($prev - $want) * exp(-$te / $tau)}]
        }
        set v [expr {$v + $offset}]
        if {[llength $droop]} {
            lassign $droop bb btau
            set v [expr {$v + $bb * exp(-$t / $btau)}]
        }
        lappend tl $t
        lappend vl [expr {$v * 1e-3}]
        lappend il $i
    }
    if {$swap} {
        wrdata $file [list $tl $il $tl $vl]
    } else {
        wrdata $file [list $tl $vl $tl $il]
    }
}

# Valid transfer inputs in dir for both ranges.
proc ::t::stairs {dir {wide {}} {fine {}}} {
    stair [file join $dir stair_wide.txt] [dict merge {fs 500.0 gain 0.2} $wide]
    stair [file join $dir stair_fine.txt] [dict merge {fs 100.0 gain 1.0} $fine]
}

# --- the system bench ----------------------------------------------------------------

# Write sys_ac_R, sys_rand_R and sys_rep_R for one range in dir. opts (dict):
# fs gain (mV per mA/ns, signed) fc (Hz) delay (s) err (mA/ns amplitude of a
# 2.3 GHz sine added to the reference) droop (share of vcore) vcore rep (peak of
# the repeat record, share of FS) dt n. Returns dict errrms (rms of the added error
# over t >= skip) refrms.
proc ::t::sysrange {dir range opts} {
    variable PI
    set o [dict merge {fs 500.0 gain 0.2 fc 1.2e9 delay 137e-12 err 2.0 droop 0.05
        vcore 1.2 rep 0.75 rand 0.8 droop_rep 0.08 dt 2e-12 n 15000 skip 5e-9} $opts]
    dict with o {}
    acfile [file join $dir sys_ac_$range.txt] [list t::h_onepole [expr {abs($gain)}] $fc]
    # The -3 dB frequency the posts find (from |H(20 MHz)|) sets the reference pole.
    set f3 [onepole_f3 $fc]
    set t [times $n $dt]
    # Primary current: four tones of known di/dt amplitude (shares of FS).
    set i {}
    foreach x $t {
        set s 0.0
        foreach {f share ph} {40e6 0.35 0.3 113e6 0.25 1.1 271e6 0.15 2.0 617e6 0.05 0.7} {
            set w [expr {2 * $PI * $f}]
            set s [expr {$s + $share * $fs * 1e6 / $w * sin($w * $x + $ph)}]
        }
        lappend i $s
    }
    # Scaled so that the judged part's band-limited peak is rand x FS (this file's own bandref).
    set ref [bandref $i $dt $f3]
    set pk 0.0
    foreach x $t r $ref { if {$x >= $skip && abs($r) > $pk} { set pk [expr {abs($r)}] } }
    set sc [expr {$rand * $fs / $pk}]
    set i [lmap v $i {expr {$v * $sc}}]
    set ref [lmap v $ref {expr {$v * $sc}}]
    set rd [delayed $ref $dt $delay]
    set pin {}
    set vagg {}
    set e2 0.0
    set r2 0.0
    set m 0
    foreach x $t r $rd {
        set e [expr {$err * sin(2 * $PI * 2.3e9 * $x + 0.4)}]
        lappend pin [expr {$gain * 1e-3 * ($r + $e)}]
        lappend vagg [expr {$vcore * (1.0 - $droop * (0.5 + 0.5 * sin(2 * $PI * 37e6 * $x)))}]
        if {$x >= $skip} {
            set e2 [expr {$e2 + $e * $e}]
            set r2 [expr {$r2 + $r * $r}]
            incr m
        }
    }
    wrdata [file join $dir sys_rand_$range.txt] [list $t $pin $t $i $t $vagg]
    # Repeat record: di/dt held at rep x FS from 6 ns to 9 ns.
    set tr [times 6000 $dt]
    wrdata [file join $dir sys_rep_$range.txt] [list $tr [ramp $tr 6e-9 9e-9 [expr {$rep * $fs}]]]
    # Its rail: droop_rep x vcore at its lowest, at 7 ns.
    wrdata [file join $dir sys_repv_$range.txt] \
        [list $tr [lmap x $tr {expr {$vcore * (1.0 - $droop_rep * exp(-1.0 * (($x - 7e-9) / 1e-9) ** 2))}}]]
    return [dict create errrms [expr {sqrt($e2 / $m)}] refrms [expr {sqrt($r2 / $m)}]]
}

# Both ranges; returns dict wide {...} fine {...}.
proc ::t::sysset {dir {wide {}} {fine {}}} {
    set a [sysrange $dir wide [dict merge {fs 500.0 gain 0.2 fc 1.2e9 delay 137e-12 err 2.0 droop 0.05} $wide]]
    set b [sysrange $dir fine [dict merge {fs 100.0 gain 1.0 fc 0.6e9 delay 211e-12 err 0.5 droop 0.03} $fine]]
    return [dict create wide $a fine $b]
}
