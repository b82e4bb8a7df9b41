# model_fit.tcl -- fits of the real-number model's parameters from block runs (a library).
#
# Sourced by scripts/model_bench.tcl and scripts/model_records.tcl and by tests/model.test. Every proc fails
# (::culdi::fail) where it cannot give the figure it is asked for.
# Complex numbers are lists {re im}; frequencies in Hz.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::mf {
    variable PI 3.14159265358979323846
    variable STAGES {a1 ga gb a3}
    namespace import ::culdi::cmul ::culdi::cdiv
}

proc ::mf::cabs {z} { return [expr {hypot([lindex $z 0], [lindex $z 1])}] }

# Ratio num/den at each frequency (lists of complex values).
proc ::mf::ratio {num den} {
    set out {}
    foreach n $num d $den { lappend out [cdiv $n $d] }
    return $out
}

# Index of the frequency nearest f0 (log distance); fails when f0 lies outside the sweep.
proc ::mf::index_near {f f0} {
    if {$f0 < [lindex $f 0] || $f0 > [lindex $f end]} {
        ::culdi::fail [format "%.4g Hz lies outside the sweep %.4g to %.4g Hz" $f0 [lindex $f 0] [lindex $f end]]
    }
    set best 0
    set bd Inf
    set i 0
    foreach fi $f {
        set dd [expr {abs(log($fi / $f0))}]
        if {$dd < $bd} { set bd $dd; set best $i }
        incr i
    }
    return $best
}

# Where |H| crosses level, searching from index i0 by steps of dir (+1 up, -1 down), log-interpolated.
# Returns "" when it never does.
proc ::mf::cross {f mag i0 level dir} {
    set n [llength $f]
    for {set k [expr {$i0 + $dir}]} {$k >= 0 && $k < $n} {incr k $dir} {
        set j [expr {$k - $dir}]
        set mj [lindex $mag $j]
        set mk [lindex $mag $k]
        if {$mj >= $level && $mk < $level} {
            set u [expr {($mj - $level) / ($mj - $mk)}]
            return [expr {exp(log([lindex $f $j]) + $u * (log([lindex $f $k]) - log([lindex $f $j])))}]
        }
    }
    return ""
}

# A stage's small-signal figures from its ratio H(f): the gain at fmid (g20, signed: negative when the stage
# inverts there), the -3 dB frequencies above (f3, required) and below (flo, "" when the sweep does not reach it),
# and its response in the band as g (1 + c s) / (1 + a s + b s^2), fitted over fmid < f <= fhi (default 1.5 f3)
# by fit_rational with the weights wt (a list on f, default 1): the band's gain g, a zero at -1/c (c < 0: in the
# right half-plane, as a feed-forward capacitance gives) and a pole pair. Returns a dict g g20 a b c f3 flo f3fit
# (the fitted response's own -3 dB frequency, "" when it does not fall 3 dB below g within 1 THz).
proc ::mf::fit_stage {f h fmid {fhi ""} {wt ""}} {
    if {[llength $f] < 5 || [llength $h] != [llength $f]} { ::culdi::fail "stage response: [llength $f] frequencies, [llength $h] values" }
    set i0 [index_near $f $fmid]
    set z0 [lindex $h $i0]
    lassign $z0 re im
    if {abs($im) > 0.2 * abs($re)} {
        ::culdi::fail [format "stage is neither in phase nor inverted at %.4g Hz (H = %.4g%+.4gj)" $fmid $re $im]
    }
    set g20 [expr {($re < 0 ? -1 : 1) * [cabs $z0]}]
    if {$g20 == 0} { ::culdi::fail "stage has no gain at $fmid Hz" }
    set mag {}
    foreach z $h { lappend mag [cabs $z] }
    set lvl [expr {abs($g20) / sqrt(2.0)}]
    set f3 [cross $f $mag $i0 $lvl 1]
    if {$f3 eq ""} { ::culdi::fail [format "stage does not fall 3 dB below its gain %.4g up to %.4g Hz" $g20 [lindex $f end]] }
    set flo [cross $f $mag $i0 $lvl -1]
    if {$fhi eq ""} { set fhi [expr {1.5 * $f3}] }
    set r [fit_rational $f $h $fmid $fhi $wt]
    if {[dict get $r g] * $g20 <= 0} {
        ::culdi::fail [format "the band's fitted gain %.4g and the gain %.4g at %.4g Hz differ in sign" [dict get $r g] $g20 $fmid]
    }
    dict with r {}
    return [dict create g $g g20 $g20 a $a b $b c $c order $order f3 $f3 flo $flo f3fit [f3_fit $a $b $c]]
}

