#!/usr/bin/env tclsh
# loopgain.tcl -- loop gain of the two loops of culdi_bias (the "stability" bench).
#
# A command bench: signoff runs it once a corner with SIGNOFF_HEADER (models,
# temperature, vdd) and SIGNOFF_NETLIST (the leaf cells as simulated) set, in
# SIGNOFF_DIR. It copies the netlist, opens each loop of culdi_bias at one point,
# runs the whole sensor in its bench environment through ngspice, and measures the
# return ratio T(f) at that point by Tian's method: two .ac runs, one with a series
# voltage injection Vi (x against the driving node) and one with a shunt current
# injection Ii into x; with v = V(x) and i = I(Vi) of each run,
#     T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)).
# Both sources are 0 at DC, so the operating point is the closed loop's.
#
# The loops and their opening points (the gates moved to the new node x):
#   replica  net vg: the gate of MR (the OTA PA/PB drives vg; MR closes the loop)
#   cgm      net pg: the gates of MQ1 and MQ2 (the OTA OA1/OA2 drives pg)
#
# usage: tclsh scripts/loopgain.tcl [--dir RUNDIR] [--ngspice ngspice]
# prints, for L in replica, cgm: pm_L_deg (phase margin: 180 + phase of T where |T|
# first falls through 1), ugf_L_mhz (that frequency), t0_L_db (|T| at the lowest
# frequency), gm_L_db (gain margin: -|T| in dB where the phase of T first crosses
# -180 over the sweep, or 99 if it never does),
# and pm_deg, the worse phase margin of the two.
# Exits non-zero when a simulation fails or a figure cannot be computed.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog loopgain

namespace eval ::lg {
    # loop name -> {net {device ...}}
    variable LOOPS {replica {vg {XMR}} cgm {pg {XMQ1 XMQ2}}}
    namespace import ::culdi::cmul ::culdi::cdiv
}

# Copy of a netlist text with the culdi_bias subcircuit's loops opened. For each
# loop, the named devices' connections to net are moved to a new node lg_L_x, and
# Vlg_L (lg_L_x against net) and Ilg_L (0 into lg_L_x) are added, with AC values
# from the parameters lgv_L and lgi_L. Fails when the subcircuit, a device or its
# connection to the net is missing.
proc ::lg::open_loops {text} {
    variable LOOPS
    # Join continuation lines so that each element is one line.
    set text [regsub -all {\n\+} $text " "]
    set lines [split $text \n]
    set in 0
    set found 0
    set out {}
    set done {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+culdi_bias\s} $line]} {
            set in 1
            incr found
            lappend out $line
            continue
        }
        if {$in && [regexp -nocase {^\s*\.ends} $line]} {
            foreach {name spec} $LOOPS {
                lassign $spec net devs
                lappend out "* loop $name opened at $net by loopgain.tcl"
                lappend out "Vlg_$name lg_${name}_x $net dc 0 ac {lgv_$name}"
                lappend out "Ilg_$name 0 lg_${name}_x dc 0 ac {lgi_$name}"
            }
            set in 0
            lappend out $line
            continue
        }
        if {$in} {
            set words [regexp -all -inline {\S+} $line]
            set dev [string toupper [lindex $words 0]]
            foreach {name spec} $LOOPS {
                lassign $spec net devs
                if {$dev in [string toupper $devs]} {
                    # MOS: d g s b model ...: only the gate is moved.
                    if {[llength $words] < 6 || [lindex $words 2] ne $net} {
                        ::culdi::fail "culdi_bias: $dev does not have its gate on $net ($line)"
                    }
                    lset words 2 lg_${name}_x
                    set line [join $words " "]
                    lappend done $dev
                }
            }
        }
        lappend out $line
    }
    if {$found != 1} { ::culdi::fail "the netlist holds $found subcircuits culdi_bias, not one" }
    foreach {name spec} $LOOPS {
        foreach d [lindex $spec 1] {
            if {[string toupper $d] ni $done} { ::culdi::fail "culdi_bias has no device $d (loop $name)" }
        }
    }
    return [join $out \n]
}

