# measure.tcl -- shared measurement procedures of the CULDI sign-off posts.
#
# Units used throughout: di/dt in mA/ns (1 mA/ns = 1e6 A/s), transfer in mV per
# mA/ns (1 mV/(mA/ns) = 1e-9 V s/A), times in s, frequencies in Hz.
#
# Every check that fails raises a Tcl error with errorcode {CULDI FAIL}; the posts
# turn it into a message on stderr and a non-zero exit. No proc ever returns 0 or an
# empty value in place of a figure it could not compute.

package require Tcl 8.6
package provide culdi::measure 1.0

namespace eval ::culdi {
    variable FS      [dict create wide 500.0 fine 100.0] ;# full scale, mA/ns
    variable F_MID   20e6                                ;# midband frequency, Hz
    variable PI      3.14159265358979323846
    # A decimal number as ngspice writes it; rejects hex, nan, inf and words.
    variable NUMRE   {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable errors  0
    variable prog    culdi
    namespace export cmul cdiv
}

# --- errors, options, output ---------------------------------------------------

proc ::culdi::fail {msg} {
    return -code error -errorcode {CULDI FAIL} $msg
}

# Run body at the caller's level; on error print it on stderr and count it.
# Returns 1 when the body ran through, 0 when it failed.
proc ::culdi::attempt {body} {
    variable errors
    variable prog
    if {[catch {uplevel 1 $body} msg]} {
        puts stderr "$prog: error: $msg"
        incr errors
        return 0
    }
    return 1
}

# End of a post: exit non-zero if anything failed.
proc ::culdi::finish {} {
    variable errors
    flush stdout
    exit [expr {$errors > 0 ? 1 : 0}]
}

# Parse "--name value" options. spec is a dict name -> default; a default of
# {} means "no default". Returns {opts positional}. Unknown options fail.
proc ::culdi::getopts {argv spec} {
    set opts $spec
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string match --* $a]} {
            set name [string range $a 2 end]
            if {![dict exists $spec $name]} { fail "unknown option $a" }
            if {$i + 1 >= [llength $argv]} { fail "option $a needs a value" }
            dict set opts $name [lindex $argv [incr i]]
        } else {
            lappend pos $a
        }
    }
    return [list $opts $pos]
}

# A number from an option or argument, checked. Accepts the SPICE scale suffixes
# as decks write them (f p n u m k meg g t, any case: 0.5n, 2meg, 1.2G); data files
# never go through here.
proc ::culdi::num {what value {min ""} {max ""}} {
    variable NUMRE
    if {$value eq ""} { fail "$what is required" }
    set scale 1.0
    if {[regexp -nocase {^(.*[0-9.])(meg|[fpnumkgt])$} $value -> mant suf]} {
        set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} \
                       [string tolower $suf]]
    } else {
        set mant $value
    }
    if {![regexp $NUMRE $mant]} { fail "$what is not a number: '$value'" }
    scan $mant %g v
    set v [expr {$v * $scale}]
    if {$min ne "" && $v < $min} { fail "$what = $value is below $min" }
    if {$max ne "" && $v > $max} { fail "$what = $value is above $max" }
    return $v
}

# The run folder: --dir, else env SIGNOFF_DIR, else fail.
proc ::culdi::rundir {opts} {
    set d [dict get $opts dir]
    if {$d eq "" && [info exists ::env(SIGNOFF_DIR)]} { set d $::env(SIGNOFF_DIR) }
    if {$d eq ""} { fail "no run folder: give --dir or set SIGNOFF_DIR" }
    if {![file isdirectory $d]} { fail "run folder $d does not exist" }
    return $d
}

proc ::culdi::finite {v} {
    return [expr {$v == $v && abs($v) < 1e300}]
}

# Print one figure "name = number". Never prints a non-finite value.
proc ::culdi::figure {name value {fmt %.6g}} {
    if {![finite $value]} { fail "$name is not finite ($value)" }
    puts "$name = [format $fmt $value]"
}

# A note: any line not of the form "name = number".
proc ::culdi::note {msg} {
    puts "note: [string map {= :} $msg]"
}

# A generated document: to the file out, or to stdout when out is empty.
proc ::culdi::write_text {text out} {
    if {$out eq ""} {
        puts -nonewline $text
    } else {
        set fh [open $out w]; puts -nonewline $fh $text; close $fh
    }
}