# Weighted linear least squares: rows {x1 .. xn y w}, minimising sum w (x . u - y)^2 over u (normal equations,
# Gaussian elimination with partial pivoting). Returns {u1 .. un}. Fails when the system is singular: a pivot
# below 1e-10 of its column's own sum of squares (the unknowns are not all determined by the rows).
proc ::mf::lsq {rows n} {
    for {set i 0} {$i < $n} {incr i} { for {set j 0} {$j <= $n} {incr j} { set A($i,$j) 0.0 } }
    foreach row $rows {
        set w [lindex $row end]
        for {set i 0} {$i < $n} {incr i} {
            set wi [expr {$w * [lindex $row $i]}]
            for {set j 0} {$j <= $n} {incr j} { set A($i,$j) [expr {$A($i,$j) + $wi * [lindex $row $j]}] }
        }
    }
    for {set i 0} {$i < $n} {incr i} { set diag($i) $A($i,$i) }
    for {set c 0} {$c < $n} {incr c} {
        set piv $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} { if {abs($A($r,$c)) > abs($A($piv,$c))} { set piv $r } }
        if {!(abs($A($piv,$c)) > 1e-10 * $diag($c))} { ::culdi::fail "least squares: singular (the unknowns are not all determined)" }
        if {$piv != $c} {
            for {set j 0} {$j <= $n} {incr j} { set tmp $A($c,$j); set A($c,$j) $A($piv,$j); set A($piv,$j) $tmp }
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set k [expr {$A($r,$c) / $A($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} { set A($r,$j) [expr {$A($r,$j) - $k * $A($c,$j)}] }
        }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$A($i,$n) / $A($i,$i)}] }
    return $out
}