# Tian's return ratio from the two runs' complex v and i (lists {re im}).
proc ::lg::tian {v1 i1 v2 i2} {
    set a [cmul $i1 $v2]
    set b [cmul $v1 $i2]
    set d [list [expr {2 * ([lindex $a 0] - [lindex $b 0]) + [lindex $v1 0] + [lindex $i2 0]}] \
                [expr {2 * ([lindex $a 1] - [lindex $b 1]) + [lindex $v1 1] + [lindex $i2 1]}]]
    set q [cdiv {1 0} $d]
    set den [list [expr {1 - [lindex $q 0]}] [expr {-[lindex $q 1]}]]
    set t [cdiv {-1 0} $den]
    return $t
}

# Figures of T(f): {t0_db pm_deg ugf_hz gm_db}. f ascending; t a list of {re im}.
# The unity-gain frequency is the first fall of |T| through 1 (log-interpolated);
# none, or |T| below 1 at the lowest frequency, is an error. The phase is unwrapped
# from the lowest frequency, where T of a negative-feedback loop lies near 0 degrees.
proc ::lg::margins {f t} {
    set n [llength $f]
    if {$n < 3 || [llength $t] != $n} { ::culdi::fail "loop gain data: $n frequencies, [llength $t] values" }
    set mag {}
    set ph {}
    set prev ""
    set off 0.0
    foreach z $t {
        lassign $z re im
        lappend mag [expr {hypot($re, $im)}]
        set p [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$prev ne ""} {
            while {$p + $off - $prev > 180} { set off [expr {$off - 360}] }
            while {$p + $off - $prev < -180} { set off [expr {$off + 360}] }
        }
        set p [expr {$p + $off}]
        lappend ph $p
        set prev $p
    }
    set m0 [lindex $mag 0]
    if {!($m0 > 1)} { ::culdi::fail [format "|T| is %.4g at the lowest frequency: no loop gain to speak of" $m0] }
    set ugf ""
    for {set k 1} {$k < $n} {incr k} {
        set ma [lindex $mag [expr {$k - 1}]]
        set mb [lindex $mag $k]
        if {$ma >= 1 && $mb < 1} {
            set fa [lindex $f [expr {$k - 1}]]
            set fb [lindex $f $k]
            set u [expr {log($ma) / (log($ma) - log($mb))}]
            set ugf [expr {exp(log($fa) + $u * (log($fb) - log($fa)))}]
            set pu [expr {[lindex $ph [expr {$k - 1}]] + $u * ([lindex $ph $k] - [lindex $ph [expr {$k - 1}]])}]
            break
        }
    }
    if {$ugf eq ""} { ::culdi::fail "|T| never falls through 1 up to [lindex $f end] Hz" }
    # A negative-feedback loop has T near 0 degrees at low frequency (T is minus the
    # loop transmission); its phase margin is 180 + the phase of T at the unity-gain
    # frequency, the phase unwrapped from the lowest frequency.
    set p0 [lindex $ph 0]
    if {abs($p0) > 90} {
        ::culdi::fail [format "T has a phase of %.1f degrees at the lowest frequency: the loop is regenerative there" $p0]
    }
    set pm [expr {180.0 + $pu}]
    # Gain margin: |T| where the phase (relative to the lowest frequency) first reaches -180.
    set gm 99.0
    for {set k 1} {$k < $n} {incr k} {
        set pa [lindex $ph [expr {$k - 1}]]
        set pb [lindex $ph $k]
        if {$pa > -180 && $pb <= -180} {
            set u [expr {(-180 - $pa) / ($pb - $pa)}]
            set mm [expr {exp(log([lindex $mag [expr {$k - 1}]]) + $u * (log([lindex $mag $k]) - log([lindex $mag [expr {$k - 1}]])))}]
            set gm [expr {-20 * log10($mm)}]
            break
        }
    }
    return [list [expr {20 * log10($m0)}] $pm $ugf $gm]
}