# --- reading ngspice wrdata files ----------------------------------------------

# Read a wrdata file. kinds lists the vectors: r (real, 2 columns x v) or
# c (complex, 3 columns x re im). Returns {x c1 c2 ...} where the c are the value
# columns in file order (one for r, two for c). Fails on a missing or empty file,
# a wrong column count, a non-numeric field, fewer than minrows rows, an x that
# is not strictly increasing, or x columns that disagree.
proc ::culdi::read_wrdata {file kinds {minrows 3}} {
    variable NUMRE
    set xcols {}
    set vcols {}
    set ncols 0
    foreach k $kinds {
        lappend xcols $ncols
        switch -- $k {
            r { lappend vcols [expr {$ncols + 1}]; incr ncols 2 }
            c { lappend vcols [expr {$ncols + 1}] [expr {$ncols + 2}]; incr ncols 3 }
            default { error "read_wrdata: bad kind $k" }
        }
    }
    if {![file exists $file]} { fail "$file: missing" }
    if {[catch {open $file r} fh]} { fail "$file: cannot open: $fh" }
    set data [read $fh]
    close $fh
    for {set c 0} {$c < $ncols} {incr c} { set col($c) {} }
    set lineno 0
    set rows 0
    foreach line [split $data \n] {
        incr lineno
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            fail "$file:$lineno: [llength $fields] columns where $ncols are expected (vectors: $kinds)"
        }
        set c 0
        foreach f $fields {
            if {![regexp $NUMRE $f]} { fail "$file:$lineno: non-numeric field '$f'" }
            scan $f %g v
            if {abs($v) > 1e300} { fail "$file:$lineno: field '$f' out of range" }
            lappend col($c) $v
            incr c
        }
        incr rows
    }
    if {$rows == 0} { fail "$file: empty" }
    if {$rows < $minrows} { fail "$file: $rows rows, at least $minrows needed" }
    set x $col(0)
    set span [expr {abs([lindex $x end] - [lindex $x 0])}]
    set prev ""
    set i 0
    foreach xi $x {
        if {$prev ne "" && !($xi > $prev)} {
            fail "$file: x not strictly increasing at row [expr {$i + 1}] ($prev then $xi)"
        }
        set prev $xi
        incr i
    }
    # All x columns of one row must agree (a shifted or swapped column shows here).
    set tol [expr {1e-6 * $span / $rows}]
    foreach xc [lrange $xcols 1 end] {
        set i 0
        foreach a $x b $col($xc) {
            if {abs($a - $b) > $tol + 1e-7 * abs($a)} {
                fail "$file: x column [expr {$xc + 1}] differs from column 1 at row [expr {$i + 1}] ($b, $a)"
            }
            incr i
        }
    }
    set out [list $x]
    foreach vc $vcols { lappend out $col($vc) }
    return $out
}

# The uniform step of a linearized time column (fails if it is not uniform).
proc ::culdi::uniform_step {t file} {
    set n [llength $t]
    set dt [expr {([lindex $t end] - [lindex $t 0]) / double($n - 1)}]
    set prev ""
    foreach ti $t {
        if {$prev ne "" && abs(($ti - $prev) - $dt) > 0.05 * $dt} {
            fail "$file: time step not uniform near t = $prev (was the data linearized?)"
        }
        set prev $ti
    }
    return $dt
}

# First index with x >= x0 (fails if none).
proc ::culdi::index_from {x x0 what} {
    set i 0
    foreach xi $x {
        if {$xi >= $x0} { return $i }
        incr i
    }
    fail "$what: no sample at or after $x0"
}

# --- statistics ------------------------------------------------------------------

proc ::culdi::mean {xs} {
    if {[llength $xs] == 0} { fail "mean of no samples" }
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    return [expr {$s / [llength $xs]}]
}

proc ::culdi::rms {xs} {
    if {[llength $xs] == 0} { fail "rms of no samples" }
    set s 0.0
    foreach x $xs { set s [expr {$s + $x * $x}] }
    return [expr {sqrt($s / [llength $xs])}]
}

# Least-squares line y = a + b x. Returns {a b}.
proc ::culdi::linfit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { fail "line fit needs two or more points" }
    set mx [mean $xs]
    set my [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $mx}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($y - $my)}]
    }
    if {$sxx <= 0} { fail "line fit: all x equal" }
    set b [expr {$sxy / $sxx}]
    return [list [expr {$my - $b * $mx}] $b]
}