# H(f) ~ g (1 + c s) / (1 + a s + b s^2) over fmid < f <= fhi, least squares of the relative complex error
# |model / H - 1|^2 times wt(f) (a list on f; "" for 1), by Sanathanan-Koerner iteration: with the last
# denominator D', g + e s - H (a s + b s^2) = H is linear in g, e = g c, a, b under the weight wt / |H D'|^2
# (12 iterations from D' = 1; s scaled by 2 pi fhi inside). Where that has no unique answer (a response of
# fewer poles and zeros than that: the zero and a pole cancel) or gives b < 0 (a pole in the right
# half-plane: no second-order term to see in the band), the zero and one pole (b = 0) are fitted, and where
# that has none, one pole alone. Fails on a <= 0 or fewer than four points. Returns a dict g a b c (a, c in s,
# b in s^2) order (zp2, zp1 or p1).
proc ::mf::fit_rational {f h fmid fhi {wt ""}} {
    variable PI
    if {$wt eq ""} { set wt [lrepeat [llength $f] 1.0] }
    if {[llength $wt] != [llength $f]} { ::culdi::fail "rational fit: [llength $wt] weights for [llength $f] frequencies" }
    set w0 [expr {2.0 * $PI * $fhi}]
    set pts {}
    foreach fi $f z $h wi $wt {
        if {$fi > $fmid && $fi <= $fhi} {
            if {!($wi >= 0)} { ::culdi::fail "rational fit: weight $wi at $fi Hz" }
            lappend pts [expr {$fi / $fhi}] [lindex $z 0] [lindex $z 1] $wi
        }
    }
    if {[llength $pts] < 16} { ::culdi::fail [format "rational fit: %d points in %.4g to %.4g Hz" [expr {[llength $pts] / 4}] $fmid $fhi] }
    foreach order {zp2 zp1 p1} {
        # in scaled units: x = w / w0, a' = a w0, b' = b w0^2, e' = e w0
        set a 0.0; set b 0.0; set e 0.0
        set ok 1
        for {set it 0} {$it < 12 && $ok} {incr it} {
            set rows {}
            foreach {x hr hi wi} $pts {
                set d2 [expr {(1.0 - $b * $x * $x) ** 2 + ($a * $x) ** 2}]
                set k [expr {$wi / (($hr * $hr + $hi * $hi) * $d2)}]
                # Re: g + a x hi + b x^2 hr = hr;  Im: e x - a x hr + b x^2 hi = hi
                switch $order {
                    zp2 { lappend rows [list 1.0 0.0 [expr {$x * $hi}] [expr {$x * $x * $hr}] $hr $k] \
                                       [list 0.0 $x [expr {-$x * $hr}] [expr {$x * $x * $hi}] $hi $k] }
                    zp1 { lappend rows [list 1.0 0.0 [expr {$x * $hi}] $hr $k] [list 0.0 $x [expr {-$x * $hr}] $hi $k] }
                    p1  { lappend rows [list 1.0 [expr {$x * $hi}] $hr $k] [list 0.0 [expr {-$x * $hr}] $hi $k] }
                }
            }
            set n [dict get {zp2 4 zp1 3 p1 2} $order]
            if {[catch {lsq $rows $n} u opts]} {
                if {[dict get $opts -errorcode] ne {CULDI FAIL}} { return -options $opts $u }
                set ok 0
                break
            }
            switch $order {
                zp2 { lassign $u g e a b }
                zp1 { lassign $u g e a; set b 0.0 }
                p1  { lassign $u g a; set b 0.0; set e 0.0 }
            }
        }
        if {$ok && $b >= 0} break
        if {$order eq "p1"} { ::culdi::fail [format "rational fit: no pole fits %.4g to %.4g Hz" $fmid $fhi] }
    }
    if {!($a > 0)} { ::culdi::fail [format "rational fit: no lag in %.4g to %.4g Hz (a = %.4g s)" $fmid $fhi [expr {$a / $w0}]] }
    if {$g == 0} { ::culdi::fail "rational fit: no gain in the band" }
    return [dict create g $g a [expr {$a / $w0}] b [expr {$b / ($w0 * $w0)}] c [expr {$e / $g / $w0}] order $order]
}

# |(1 + c s) / (1 + a s + b s^2)| at w.
proc ::mf::zp_mag {a b c w} {
    return [expr {hypot(1.0, $c * $w) / hypot(1.0 - $b * $w * $w, $a * $w)}]
}

# -3 dB frequency of (1 + c s) / (1 + a s + b s^2): the first fall to 1/sqrt 2 on a log grid from 1 MHz to 1 THz
# (50 points a decade), then bisection; "" when it does not fall that far.
proc ::mf::f3_fit {a b c} {
    variable PI
    set lvl [expr {1.0 / sqrt(2.0)}]
    set lo 1e6
    for {set k 1} {$k <= 300} {incr k} {
        set hi [expr {1e6 * 10 ** ($k / 50.0)}]
        if {[zp_mag $a $b $c [expr {2.0 * $PI * $hi}]] < $lvl} {
            for {set i 0} {$i < 60} {incr i} {
                set mid [expr {sqrt($lo * $hi)}]
                if {[zp_mag $a $b $c [expr {2.0 * $PI * $mid}]] < $lvl} { set hi $mid } else { set lo $mid }
            }
            return [expr {sqrt($lo * $hi)}]
        }
        set lo $hi
    }
    return ""
}