proc ::lg::deck {dir header netlist loop} {
    variable LOOPS
    set f [open [file join $dir lg_$loop.sp] w]
    puts $f "* loop gain of culdi_bias, loop $loop (written by scripts/loopgain.tcl)"
    puts $f ".include $header"
    set params {}
    foreach {name spec} $LOOPS { lappend params "lgv_$name=0" "lgi_$name=0" }
    puts $f ".param [join $params { }]"
    puts $f ".include $netlist"
    foreach s {culdi culdi_coil culdi_tb} { puts $f ".include [file join [pwd] spice $s.spice]" }
    puts $f "vvdd vsup 0 {vdd}"
    puts $f "vrng rngsrc 0 0"
    puts $f "rprim p1 0 10k"
    puts $f "xtb vsup p1 0 rngsrc pin culdi_tb"
    puts $f ".control"
    foreach run {1 2} {
        if {$run == 1} {
            puts $f "alterparam lgv_$loop=1"
            puts $f "alterparam lgi_$loop=0"
        } else {
            puts $f "alterparam lgv_$loop=0"
            puts $f "alterparam lgi_$loop=1"
        }
        puts $f "reset"
        puts $f "ac dec 20 10 10g"
        puts $f "wrdata lg_${loop}_$run.txt v(xtb.xdut.xbias.lg_${loop}_x) i(v.xtb.xdut.xbias.vlg_$loop)"
    }
    puts $f ".endc"
    puts $f ".end"
    close $f
    return lg_$loop.sp
}

# The tests source this file with ::lg::library set, for its procedures alone.
if {[info exists ::lg::library]} { return }

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {dir "" ngspice ngspice}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set dir [::culdi::rundir $opts]
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($v)] || ![file readable $::env($v)]} { ::culdi::fail "$v is not set to a readable file" }
    }
    set fh [open $::env(SIGNOFF_NETLIST)]
    set text [read $fh]
    close $fh
    set opened [file join $dir cells_lg.spice]
    set fh [open $opened w]
    puts $fh [::lg::open_loops $text]
    close $fh
    set ngspice [dict get $opts ngspice]
}]} { ::culdi::finish }

set pms {}
foreach {loop spec} $::lg::LOOPS {
    ::culdi::attempt {
        set deck [::lg::deck $dir $::env(SIGNOFF_HEADER) $opened $loop]
        set here [pwd]
        cd $dir
        set rc [catch {exec $ngspice -b $deck >& lg_$loop.log} msg]
        cd $here
        if {$rc && ![file exists [file join $dir lg_${loop}_2.txt]]} {
            ::culdi::fail "ngspice failed on $deck: see lg_$loop.log"
        }
        set fh [open [file join $dir lg_$loop.log]]
        set log [read $fh]
        close $fh
        if {[regexp -line -nocase {^.*(error|singular|timestep too small|aborted).*$} $log line]} {
            ::culdi::fail "ngspice on $deck: $line"
        }
        lassign [::culdi::read_wrdata [file join $dir lg_${loop}_1.txt] {c c}] f1 v1r v1i i1r i1i
        lassign [::culdi::read_wrdata [file join $dir lg_${loop}_2.txt] {c c}] f2 v2r v2i i2r i2i
        if {[llength $f1] != [llength $f2]} { ::culdi::fail "$loop: the two runs have different frequencies" }
        set t {}
        foreach a $v1r b $v1i c $i1r d $i1i e $v2r g $v2i h $i2r k $i2i {
            lappend t [::lg::tian [list $a $b] [list $c $d] [list $e $g] [list $h $k]]
        }
        lassign [::lg::margins $f1 $t] t0 pm ugf gm
        ::culdi::figure t0_${loop}_db $t0
        ::culdi::figure pm_${loop}_deg $pm
        ::culdi::figure ugf_${loop}_mhz [expr {$ugf / 1e6}]
        ::culdi::figure gm_${loop}_db $gm
        lappend pms $pm
    }
}
if {[llength $pms] == [dict size $::lg::LOOPS]} {
    ::culdi::figure pm_deg [tcl::mathfunc::min {*}$pms]
}
::culdi::finish