# --- frequency domain ------------------------------------------------------------

# Complex H(f) = V / (j 2 pi f I) in mV per mA/ns, from ac columns. Returns {re im}.
proc ::culdi::ac_transfer {f vre vim ire iim file} {
    variable PI
    set hre {}
    set him {}
    foreach fi $f a $vre b $vim c $ire d $iim {
        if {$fi <= 0} { fail "$file: frequency $fi is not positive" }
        set w [expr {2 * $PI * $fi}]
        # Z = j w I = -w d + j w c
        set zr [expr {-$w * $d}]
        set zi [expr {$w * $c}]
        set den [expr {$zr * $zr + $zi * $zi}]
        if {$den == 0} { fail "$file: primary current is zero at $fi Hz" }
        lappend hre [expr {1e9 * ($a * $zr + $b * $zi) / $den}]
        lappend him [expr {1e9 * ($b * $zr - $a * $zi) / $den}]
    }
    return [list $hre $him]
}

# Index of the sample within 1 % of F_MID (the nearest one).
proc ::culdi::mid_index {f file} {
    variable F_MID
    set best -1
    set bd Inf
    set i 0
    foreach fi $f {
        set d [expr {abs($fi - $F_MID)}]
        if {$d < $bd} { set bd $d; set best $i }
        incr i
    }
    if {$best < 0 || $bd > 0.01 * $F_MID} {
        fail "$file: no frequency within 1 % of [format %g [expr {$F_MID / 1e6}]] MHz"
    }
    return $best
}

# First frequency above index i0 where mag falls to target, interpolated on
# log f against log |H| between the two samples around it. Fails if none.
proc ::culdi::crossing {f mag i0 target file} {
    set n [llength $f]
    for {set i [expr {$i0 + 1}]} {$i < $n} {incr i} {
        set m [lindex $mag $i]
        if {$m <= $target} {
            set f1 [lindex $f [expr {$i - 1}]]
            set m1 [lindex $mag [expr {$i - 1}]]
            set f2 [lindex $f $i]
            if {$m <= 0} { return $f2 }
            set l1 [expr {log($m1)}]
            set l2 [expr {log($m)}]
            if {$l1 == $l2} { return $f2 }
            set u [expr {(log($target) - $l1) / ($l2 - $l1)}]
            return [expr {exp(log($f1) + $u * (log($f2) - log($f1)))}]
        }
    }
    fail "$file: |H| never falls 3 dB below its midband up to [lindex $f end] Hz"
}

# Midband of an ac file only: returns dict f hre him mag i20 h20 (signed) m20.
proc ::culdi::ac_read {file} {
    lassign [read_wrdata $file {c c} 3] f vre vim ire iim
    lassign [ac_transfer $f $vre $vim $ire $iim $file] hre him
    set mag {}
    foreach a $hre b $him { lappend mag [expr {hypot($a, $b)}] }
    set i20 [mid_index $f $file]
    set m20 [lindex $mag $i20]
    if {!($m20 > 0)} { fail "$file: no transfer at the midband" }
    set h20 [expr {[lindex $hre $i20] < 0 ? -$m20 : $m20}]
    return [dict create f $f hre $hre him $him mag $mag i20 $i20 m20 $m20 h20 $h20]
}

# All ac figures of one file: dict with h20 (signed midband, mV per mA/ns),
# m20 (|H20|), f3db (Hz), peaking_db, onepole_dev_db.
proc ::culdi::ac_figures {file} {
    set d [ac_read $file]
    dict with d {}
    set f3 [crossing $f $mag $i20 [expr {$m20 / sqrt(2.0)}] $file]
    set pk $m20
    set dev 0.0
    set i 0
    foreach fi $f m $mag {
        if {$i >= $i20} {
            if {$m > $pk} { set pk $m }
            if {$fi <= $f3} {
                set ref [expr {-10.0 * log10(1.0 + ($fi / $f3) ** 2)}]
                set e [expr {abs(20.0 * log10($m / $m20) - $ref)}]
                if {$e > $dev} { set dev $e }
            }
        }
        incr i
    }
    dict set d f3db $f3
    dict set d peaking_db [expr {20.0 * log10($pk / $m20)}]
    dict set d onepole_dev_db $dev
    return $d
}