# -3 dB frequency of 1 / (1 + a s + b s^2): the root of |1 - b w^2 + j a w|^2 = 2 in w^2.
proc ::mf::f3_poles {a b} {
    variable PI
    if {$b == 0} { return [expr {1.0 / (2.0 * $PI * $a)}] }
    # b^2 x^2 + (a^2 - 2b) x - 1 = 0, x = w^2
    set p [expr {$a * $a - 2.0 * $b}]
    set x [expr {(-$p + sqrt($p * $p + 4.0 * $b * $b)) / (2.0 * $b * $b)}]
    return [expr {sqrt($x) / (2.0 * $PI)}]
}

# The coil's secondary (l2 [H], r2 [ohm]) into rd || cd, against the EMF:
# H = rd / (rd + r2 + s (l2 + r2 rd cd) + s^2 l2 rd cd).
proc ::mf::coil_h {l2 r2 rd cd fr} {
    variable PI
    set w [expr {2.0 * $PI * $fr}]
    set den [list [expr {$rd + $r2 - $w * $w * $l2 * $rd * $cd}] [expr {$w * ($l2 + $r2 * $rd * $cd)}]]
    return [cdiv [list $rd 0.0] $den]
}

# rd from the ratio at fmid (rd / (rd + r2) = g), cd [F] by least squares of the relative complex error over
# fmid .. 1.2 f3 (a grid of 0 to 3 pF by 10 fF, then a golden search around the best).
proc ::mf::fit_coil {f h fmid l2 r2} {
    set s [fit_stage $f $h $fmid]
    set g [dict get $s g20]
    if {!($g > 0 && $g < 1)} { ::culdi::fail [format "coil ratio %.4g at %.4g Hz is not between 0 and 1" $g $fmid] }
    set rd [expr {$g * $r2 / (1.0 - $g)}]
    set f3 [dict get $s f3]
    set pts {}
    foreach fi $f z $h { if {$fi > $fmid && $fi <= 1.2 * $f3} { lappend pts $fi $z } }
    if {[llength $pts] < 6} { ::culdi::fail "coil: fewer than three points for the capacitance fit" }
    set cost [list apply {{pts l2 r2 rd cd} {
        set e 0.0
        foreach {fi z} $pts {
            set m [::mf::coil_h $l2 $r2 $rd $cd $fi]
            set d [list [expr {[lindex $m 0] - [lindex $z 0]}] [expr {[lindex $m 1] - [lindex $z 1]}]]
            set e [expr {$e + ([::mf::cabs $d] / [::mf::cabs $z]) ** 2}]
        }
        return $e
    }} $pts $l2 $r2 $rd]
    set best 0; set be Inf
    for {set k 0} {$k <= 300} {incr k} {
        set e [{*}$cost [expr {$k * 1e-14}]]
        if {$e < $be} { set be $e; set best $k }
    }
    set lo [expr {max(0.0, ($best - 1) * 1e-14)}]
    set hi [expr {($best + 1) * 1e-14}]
    set cd [golden $cost $lo $hi 40]
    if {$best == 300} { ::culdi::fail "coil: the capacitance fit reached its bound of 3 pF" }
    return [dict create rd $rd cd $cd g $g f3 $f3 rms_err [expr {sqrt([{*}$cost $cd] / ([llength $pts] / 2))}]]
}

