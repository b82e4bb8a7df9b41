# model.test -- the real-number model's fits (scripts/model_fit.tcl) against known answers, and the model
# (model/culdi_model.sv) in Icarus: a constant di/dt gives the parameter file's gain, range switches it, a
# missing parameter is fatal. Without iverilog or vvp the Icarus tests fail.

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $t::ROOT scripts model_fit.tcl]

# Complex responses on a sweep of 1 kHz to 30 GHz, 20 points a decade.
proc fsweep {} {
    set f {}
    for {set k 0} {$k <= 150} {incr k} { lappend f [expr {1e3 * 10 ** ($k / 20.0)}] }
    return $f
}
# g / ((1 + s/w1) (1 + s/w2)) x s tau / (1 + s tau), tau from fhp (0: none)
proc resp {f g f1 f2 {fhp 0}} {
    set h {}
    foreach fr $f {
        set z [list $g 0.0]
        foreach fp [list $f1 $f2] {
            if {$fp > 0} { set z [::mf::cdiv $z [list 1.0 [expr {$fr / $fp}]]] }
        }
        if {$fhp > 0} {
            set x [expr {$fr / $fhp}]
            set z [::mf::cmul $z [::mf::cdiv [list 0.0 $x] [list 1.0 $x]]]
        }
        lappend h $z
    }
    return $h
}
proc fails {body} {
    if {[catch {uplevel 1 $body} msg opts]} {
        return [expr {[dict get $opts -errorcode] eq {CULDI FAIL} ? "fails" : "error: $msg"}]
    }
    return "passes"
}

test model-onepole {one pole: gain at 20 MHz, a = 1 / (2 pi fc), b = 0, -3 dB} -body {
    set f [fsweep]
    set r [::mf::fit_stage $f [resp $f 3.0 2.8e9 0] 20e6]
    list [t::near [dict get $r g] 3.0 1e-3] [t::near [dict get $r a] [expr {1 / (2 * $t::PI * 2.8e9)}] 0.01] \
        [expr {abs([dict get $r b]) < 1e-4 * [dict get $r a] ** 2}] [t::near [dict get $r f3] 2.8e9 0.01]
} -result {1 1 1 1}

test model-twopole {two real poles (1.5 and 6 GHz) and a 16 kHz high-pass: a, b, -3 dB, low corner} -body {
    set f [fsweep]
    set w1 [expr {2 * $t::PI * 1.5e9}]
    set w2 [expr {2 * $t::PI * 6e9}]
    set r [::mf::fit_stage $f [resp $f 1.4 1.5e9 6e9 16e3] 20e6]
    list [t::near [dict get $r a] [expr {1 / $w1 + 1 / $w2}] 0.02] [t::near [dict get $r b] [expr {1 / ($w1 * $w2)}] 0.05] \
        [t::near [dict get $r f3fit] [dict get $r f3] 0.02] [t::near [::mf::hp_corner [dict get $r flo]] 16e3 0.05]
} -result {1 1 1 1}

test model-sign {an inverting stage keeps its sign; a stage in quadrature fails} -body {
    set f [fsweep]
    set r [::mf::fit_stage $f [resp $f -0.7 10e9 0] 20e6]
    set q {}
    foreach z [resp $f 0.7 10e9 0] { lappend q [list [expr {-[lindex $z 1]}] [lindex $z 0]] }
    list [t::near [dict get $r g] -0.7 1e-3] [fails { ::mf::fit_stage $f $q 20e6 }]
} -result {1 fails}

test model-hp {the driver's corner behind the DC block's; a low point the known corner alone explains fails} -body {
    # corners 12 kHz and 3.18 kHz: the product's -3 dB point
    set fa 12e3; set fb 3.183e3
    set m [list apply {{fr fa fb} {
        set x [expr {$fr / $fa}]; set y [expr {$fr / $fb}]
        expr {$x / sqrt(1 + $x * $x) * $y / sqrt(1 + $y * $y)}
    }}]
    set lo 1e3; set hi 1e5
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[{*}$m $mid $fa $fb] < 1 / sqrt(2.0)} { set lo $mid } else { set hi $mid }
    }
    list [t::near [::mf::hp_corner $lo $fb] $fa 1e-3] [fails { ::mf::hp_corner 3.0e3 $fb }] [fails { ::mf::hp_corner "" }]
} -result {1 fails fails}