# Flatness in band: the largest | |H(f)| / |H20| - 1 | in %, over lo to hi (Hz), from a dict of ac_read. Every
# sample inside the band counts, and so do |H| at lo and at hi themselves, interpolated on log f against log |H|
# between the samples around each. Fails when the sweep does not reach from lo to hi, or is sparser there than
# minpd points a decade (a dip between two far samples would not show). Returns dict flat_pct, f_worst (Hz) and
# dev_pct (the signed deviation there).
proc ::culdi::ac_flatness {d lo hi file {minpd 20}} {
    set f [dict get $d f]
    set mag [dict get $d mag]
    set m20 [dict get $d m20]
    if {!($lo > 0 && $hi > $lo)} { fail "$file: flatness band $lo to $hi Hz is not a band" }
    if {[lindex $f 0] > $lo * (1 + 1e-9) || [lindex $f end] < $hi * (1 - 1e-9)} {
        fail [format "%s: the sweep (%g to %g Hz) does not cover %g to %g Hz" $file [lindex $f 0] [lindex $f end] $lo $hi]
    }
    set maxstep [expr {10.0 ** (1.0 / $minpd)}]
    set pts {}
    set n [llength $f]
    for {set i 0} {$i < $n} {incr i} {
        set fi [lindex $f $i]
        if {$i > 0} {
            set fp [lindex $f [expr {$i - 1}]]
            # a step that reaches into the band must be fine enough
            if {$fi > $lo && $fp < $hi && $fi / $fp > $maxstep * (1 + 1e-9)} {
                fail [format "%s: a step from %g to %g Hz in the flatness band, sparser than %d points a decade" \
                          $file $fp $fi $minpd]
            }
            # the band's ends, interpolated where they fall between two samples
            foreach edge [list $lo $hi] {
                if {$fp < $edge && $fi > $edge} {
                    set mp [lindex $mag [expr {$i - 1}]]
                    set mi [lindex $mag $i]
                    if {!($mp > 0 && $mi > 0)} { fail "$file: |H| is zero next to [format %g $edge] Hz" }
                    set u [expr {log($edge / $fp) / log($fi / $fp)}]
                    lappend pts $edge [expr {exp(log($mp) + $u * (log($mi) - log($mp)))}]
                }
            }
        }
        if {$fi >= $lo * (1 - 1e-9) && $fi <= $hi * (1 + 1e-9)} { lappend pts $fi [lindex $mag $i] }
    }
    set worst -1.0
    foreach {fi m} $pts {
        set dev [expr {100.0 * ($m / $m20 - 1.0)}]
        if {abs($dev) > $worst} { set worst [expr {abs($dev)}]; set fw $fi; set dw $dev }
    }
    if {$worst < 0} { fail "$file: no sample in the flatness band" }
    return [dict create flat_pct $worst f_worst $fw dev_pct $dw]
}

# --- time domain -----------------------------------------------------------------

# Central-difference derivative of a uniformly sampled list (one-sided at the ends).
proc ::culdi::ddt {x dt} {
    set n [llength $x]
    if {$n < 3} { fail "derivative needs three or more samples" }
    set out [list [expr {([lindex $x 1] - [lindex $x 0]) / $dt}]]
    set h [expr {2.0 * $dt}]
    for {set i 1} {$i < $n - 1} {incr i} {
        lappend out [expr {([lindex $x [expr {$i + 1}]] - [lindex $x [expr {$i - 1}]]) / $h}]
    }
    lappend out [expr {([lindex $x end] - [lindex $x end-1]) / $dt}]
    return $out
}

# One-pole discrete low-pass at fc: y += a (x - y), a = 1 - exp(-2 pi fc dt),
# starting from y = x(0).
proc ::culdi::onepole {x dt fc} {
    variable PI
    if {!($fc > 0)} { fail "one-pole corner must be positive ($fc)" }
    set a [expr {1.0 - exp(-2.0 * $PI * $fc * $dt)}]
    set y [lindex $x 0]
    set out {}
    foreach xi $x {
        set y [expr {$y + $a * ($xi - $y)}]
        lappend out $y
    }
    return $out
}

# True di/dt of a primary current [A] in mA/ns, band-limited by one pole at fc.
proc ::culdi::band_didt {i dt fc} {
    set d {}
    foreach v [ddt $i $dt] { lappend d [expr {$v * 1e-6}] }
    return [onepole $d $dt $fc]
}