# Minimum of a one-argument command prefix over [lo, hi] (golden section, n steps).
proc ::mf::golden {cmd lo hi n} {
    set r [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set x1 [expr {$hi - $r * ($hi - $lo)}]
    set x2 [expr {$lo + $r * ($hi - $lo)}]
    set f1 [{*}$cmd $x1]
    set f2 [{*}$cmd $x2]
    for {set i 0} {$i < $n} {incr i} {
        if {$f1 < $f2} {
            set hi $x2; set x2 $x1; set f2 $f1
            set x1 [expr {$hi - $r * ($hi - $lo)}]; set f1 [{*}$cmd $x1]
        } else {
            set lo $x1; set x1 $x2; set f1 $f2
            set x2 [expr {$lo + $r * ($hi - $lo)}]; set f2 [{*}$cmd $x2]
        }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# Corner of a first-order high-pass that, with a known one at fknown (0: none), puts the product's -3 dB
# point at flo: |HP(flo)| = 1 / (sqrt 2 |HP_known(flo)|).
proc ::mf::hp_corner {flo {fknown 0}} {
    if {$flo eq "" || !($flo > 0)} { ::culdi::fail "no low -3 dB frequency in the sweep for a high-pass corner" }
    set mk 1.0
    if {$fknown > 0} {
        set x [expr {$flo / $fknown}]
        set mk [expr {$x / sqrt(1.0 + $x * $x)}]
    }
    set m [expr {1.0 / (sqrt(2.0) * $mk)}]
    if {$m >= 1.0} { ::culdi::fail [format "the known high-pass at %.4g Hz alone falls 3 dB at %.4g Hz" $fknown $flo] }
    set x2 [expr {$m * $m / (1.0 - $m * $m)}]
    return [expr {$flo / sqrt($x2)}]
}

# The smooth limit of the model: vp tanh(x / vp) for x >= 0, vn tanh(x / vn) below.
proc ::mf::lim {x vp vn} {
    if {$x >= 0} { return [expr {$vp * tanh($x / $vp)}] }
    return [expr {$vn * tanh($x / $vn)}]
}

# Least-squares polynomial y = c0 + c1 x + ... + cm x^m (lsq). Returns {c0 c1 ... cm}.
proc ::mf::polyfit {xs ys m} {
    set rows {}
    foreach x $xs y $ys {
        set row {}
        set v 1.0
        for {set i 0} {$i <= $m} {incr i} { lappend row $v; set v [expr {$v * $x}] }
        lappend rows [concat $row [list $y 1.0]]
    }
    return [lsq $rows [expr {$m + 1}]]
}

# A block's limits from its large-signal transfer (u, y samples): offset c0 and slope gs from a cubic fitted
# by least squares over |u| <= 0.3 max |u| (its curvature kept out of c0 and gs); then vp (u > 0) and vn (u < 0) each by a golden search of
# sum (y - c0 - lim(gs u))^2 over 0.05 .. 100 times the largest |y - c0|, in log. A limit at the top of its
# range is no limit seen. Returns a dict c0 gs vp vn rms (the rms of the fit's residual).
proc ::mf::fit_limit {u y} {
    set n [llength $u]
    if {$n < 20 || [llength $y] != $n} { ::culdi::fail "large-signal transfer: $n inputs, [llength $y] outputs" }
    set umax 0.0
    foreach x $u { if {abs($x) > $umax} { set umax [expr {abs($x)}] } }
    if {$umax == 0} { ::culdi::fail "large-signal transfer: the input is zero" }
    set us {}; set ys {}
    foreach x $u v $y { if {abs($x) <= 0.3 * $umax} { lappend us $x; lappend ys $v } }
    if {[llength $us] < 10} { ::culdi::fail "large-signal transfer: too few small-signal samples" }
    lassign [polyfit $us $ys 3] c0 gs
    if {$gs == 0} { ::culdi::fail "large-signal transfer: no slope" }
    set ymax 0.0
    foreach v $y { if {abs($v - $c0) > $ymax} { set ymax [expr {abs($v - $c0)}] } }
    set res {}
    foreach side {1 -1} {
        set pu {}; set py {}
        foreach x $u v $y { if {$side * $x > 0} { lappend pu $x; lappend py $v } }
        if {[llength $pu] < 10} { ::culdi::fail "large-signal transfer: too few samples on one side" }
        set cost [list apply {{pu py c0 gs lv} {
            set v [expr {exp($lv)}]
            set e 0.0
            foreach x $pu z $py { set e [expr {$e + ($z - $c0 - [::mf::lim [expr {$gs * $x}] $v $v]) ** 2}] }
            return $e
        }} $pu $py $c0 $gs]
        set lo [expr {log(0.05 * $ymax)}]
        set hi [expr {log(100.0 * $ymax)}]
        # a coarse scan first (the cost is not unimodal far from its minimum)
        set bl $lo; set be Inf
        for {set k 0} {$k <= 40} {incr k} {
            set lv [expr {$lo + $k * ($hi - $lo) / 40.0}]
            set e [{*}$cost $lv]
            if {$e < $be} { set be $e; set bl $lv }
        }
        set st [expr {($hi - $lo) / 40.0}]
        set lv [golden $cost [expr {max($lo, $bl - $st)}] [expr {min($hi, $bl + $st)}] 30]
        lappend res [expr {exp($lv)}]
    }
    lassign $res vp vn
    set e 0.0
    foreach x $u v $y { set e [expr {$e + ($v - $c0 - [lim [expr {$gs * $x}] $vp $vn]) ** 2}] }
    return [dict create c0 $c0 gs $gs vp $vp vn $vn rms [expr {sqrt($e / $n)}]]
}

# The model's parameter file: a dict name -> value, in the order given, under a header of comment lines.
proc ::mf::write_params {file header params} {
    set fh [open $file w]
    foreach line [split $header \n] { puts $fh "# $line" }
    dict for {k v} $params {
        if {![::culdi::finite $v]} { close $fh; ::culdi::fail "parameter $k is not finite ($v)" }
        puts $fh [format "%s %.10g" $k $v]
    }
    close $fh
}

# Read a parameter file back (as the model does): a dict; fails on a garbled line.
proc ::mf::read_params {file} {
    if {![file readable $file]} { ::culdi::fail "$file: missing" }
    set fh [open $file]; set text [read $fh]; close $fh
    set p [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![regexp $::culdi::NUMRE [lindex $line 1]]} {
            ::culdi::fail "$file:$n: not \"name value\": $line"
        }
        dict set p [lindex $line 0] [expr {double([lindex $line 1])}]
    }
    return $p
}

# The model's small-signal transfer from primary di/dt to the pin at fr on a range (wide or fine), V per A/s,
# from its parameters (the same equations as model/culdi_model.sv, in continuous time).
proc ::mf::model_h {p range fr} {
    variable PI
    variable STAGES
    foreach k {m_nh l2_nh r2_ohm rd_ohm cd_pf} { if {![dict exists $p $k]} { ::culdi::fail "parameter $k is missing" } }
    set w [expr {2.0 * $PI * $fr}]
    set h [coil_h [expr {[dict get $p l2_nh] * 1e-9}] [dict get $p r2_ohm] [dict get $p rd_ohm] \
               [expr {[dict get $p cd_pf] * 1e-12}] $fr]
    set h [cmul $h [list [expr {[dict get $p m_nh] * 1e-9}] 0.0]]
    foreach s $STAGES {
        foreach k [list ${s}_g_$range ${s}_a_ps_$range ${s}_b_ps2_$range ${s}_c_ps_$range] {
            if {![dict exists $p $k]} { ::culdi::fail "parameter $k is missing" }
        }
        set g [dict get $p ${s}_g_$range]
        set a [expr {[dict get $p ${s}_a_ps_$range] * 1e-12}]
        set b [expr {[dict get $p ${s}_b_ps2_$range] * 1e-24}]
        set c [expr {[dict get $p ${s}_c_ps_$range] * 1e-12}]
        set h [cmul $h [cdiv [list $g [expr {$g * $c * $w}]] [list [expr {1.0 - $b * $w * $w}] [expr {$a * $w}]]]]
    }
    set h [cmul $h {0.5 0.0}]
    foreach s {ga gb a3 dcb} {
        if {![dict exists $p ${s}_fhp_hz]} { ::culdi::fail "parameter ${s}_fhp_hz is missing" }
        set x [expr {$fr / [dict get $p ${s}_fhp_hz]}]
        set h [cmul $h [cdiv [list 0.0 $x] [list 1.0 $x]]]
    }
    return $h
}

# The model's -3 dB frequency on a range: against its transfer at 20 MHz, the first fall above it (Hz).
proc ::mf::model_f3 {p range} {
    set f {}
    set mag {}
    for {set k 0} {$k <= 300} {incr k} {
        set fr [expr {20e6 * 10 ** ($k / 100.0)}]
        lappend f $fr
        lappend mag [cabs [model_h $p $range $fr]]
    }
    set f3 [cross $f $mag 0 [expr {[lindex $mag 0] / sqrt(2.0)}] 1]
    if {$f3 eq ""} { ::culdi::fail "the model's transfer does not fall 3 dB below 20 GHz" }
    return $f3
}

# Tracking of a record (the system benches' definition, scripts/post_system.tcl): ref = true di/dt of the
# primary current i [A] (mA/ns) through one pole at fc; pin [V] ~ g ref(t - d) by least squares for d on a
# 1 ps grid in [0, maxdelay] over samples i0 on; track = rms(pin/g - ref(t - d)) in mA/ns. Fails when the
# best gain is not positive. Returns a dict g (V per mA/ns) d (s) track.
proc ::mf::track {pin i dt fc i0 maxdelay} {
    set ref [::culdi::band_didt $i $dt $fc]
    set fit [::culdi::fit_gain_delay $pin $ref $dt $i0 $maxdelay 1e-12]
    if {!([dict get $fit g] > 0)} {
        ::culdi::fail [format "the best gain is %.4g: the record does not read di/dt" [dict get $fit g]]
    }
    return [dict create g [dict get $fit g] d [dict get $fit d] track [dict get $fit track]]
}

# Agreement of the model's staircase gains with the transistors' (dicts range -> gain, signed): a dict
# err_wide err_fine (|model - transistors| / |transistors|, %) worst (the larger) worst_range.
proc ::mf::agreement {gm gt} {
    set r [dict create]
    set worst ""
    foreach range {wide fine} {
        foreach d [list $gm $gt] w {model transistors} {
            if {![dict exists $d $range]} { ::culdi::fail "no $range gain of the $w" }
        }
        set b [dict get $gt $range]
        if {$b == 0} { ::culdi::fail "the transistors' $range gain is zero" }
        set e [expr {100.0 * abs([dict get $gm $range] - $b) / abs($b)}]
        dict set r err_$range $e
        if {$worst eq "" || $e > $worst} { set worst $e; dict set r worst_range $range }
    }
    dict set r worst $worst
    return $r
}

# --- the replay record -----------------------------------------------------------------------------------------

# A PWL record (tests/cases/model_replay.pwl): "time current" pairs, s and A, "#" lines and blank lines skipped;
# times strictly rising from 0, at least two points. Returns {t i}; a missing file or a garbled line fails.
proc ::mf::read_pwl {file} {
    if {![file readable $file]} { ::culdi::fail "$file: missing" }
    set fh [open $file]; set text [read $fh]; close $fh
    set t {}; set i {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp $::culdi::NUMRE [lindex $fields 0]] || ![regexp $::culdi::NUMRE [lindex $fields 1]]} {
            ::culdi::fail "$file:$n: not \"time current\": $line"
        }
        lassign $fields tv iv
        set tv [expr {double($tv)}]
        if {[llength $t] == 0 ? $tv != 0 : $tv <= [lindex $t end]} { ::culdi::fail "$file:$n: the times must rise from 0" }
        lappend t $tv
        lappend i [expr {double($iv)}]
    }
    if {[llength $t] < 2} { ::culdi::fail "$file: [llength $t] points" }
    return [list $t $i]
}