test model-coil {the coil into RD || CD: RD and CD recovered} -body {
    set f [fsweep]
    set h {}
    foreach fr $f { lappend h [::mf::coil_h 1.2e-9 3.0 39.0 0.3e-12 $fr] }
    set r [::mf::fit_coil $f $h 20e6 1.2e-9 3.0]
    list [t::near [dict get $r rd] 39.0 1e-3] [t::near [dict get $r cd] 0.3e-12 0.02]
} -result {1 1}

# g (1 + c s) / ((1 + s/w1) (1 + s/w2)) on f
proc resp_zp {f g c f1 f2} {
    set h {}
    foreach fr $f {
        set w [expr {2 * $t::PI * $fr}]
        set z [list $g [expr {$g * $c * $w}]]
        foreach fp [list $f1 $f2] { if {$fp > 0} { set z [::mf::cdiv $z [list 1.0 [expr {$fr / $fp}]]] } }
        lappend h $z
    }
    return $h
}

test model-zero {a zero in the right half-plane and two poles recovered by the band's fit; its gain is the band's} -body {
    # g 1.4, c = -8 ps, poles at 2 and 7 GHz: a = 1/w1 + 1/w2, b = 1/(w1 w2)
    set f [fsweep]
    set w1 [expr {2 * $t::PI * 2e9}]
    set w2 [expr {2 * $t::PI * 7e9}]
    set r [::mf::fit_stage $f [resp_zp $f 1.4 -8e-12 2e9 7e9] 20e6 6e9]
    list [t::near [dict get $r g] 1.4 1e-4] [t::near [dict get $r c] -8e-12 0.01] \
        [t::near [dict get $r a] [expr {1 / $w1 + 1 / $w2}] 0.01] [t::near [dict get $r b] [expr {1 / ($w1 * $w2)}] 0.01] \
        [dict get $r order]
} -result {1 1 1 1 zp2}

test model-zero-lead {a zero in the left half-plane (c > 0) and one pole: the order falls to zp1, c and a recovered} -body {
    set f [fsweep]
    set r [::mf::fit_rational $f [resp_zp $f 0.7 5e-12 9e9 0] 20e6 12e9]
    list [t::near [dict get $r c] 5e-12 0.01] [t::near [dict get $r a] [expr {1 / (2 * $t::PI * 9e9)}] 0.01] \
        [expr {[dict get $r b] == 0}] [dict get $r order]
} -result {1 1 1 zp1}

test model-zero-weights {the weights steer the fit to where they are; a wrong count of weights, too few points fail} -body {
    # a response with a bump the model cannot follow, above 3 GHz: weighted out, the band below fits closely
    set f [fsweep]
    set h [resp_zp $f 1.0 0 1.5e9 0]
    set hb {}
    set wt {}
    foreach fr $f z $h {
        set k [expr {$fr > 3e9 ? 1.3 : 1.0}]
        lappend hb [list [expr {$k * [lindex $z 0]}] [expr {$k * [lindex $z 1]}]]
        lappend wt [expr {$fr > 3e9 ? 0.0 : 1.0}]
    }
    set r [::mf::fit_rational $f $hb 20e6 10e9 $wt]
    set u [::mf::fit_rational $f $hb 20e6 10e9]
    list [t::near [dict get $r a] [expr {1 / (2 * $t::PI * 1.5e9)}] 0.01] \
        [expr {![t::near [dict get $u a] [expr {1 / (2 * $t::PI * 1.5e9)}] 0.01]}] \
        [fails { ::mf::fit_rational $f $h 20e6 10e9 {1 2 3} }] [fails { ::mf::fit_rational $f $h 20e6 25e6 }]
} -result {1 1 fails fails}

test model-limit {limits of a known asymmetric tanh (slope 2, +0.5 / -0.3 V, offset 10 mV)} -body {
    set u {}; set y {}
    for {set k 0} {$k < 2000} {incr k} {
        set x [expr {0.4 * ($k / 2000.0) * sin(0.05 * $k)}]
        lappend u $x
        lappend y [expr {0.01 + [::mf::lim [expr {2.0 * $x}] 0.5 0.3]}]
    }
    set r [::mf::fit_limit $u $y]
    list [t::near [dict get $r vp] 0.5 0.03] [t::near [dict get $r vn] 0.3 0.03] [t::within [dict get $r c0] 0.01 1e-3] \
        [fails { ::mf::fit_limit [lrepeat 100 0.0] [lrepeat 100 0.0] }]
} -result {1 1 1 fails}