# Band-limited peak |di/dt| (mA/ns) of a primary current record (t, i in A), ignoring t < skip; what names the
# record in messages.
proc ::culdi::band_peak_of {t i fc skip what} {
    set dt [uniform_step $t $what]
    set y [band_didt $i $dt $fc]
    set i0 [index_from $t $skip "$what (--skip $skip)"]
    set pk 0.0
    foreach v [lrange $y $i0 end] {
        if {abs($v) > $pk} { set pk [expr {abs($v)}] }
    }
    return $pk
}

# The same of a t, i_prim file.
proc ::culdi::band_peak {file fc skip} {
    lassign [read_wrdata $file {r} 3] t i
    return [band_peak_of $t $i $fc $skip $file]
}

# Complex product and quotient of {re im} pairs; a zero divisor fails.
proc ::culdi::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::culdi::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { fail "division by a zero complex value" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# The lines of a SPICE file's text with their "+" continuations joined.
proc ::culdi::spice_lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# In-place radix-2 complex FFT of lists re, im (length a power of two).
# sign -1: forward, +1: inverse without the 1/N scale.
proc ::culdi::fft {reName imName sign} {
    variable PI
    upvar 1 $reName re $imName im
    set n [llength $re]
    # bit reversal
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set m [expr {$n >> 1}]
        while {$m >= 1 && ($j & $m)} { set j [expr {$j ^ $m}]; set m [expr {$m >> 1}] }
        set j [expr {$j | $m}]
    }
    for {set len 2} {$len <= $n} {set len [expr {$len << 1}]} {
        set half [expr {$len >> 1}]
        set ang [expr {$sign * 2.0 * $PI / $len}]
        set wr {}
        set wi {}
        for {set k 0} {$k < $half} {incr k} {
            lappend wr [expr {cos($ang * $k)}]
            lappend wi [expr {sin($ang * $k)}]
        }
        for {set s 0} {$s < $n} {incr s $len} {
            set k 0
            foreach cr $wr ci $wi {
                set p [expr {$s + $k}]
                set q [expr {$p + $half}]
                set qr [lindex $re $q]
                set qi [lindex $im $q]
                set tr [expr {$cr * $qr - $ci * $qi}]
                set ti [expr {$cr * $qi + $ci * $qr}]
                set pr [lindex $re $p]
                set pi [lindex $im $p]
                lset re $q [expr {$pr - $tr}]
                lset im $q [expr {$pi - $ti}]
                lset re $p [expr {$pr + $tr}]
                lset im $p [expr {$pi + $ti}]
                incr k
            }
        }
    }
}

# C(k) = sum over i of a(i) b(i - k), k = 0..kmax, with a, b of equal length n
# and b(j) = 0 for j < 0. Done by FFT (cost independent of kmax).
proc ::culdi::xcorr {a b kmax} {
    set n [llength $a]
    set size 1
    while {$size < $n + $kmax + 1} { set size [expr {$size << 1}] }
    set pad [lrepeat [expr {$size - $n}] 0.0]
    set ar [concat $a $pad]
    set ai [lrepeat $size 0.0]
    set br [concat $b $pad]
    set bi [lrepeat $size 0.0]
    fft ar ai -1
    fft br bi -1
    # A * conj(B) gives sum_i a(i) b(i - k) at index k.
    set cr {}
    set ci {}
    foreach xr $ar xi $ai yr $br yi $bi {
        lappend cr [expr {$xr * $yr + $xi * $yi}]
        lappend ci [expr {$xi * $yr - $xr * $yi}]
    }
    fft cr ci 1
    set out {}
    for {set k 0} {$k <= $kmax} {incr k} {
        lappend out [expr {[lindex $cr $k] / $size}]
    }
    return $out
}