# The record as an ngspice PWL current source "name n1 n2 pwl(...)", each value param times the file's.
proc ::mf::pwl_source {t i name n1 n2 param} {
    set lines [list "$name $n1 $n2 pwl("]
    foreach tv $t iv $i { lappend lines [format "+ %.6e {%s*%.9e}" $tv $param $iv] }
    lappend lines "+ )"
    return [join $lines \n]
}

# Linear interpolation of y(x) at xq, x strictly rising; xq outside [x0, xend] (by more than 1e-9 of the span,
# the rounding of written times) fails. k is the name of the caller's search index (start it at 0 and query
# rising xq).
proc ::mf::interp {x y xq kname} {
    upvar 1 $kname k
    set n [llength $x]
    set tol [expr {1e-9 * ([lindex $x end] - [lindex $x 0])}]
    if {$xq < [lindex $x 0] - $tol || $xq > [lindex $x end] + $tol} {
        ::culdi::fail [format "%.6g lies outside the record %.6g to %.6g" $xq [lindex $x 0] [lindex $x end]]
    }
    while {$k + 2 < $n && [lindex $x [expr {$k + 1}]] <= $xq} { incr k }
    set x0 [lindex $x $k]; set x1 [lindex $x [expr {$k + 1}]]
    set u [expr {($xq - $x0) / ($x1 - $x0)}]
    return [expr {[lindex $y $k] + $u * ([lindex $y [expr {$k + 1}]] - [lindex $y $k])}]
}