test model-agreement {the worse range is picked in both orders; a zero transistor gain fails} -body {
    set a [::mf::agreement {wide 0.21 fine 1.0} {wide 0.2 fine 1.0}]
    set b [::mf::agreement {wide 0.2 fine 1.2} {wide 0.2 fine 1.0}]
    set c [::mf::agreement {wide 0.2 fine 1.0} {wide -0.2 fine 1.0}]
    list [t::near [dict get $a worst] 5.0 1e-9] [dict get $a worst_range] [t::near [dict get $b worst] 20.0 1e-9] \
        [dict get $b worst_range] [t::near [dict get $c worst] 200.0 1e-9] [fails { ::mf::agreement {wide 1 fine 1} {wide 0 fine 1} }]
} -result {1 wide 1 fine 1 fails}

test model-track {tracking of a record: gain and delay recovered, the added error's rms found; a negative gain fails} -body {
    set dt 10e-12
    set n 3000
    set i {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$k * $dt}]
        lappend i [expr {0.3 * sin(2 * $t::PI * 150e6 * $x) + 0.05 * sin(2 * $t::PI * 410e6 * $x + 1)}]
    }
    set ref [t::bandref $i $dt 1.2e9]
    set rd [t::delayed $ref $dt 130e-12]
    set pin {}
    set e2 0.0
    set k 0
    foreach r $rd {
        set e [expr {3.0 * sin(2 * $t::PI * 2.1e9 * $k * $dt)}]
        lappend pin [expr {0.2e-3 * ($r + $e)}]
        if {$k >= 500} { set e2 [expr {$e2 + $e * $e}] }
        incr k
    }
    set r [::mf::track $pin $i $dt 1.2e9 500 2e-9]
    set neg {}
    foreach p $pin { lappend neg [expr {-$p}] }
    list [t::near [dict get $r g] 0.2e-3 0.02] [t::within [dict get $r d] 130e-12 3e-12] \
        [t::near [dict get $r track] [expr {sqrt($e2 / ($n - 500))}] 0.1] [fails { ::mf::track $neg $i $dt 1.2e9 500 2e-9 }]
} -result {1 1 1 fails}

test model-params {a parameter file written and read back; a garbled line, a missing file, a NaN fail} -body {
    set d [t::dir params]
    set p [dict create m_nh 0.1 a1_g_wide 3.0]
    ::mf::write_params [file join $d a.params] "test" $p
    set back [::mf::read_params [file join $d a.params]]
    t::writefile [file join $d b.params] "m_nh 0.1\na1_g_wide three\n"
    list [dict get $back a1_g_wide] [fails { ::mf::read_params [file join $d b.params] }] \
        [fails { ::mf::read_params [file join $d none.params] }] \
        [fails { ::mf::write_params [file join $d c.params] "x" {m_nh NaN} }]
} -result {3.0 fails fails fails}

# A pin record on a grid of step dt from 0 to tend: a 150 MHz and a 610 MHz sine, delayed by d, times k.
proc pinrec {dt tend {d 0.0} {k 1.0}} {
    set t {}; set v {}
    for {set n 0} {$n * $dt <= $tend + 1e-15} {incr n} {
        set x [expr {$n * $dt - $d}]
        lappend t [expr {$n * $dt}]
        lappend v [expr {$k * (0.02 * sin(2 * $t::PI * 150e6 * $x) + 0.01 * sin(2 * $t::PI * 610e6 * $x + 0.4))}]
    }
    return [list $t $v]
}