# Gain-and-delay fit of p(t) ~ g ref(t - d) over samples i >= i0, for d on a grid
# of step `grid` in [0, maxdelay], ref linearly interpolated between samples and
# held at ref(0) before the record. Keeps the d with the least residual sum of
# squares. Returns dict g d track (rms of p/g - ref(t-d)) resid.
proc ::culdi::fit_gain_delay {p ref dt i0 maxdelay {grid 1e-12}} {
    set n [llength $p]
    if {$n != [llength $ref]} { error "fit_gain_delay: lengths differ" }
    if {$i0 >= $n - 2} { fail "judged part has fewer than three samples" }
    set kmax [expr {int(floor($maxdelay / $dt + 1e-9)) + 1}]
    # Hold ref(0) for kmax + 1 samples before the record: index shift h.
    set h [expr {$kmax + 1}]
    set r [concat [lrepeat $h [lindex $ref 0]] $ref]
    set m [expr {$n - $i0}]
    set pw [lrange $p $i0 end]
    # The part of r that any delay can reach: r index from i0 - kmax - 1 + h.
    set base [expr {$i0 + $h - $kmax - 1}]
    set rw [lrange $r $base end]
    # Align: a(j) = pw(j - (kmax + 1)), zero before, against r from base.
    set a [concat [lrepeat [expr {$kmax + 1}] 0.0] $pw]
    # Then xcorr gives C_k = sum over i >= i0 of p(i) r(i - k), k = 0..kmax+1.
    set ck [xcorr $a $rw [expr {$kmax + 1}]]
    # Prefix sums of r^2 and r(j) r(j-1) on r (padded).
    set s2 [list 0.0]
    set s11 [list 0.0 0.0]
    set acc 0.0
    set acc11 0.0
    set prev ""
    foreach v $r {
        set acc [expr {$acc + $v * $v}]
        lappend s2 $acc
        if {$prev ne ""} {
            set acc11 [expr {$acc11 + $v * $prev}]
            lappend s11 $acc11
        }
        set prev $v
    }
    # Sum over i in [i0, n-1] of r(i - k)^2 and r(i - k) r(i - k - 1), in padded index.
    set pp 0.0
    foreach v $pw { set pp [expr {$pp + $v * $v}] }
    set best ""
    set nd [expr {int(round($maxdelay / $grid))}]
    for {set md 0} {$md <= $nd} {incr md} {
        set d [expr {$md * $grid}]
        set u [expr {$d / $dt}]
        set k [expr {int(floor($u + 1e-9))}]
        set al [expr {$u - $k}]
        if {$al < 1e-9} { set al 0.0 }
        set lo [expr {$i0 + $h - $k}]
        set hi [expr {$n + $h - $k}]
        set skk [expr {[lindex $s2 $hi] - [lindex $s2 $lo]}]
        set sk1 [expr {[lindex $s2 [expr {$hi - 1}]] - [lindex $s2 [expr {$lo - 1}]]}]
        set q [expr {[lindex $s11 $hi] - [lindex $s11 $lo]}]
        set cc [expr {(1.0 - $al) * [lindex $ck $k] + $al * [lindex $ck [expr {$k + 1}]]}]
        set ss [expr {(1.0 - $al) ** 2 * $skk + 2.0 * $al * (1.0 - $al) * $q + $al ** 2 * $sk1}]
        if {$ss <= 0} continue
        set res [expr {$pp - $cc * $cc / $ss}]
        if {$best eq "" || $res < [lindex $best 0]} {
            set best [list $res [expr {$cc / $ss}] $d]
        }
    }
    if {$best eq ""} { fail "reference is zero over the judged part" }
    lassign $best res g d
    # Direct rms of the error at the chosen delay.
    set track ""
    if {$g != 0} {
        set u [expr {$d / $dt}]
        set k [expr {int(floor($u + 1e-9))}]
        set al [expr {$u - $k}]
        if {$al < 1e-9} { set al 0.0 }
        set e 0.0
        for {set i $i0} {$i < $n} {incr i} {
            set j [expr {$i + $h - $k}]
            set rd [expr {(1.0 - $al) * [lindex $r $j] + $al * [lindex $r [expr {$j - 1}]]}]
            set x [expr {[lindex $p $i] / $g - $rd}]
            set e [expr {$e + $x * $x}]
        }
        set track [expr {sqrt($e / $m)}]
    }
    return [dict create g $g d $d track $track resid $res]
}

# --- ngspice noise totals ----------------------------------------------------------

