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

t::cleanup
cleanupTests