test model-replay {replay error: known answers (10 % high, a 20 ps delay), a swapped or doubled pin caught} -body {
    # the transistors on a 5 ps grid, the model on 10 ps, as the bench writes them
    lassign [pinrec 5e-12 52e-9] tt vt
    lassign [pinrec 10e-12 52e-9 0.0 1.1] tm v11
    lassign [pinrec 10e-12 52e-9 20e-12] tm vd
    lassign [pinrec 10e-12 52e-9 0.0 -1.0] tm vneg
    lassign [pinrec 10e-12 52e-9 0.0 2.0] tm v2
    # a delay d: the rms of the difference over the rms is sqrt(sum a^2 4 sin^2(pi f d) / sum a^2)
    set s1 [expr {2 * sin($t::PI * 150e6 * 20e-12)}]
    set s2 [expr {2 * sin($t::PI * 610e6 * 20e-12)}]
    set want [expr {100 * sqrt((0.02 ** 2 * $s1 ** 2 + 0.01 ** 2 * $s2 ** 2) / (0.02 ** 2 + 0.01 ** 2))}]
    set r [::mf::replay_err $tm $v11 $tt $vt 2e-9 52e-9]
    list [t::near [dict get $r err_pct] 10.0 1e-3] [t::near [dict get $r gain] 1.1 1e-3] \
        [t::near [dict get [::mf::replay_err $tm $vd $tt $vt 2e-9 52e-9] err_pct] $want 0.02] \
        [t::near [dict get [::mf::replay_err $tm $vneg $tt $vt 2e-9 52e-9] err_pct] 200.0 1e-3] \
        [t::near [dict get [::mf::replay_err $tm $v2 $tt $vt 2e-9 52e-9] err_pct] 100.0 1e-3] \
        [t::near [dict get [::mf::replay_err $tt $vt $tm $v11 2e-9 52e-9] err_pct] [expr {100 * 0.1 / 1.1}] 1e-3]
} -result {1 1 1 1 1 1}

test model-replay-shift {the best shift finds a known delay and removes its error; the figure itself takes none} -body {
    lassign [pinrec 5e-12 52e-9] tt vt
    lassign [pinrec 10e-12 52e-9 14e-12] tm vd
    set b [::mf::replay_best_shift $tm $vd $tt $vt 2.1e-9 51.9e-9 50e-12 2e-12]
    list [t::within [dict get $b shift] 14e-12 1e-15] [expr {[dict get $b err_pct] < 0.01}] \
        [expr {[dict get [::mf::replay_err $tm $vd $tt $vt 2e-9 52e-9] err_pct] > 2}]
} -result {1 1 1}

test model-replay-bad {replay error: a record short of the judged part, a zero pin, too few samples, lengths fail} -body {
    lassign [pinrec 5e-12 52e-9] tt vt
    lassign [pinrec 10e-12 40e-9] ts vs
    lassign [pinrec 10e-12 52e-9] tm vm
    list [fails { ::mf::replay_err $ts $vs $tt $vt 2e-9 52e-9 }] [fails { ::mf::replay_err $tm $vm $ts $vs 2e-9 52e-9 }] \
        [fails { ::mf::replay_err $tm $vm $tt [lrepeat [llength $tt] 0.0] 2e-9 52e-9 }] \
        [fails { ::mf::replay_err $tm $vm $tt $vt 2e-9 2.5e-9 }] [fails { ::mf::replay_err $tm [lrange $vm 1 end] $tt $vt 2e-9 52e-9 }] \
        [fails { ::mf::replay_err $tm $vm $tt $vt 52e-9 2e-9 }]
} -result {fails fails fails fails fails fails}

test model-pwl {a PWL record read back and written as a source; a garbled line, times not rising from 0, a missing file fail} -body {
    set d [t::dir pwl]
    t::writefile [file join $d a.pwl] "# a record\n\n0 0\n3e-11 1.5e-3\n6e-11 -2e-3\n"
    lassign [::mf::read_pwl [file join $d a.pwl]] t i
    set src [::mf::pwl_source $t $i iprim 0 pa isc]
    t::writefile [file join $d b.pwl] "0 0\n3e-11 one\n"
    t::writefile [file join $d c.pwl] "0 0\n3e-11 1\n3e-11 2\n"
    t::writefile [file join $d e.pwl] "1e-11 0\n3e-11 1\n"
    t::writefile [file join $d f.pwl] "0 0 1\n3e-11 1\n"
    list $t $i [lindex [split $src \n] 0] [lindex [split $src \n] 2] [lindex [split $src \n] end] \
        [fails { ::mf::read_pwl [file join $d b.pwl] }] [fails { ::mf::read_pwl [file join $d c.pwl] }] \
        [fails { ::mf::read_pwl [file join $d e.pwl] }] [fails { ::mf::read_pwl [file join $d f.pwl] }] \
        [fails { ::mf::read_pwl [file join $d none.pwl] }]
} -result {{0.0 3e-11 6e-11} {0.0 0.0015 -0.002} {iprim 0 pa pwl(} {+ 3.000000e-11 {isc*1.500000000e-03}} {+ )} fails fails fails fails fails}