# Read "print all" of a noise2 plot. Returns dict total (V rms) devices (list of
# {name power_V2 whole_V} sorted by power, largest first) and mismatch (names of
# devices whose whole-device line disagrees with the sum of its sub-terms).
# A device's power is the sum of its sub-terms' powers (lines named device_xxx)
# when it has any, else its own line squared.
proc ::culdi::read_noise {file} {
    variable NUMRE
    if {![file exists $file]} { fail "$file: missing" }
    if {[catch {open $file r} fh]} { fail "$file: cannot open: $fh" }
    set data [read $fh]
    close $fh
    set total ""
    set entries {}
    set lineno 0
    foreach line [split $data \n] {
        incr lineno
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S(?:.*\S)?)\s*=\s*(\S+)\s*$} $line -> name val]} {
            fail "$file:$lineno: not a 'name = value' line"
        }
        if {![regexp $NUMRE $val]} { fail "$file:$lineno: non-numeric value '$val'" }
        scan $val %g v
        if {$v < 0 || $v > 1e300} { fail "$file:$lineno: value $val out of range" }
        if {$name eq "onoise_total"} {
            if {$total ne ""} { fail "$file:$lineno: onoise_total given twice" }
            set total $v
        } elseif {[string match onoise_total_* $name]} {
            lappend entries [string range $name 13 end] $v
        }
    }
    if {$total eq ""} { fail "$file: no onoise_total line" }
    if {!($total > 0)} { fail "$file: onoise_total is zero" }
    # Unique names, and for each its parent: the longest other name N such that it
    # reads N_suffix.
    set names [lsort -unique [dict keys $entries]]
    foreach n $names { set kids($n) 0 }
    foreach n $names {
        set par ""
        set prefix $n
        while {[set u [string last _ $prefix]] > 0} {
            set prefix [string range $prefix 0 [expr {$u - 1}]]
            if {[info exists kids($prefix)]} { set par $prefix; break }
        }
        set parent($n) $par
        if {$par ne ""} { incr kids($par) }
    }
    foreach n $names { set pw($n) 0.0; set whole($n) "" }
    foreach {n v} $entries {
        set par $parent($n)
        if {$par ne "" && $kids($n) == 0} {
            set pw($par) [expr {$pw($par) + $v * $v}]
        } elseif {$whole($n) eq ""} {
            set whole($n) $v
        } else {
            fail "$file: device line $n given twice"
        }
    }
    set devs {}
    set mismatch {}
    foreach n $names {
        if {$parent($n) ne "" && $kids($n) == 0} continue
        if {$kids($n) == 0} {
            set pw($n) [expr {$whole($n) ** 2}]
        } else {
            set w $whole($n)
            if {abs($w * $w - $pw($n)) > 0.01 * max($w * $w, $pw($n))} {
                lappend mismatch $n
            }
        }
        lappend devs [list $n $pw($n) $whole($n)]
    }
    set devs [lsort -real -decreasing -index 1 $devs]
    return [dict create total $total devices $devs mismatch $mismatch]
}

# --- running ngspice from a command bench ----------------------------------------

# A run deck: a title, the header and netlist signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), then the lines of
# deck after its title, with the project's spice/ includes made absolute (the run is in another folder).
proc ::culdi::write_deck {file title header netlist deck} {
    set fh [open $deck]; set body [read $fh]; close $fh
    set body [join [lrange [split $body \n] 1 end] \n]
    set root [pwd]
    set body [regsub -all -line {^(\.include\s+)(spice/)} $body "\\1$root/\\2"]
    set fh [open $file w]
    puts $fh "* $title"
    puts $fh ".include $header"
    puts $fh ".include $netlist"
    puts $fh $body
    if {![regexp -line {^\.end\s*$} $body]} { puts $fh ".end" }
    close $fh
}

# Run ngspice on deck in folder dir, its log into log there; fails on a non-zero exit or an error line in the log.
# Returns the seconds it took.
proc ::culdi::run_ngspice {ngspice dir deck log} {
    set here [pwd]
    cd $dir
    set t0 [clock milliseconds]
    set rc [catch {exec $ngspice -b $deck >& $log} msg]
    set t1 [clock milliseconds]
    cd $here
    set fh [open [file join $dir $log]]; set text [read $fh]; close $fh
    if {[regexp -line -nocase {^.*(error|singular|timestep too small|aborted|undefined).*$} $text line]} {
        fail "ngspice on [file join $dir $deck]: [string trim $line]"
    }
    if {$rc} { fail "ngspice failed on [file join $dir $deck] (see $log): $msg" }
    return [expr {($t1 - $t0) / 1000.0}]
}