# The replay's figure: the rms difference of the model's pin vm (at its times tm) and the transistors' pin vt
# (at tt, linear between its samples) over the model's samples in [t0, t1], over the transistors' rms there, in %.
# No alignment: the transistors' pin is read at the model's own times, less shift (s; 0 for the figure; a
# positive shift reads the transistors' pin that much earlier, for a model that lags). Fails when either record
# does not cover [t0, t1], fewer than 100 samples lie in it, or the transistors' pin is zero there.
# Returns a dict err_pct rms_tr rms_diff gain (least-squares vm ~ gain vt) n.
proc ::mf::replay_err {tm vm tt vt t0 t1 {shift 0.0}} {
    if {[llength $tm] != [llength $vm] || [llength $tt] != [llength $vt]} { ::culdi::fail "replay: times and values differ in length" }
    if {!($t1 > $t0)} { ::culdi::fail "replay: the judged part $t0 to $t1 is empty" }
    foreach x [list $tm $tt] w {model transistors} s [list 0.0 $shift] {
        set tol [expr {1e-9 * ([lindex $x end] - [lindex $x 0])}]
        if {[llength $x] < 2 || [lindex $x 0] > $t0 - $s + $tol || [lindex $x end] < $t1 - $s - $tol} {
            ::culdi::fail [format "replay: the %s record does not cover %.4g to %.4g s" $w [expr {$t0 - $s}] [expr {$t1 - $s}]]
        }
    }
    set k 0
    set st 0.0; set sd 0.0; set sx 0.0
    set n 0
    set tol [expr {1e-9 * ($t1 - $t0)}]
    foreach t $tm v $vm {
        if {$t < $t0 - $tol || $t > $t1 + $tol} continue
        set r [interp $tt $vt [expr {$t - $shift}] k]
        set st [expr {$st + $r * $r}]
        set sd [expr {$sd + ($v - $r) ** 2}]
        set sx [expr {$sx + $v * $r}]
        incr n
    }
    if {$n < 100} { ::culdi::fail "replay: $n model samples in the judged part" }
    if {!($st > 0)} { ::culdi::fail "replay: the transistors' pin is zero over the judged part" }
    return [dict create err_pct [expr {100.0 * sqrt($sd / $st)}] rms_tr [expr {sqrt($st / $n)}] \
                rms_diff [expr {sqrt($sd / $n)}] gain [expr {$sx / $st}] n $n]
}

# The shift on a grid of step in [-span, span] that gives the least replay error (a figure of the record's
# timing, never the replay's figure). Returns a dict shift err_pct.
proc ::mf::replay_best_shift {tm vm tt vt t0 t1 span step} {
    set best ""
    set nk [expr {int(round($span / $step))}]
    for {set j -$nk} {$j <= $nk} {incr j} {
        set s [expr {$j * $step}]
        set e [dict get [replay_err $tm $vm $tt $vt $t0 $t1 $s] err_pct]
        if {$best eq "" || $e < [lindex $best 1]} { set best [list $s $e] }
    }
    return [dict create shift [lindex $best 0] err_pct [lindex $best 1]]
}