test model-replay-record {the committed record is the generator's; its band-limited peak is 80 % of full scale, it ends at zero} -body {
    set d [t::dir record]
    set r [t::run replay_record.tcl --out [file join $d r.pwl]]
    set r2 [t::run replay_record.tcl --out [file join $d r2.pwl] --seed 8]
    set same [expr {[t::readfile [file join $d r.pwl]] eq [t::readfile [file join $t::ROOT tests cases model_replay.pwl]]}]
    lassign [::mf::read_pwl [file join $d r.pwl]] t i
    set dt [expr {[lindex $t 1] - [lindex $t 0]}]
    set didt {}
    for {set k 1} {$k < [llength $i]} {incr k} { lappend didt [expr {([lindex $i $k] - [lindex $i [expr {$k - 1}]]) / $dt * 1e-6}] }
    set pk 0.0
    foreach v [::culdi::onepole $didt $dt 1e9] { set pk [expr {max($pk, abs($v))}] }
    list [dict get $r rc] $same [t::near $pk 400.0 0.01] [t::within [lindex $i end] 0.0 1e-9] [t::near $dt 40e-12 1e-6] \
        [t::within [lindex $t end] 52e-9 1e-15] \
        [expr {[t::readfile [file join $d r2.pwl]] ne [t::readfile [file join $d r.pwl]]}] \
        [expr {[dict get [t::run replay_record.tcl --out [file join $d r3.pwl] --seed 0] rc] != 0}] \
        [expr {[dict get [t::run replay_record.tcl --out [file join $d r3.pwl] --step 25e-12] rc] != 0}]
} -result {0 1 1 1 1 1 1 1 1}

# The model in Icarus: v_pin (mV) after 4 ns of rate mA/ns, with a parameter file.
proc icarus_const {params range rate} {
    set d [t::dir icarus]
    set vvp [file join $d tb.vvp]
    exec iverilog -g2012 -o $vvp [file join $t::ROOT model culdi_model.sv] \
        [file join $t::ROOT tests cases model_const_tb.sv] 2>@1
    set rc [catch {exec vvp -n $vvp +culdi_params=$params +range=$range +rate=$rate 2>@1} out]
    if {$rc || ![regexp -line {^v_pin (\S+)$} $out -> v]} { return "failed: [string range $out 0 200]" }
    return $v
}
# The chain's gain from a parameter file (mV per mA/ns): M RD / (RD + R2) A1 GA GB A3 / 2.
proc want_gain {p range} {
    set g [expr {[dict get $p m_nh] * [dict get $p rd_ohm] / ([dict get $p rd_ohm] + [dict get $p r2_ohm])}]
    foreach s {a1 ga gb a3} { set g [expr {$g * [dict get $p ${s}_g_$range]}] }
    return [expr {$g / 2.0 * 1e-9 * 1e9 * 1e3 * 1e-3}]
}

test model-icarus {a constant di/dt gives the file's gain on each range, and its sign; range switches it} -body {
    set pf [file join $t::ROOT tests cases model_tt.params]
    set p [::mf::read_params $pf]
    # 2 % of full scale: the limits take less than 0.1 %
    set vw [icarus_const $pf 0 10.0]
    set vf [icarus_const $pf 1 2.0]
    set vn [icarus_const $pf 0 -10.0]
    list [t::near [expr {$vw / 10.0}] [want_gain $p wide] 0.01] [t::near [expr {$vf / 2.0}] [want_gain $p fine] 0.01] \
        [t::near [expr {$vn / -10.0}] [want_gain $p wide] 0.01]
} -result {1 1 1}

test model-icarus-missing {a parameter file without one parameter, or none at all, is fatal} -body {
    set d [t::dir missing]
    set text [t::readfile [file join $t::ROOT tests cases model_tt.params]]
    t::writefile [file join $d p.params] [regsub -line {^gb_g_fine .*$} $text ""]
    list [string match failed* [icarus_const [file join $d p.params] 0 10.0]] \
        [string match failed* [icarus_const [file join $d none.params] 0 10.0]]
} -result {1 1}

# The replay bench in Icarus on a PWL file: v_pin (mV) at 6 ns.
proc icarus_replay {params pwl scale range} {
    set d [t::dir replay_icarus]
    set vvp [file join $d tb.vvp]
    exec iverilog -g2012 -o $vvp [file join $t::ROOT model culdi_model.sv] [file join $t::ROOT model culdi_replay_tb.sv] 2>@1
    set out [file join $d out.txt]
    set rc [catch {exec vvp -n $vvp +culdi_params=$params +pwl=$pwl +scale=$scale +range=$range +out=$out 2>@1} msg]
    if {$rc || [regexp -nocase {fatal|error} $msg]} { return "failed: [string range $msg 0 200]" }
    lassign [::culdi::read_wrdata $out {r r} 10] t v i
    return [list [expr {1e3 * [lindex $v [::culdi::index_from $t 6e-9 out]]}] [lindex $t end] [lindex $i end]]
}

test model-icarus-replay {a PWL of constant di/dt through the replay bench gives the file's gain, scaled; a garbled file is fatal} -body {
    set d [t::dir replay_pwl]
    set pf [file join $t::ROOT tests cases model_tt.params]
    set p [::mf::read_params $pf]
    # 2 ns flat, then 10 mA/ns (wide) for 5 ns: 50 mA at 7 ns
    t::writefile [file join $d ramp.pwl] "# ramp\n0 0\n2e-9 0\n7e-9 0.05\n"
    set w [icarus_replay $pf [file join $d ramp.pwl] 1 0]
    set f [icarus_replay $pf [file join $d ramp.pwl] 0.2 1]
    t::writefile [file join $d bad.pwl] "0 0\n2e-9 x\n"
    t::writefile [file join $d back.pwl] "0 0\n2e-9 0\n1e-9 1\n"
    list [t::near [expr {[lindex $w 0] / 10.0}] [want_gain $p wide] 0.01] [t::near [expr {[lindex $f 0] / 2.0}] [want_gain $p fine] 0.01] \
        [t::within [lindex $w 1] 7e-9 1e-15] [t::near [lindex $w 2] 0.05 1e-9] [t::near [lindex $f 2] 0.01 1e-9] \
        [string match failed* [icarus_replay $pf [file join $d bad.pwl] 1 0]] \
        [string match failed* [icarus_replay $pf [file join $d back.pwl] 1 0]] \
        [string match failed* [icarus_replay $pf [file join $d none.pwl] 1 0]]
} -result {1 1 1 1 1 1 1 1}

test model-icarus-zero {a 1 GHz sine through the fitted model in Icarus: its gain and phase are model_h's (zeros, poles, half step)} -body {
    # i = I0 sin(w t) from 0, 10 ps grid; the pin fitted as A cos(w t) + B sin(w t) over 10 to 20 ns against
    # model_h (the continuous equations of the same parameters) times the di/dt I0 w cos(w t)
    set d [t::dir replay_zero]
    set pf [file join $t::ROOT tests cases model_tt_fit.params]
    set p [::mf::read_params $pf]
    set f 1e9
    set w [expr {2 * $t::PI * $f}]
    set i0 [expr {100e6 / $w}]
    set lines {}
    for {set k 0} {$k <= 2000} {incr k} { lappend lines [format "%.6e %.9e" [expr {$k * 10e-12}] [expr {$i0 * sin($w * $k * 10e-12)}]] }
    t::writefile [file join $d sine.pwl] "[join $lines \n]\n"
    set vvp [file join $d tb.vvp]
    exec iverilog -g2012 -o $vvp [file join $t::ROOT model culdi_model.sv] [file join $t::ROOT model culdi_replay_tb.sv] 2>@1
    set out [file join $d out.txt]
    exec vvp -n $vvp +culdi_params=$pf +pwl=[file join $d sine.pwl] +scale=1 +range=0 +out=$out 2>@1
    lassign [::culdi::read_wrdata $out {r r} 10] t v
    set rows {}
    foreach tk $t vk $v { if {$tk >= 10e-9} { lappend rows [list [expr {cos($w * $tk)}] [expr {sin($w * $tk)}] $vk 1.0] } }
    lassign [::mf::lsq $rows 2] a b
    set h [::mf::model_h $p wide $f]
    set want [expr {[::mf::cabs $h] * $i0 * $w}]
    set dph [expr {atan2(-$b, $a) - atan2([lindex $h 1], [lindex $h 0])}]
    set dph [expr {atan2(sin($dph), cos($dph)) * 180 / $t::PI}]
    list [t::near [expr {hypot($a, $b)}] $want 0.01] [expr {abs($dph) < 1.0}]
} -result {1 1}

t::cleanup
cleanupTests
