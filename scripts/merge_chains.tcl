#!/usr/bin/env tclsh
# merge_chains.tcl -- the simulated netlist of a drawn block, last step: each long series chain of rhigh units written
# as a few graded devices.
#
# usage: tclsh scripts/merge_chains.tcl --in NETLIST --out NETLIST
#
# The drawn bias resistors (the range stage's two 1600 um gate resistors, the driver's gate bias chains) are rows of
# straight rhigh units joined end to end by metal; Magic extracts each unit as its own kit rhigh, and ngspice
# evaluates the kit's resistor model (r3_cmc) once a unit, in every time step. With the 196 units of the extracted
# core replaced by plain resistors, the slowest system deck took 350 s of CPU time instead of 455 s.
#
# A chain is a run of rhigh units whose inner nodes join exactly two units' ends and nothing else but capacitances
# (no port, no other device, not ground). Its first and last unit stay as they are; the units between them are cut into
# groups taken from each end in turn toward the middle, each group as long as the chain between it and its end (at
# least one unit), and each group of two or more becomes one rhigh of the same width and body. In a row of equal units
# the counts double (1, 2, 4, 8 ... units from each end, the rest in the middle). The grading keeps the chain's
# distributed capacitance near each end, where the node it biases sees it: with the inner units as one device, the
# driver's sink-gate chain put half of its own capacitance 30 kohm from the gate: at fast_cold (extracted core) the
# pin's gain at 20 MHz fell 10 %, the wide transfer 1.1 % and its linearity error rose 0.17 % FS; as eight equal
# devices the wide transfer still fell 0.7 %. The driver's chains start with short units (10, 10, 30, 30 um, then
# 90 um), and counts doubled regardless of length (the first form of this script) put 60 um in one device 20 um from
# the gate: the chain's -3 dB frequency came out 0.5 % over Magic's netlist at tt and |H(20 MHz)| 0.3 % under (both
# without rshunt, whose 1 Tohm on every node is itself a difference, scripts/equiv.tcl); by length, 0.04 % and 0.02 %.
# A merged group's length is its summed length plus the length that stands for the heads that go: each kit rhigh has
# two heads of RZSPEC / w each (resistors_mod.lib: rzspec = 80e-6 ohm m, with the body's temperature coefficients), so
# m units merged into one lose 2 (m - 1) heads, given back as 2 (m - 1) RZSPEC (w - 0.04 um) / (w RSH) of body (RSH =
# 1360 ohm/sq, the kit's typical rhigh sheet; at its 1020 and 1700 corners the error is 0.07 % of the chain). The
# capacitance of a node that goes is moved to the nearer end (by length) of its group's device; one that then joins a
# node to itself (a capacitance along the chain) is dropped and counted. Units that differ in width or body are not
# merged. Every other line is copied (continuation lines joined). Prints what it merged. Fails on a missing input or a
# unit without l.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog merge_chains

# The kit's rhigh (resistors_mod.lib, subckt rhigh): head resistance rzspec / w at each end, body rsh leff / weff with
# weff = w - 0.04 um, typical rsh_rhigh (cornerRES.lib).
set RZSPEC 80e-6
set DW     0.04e-6
set RSH    1360.0

# A length in metres from "40u", "94.99999u" or "4e-05".
proc metres {what v} {
    if {[regexp -nocase {^([-+0-9.eE]+)u$} $v -> x]} { set v [expr {$x * 1e-6}] }
    return [::culdi::num $what $v 0]
}

# The first units of a list of unit lines whose summed length stays within d (at least one unit; a margin of 1e-3 of
# d for lengths that Magic writes as 94.99999u): returns {units length}.
proc take {us d} {
    set g {}; set len 0.0
    foreach u $us {
        set l [lindex $::unit($u) 4]
        if {[llength $g] && $len + $l > $d * 1.001} break
        lappend g $u
        set len [expr {$len + $l}]
    }
    return [list $g $len]
}

# The body length that stands for the heads of m - 1 units, for width w (m).
proc head_length {m w} {
    return [expr {2.0 * ($m - 1) * $::RZSPEC * ($w - $::DW) / ($w * $::RSH)}]
}

if {![::culdi::attempt {
    lassign [::culdi::getopts $argv {in "" out ""}] opts pos
    if {[llength $pos]} { ::culdi::fail "unexpected argument [lindex $pos 0]" }
    set in [dict get $opts in]
    set out [dict get $opts out]
    if {$in eq "" || $out eq ""} { ::culdi::fail "--in and --out are needed" }
    if {![file exists $in]} { ::culdi::fail "$in: missing" }
    set fh [open $in]; set text [read $fh]; close $fh
    set L [::culdi::spice_lines $text]
    if {![llength [lsearch -all -regexp -nocase $L {^\.subckt\s}]]} { ::culdi::fail "$in: no .subckt" }

    # Pass 1: ports, rhigh units, and every other use of each node.
    set ports {}
    array set uses {}      ;# node -> terminals on devices other than capacitances and rhigh ends
    array set ends {}      ;# node -> rhigh units with an end on it
    array set unit {}      ;# line index -> {a b body w l name}
    set i 0
    foreach l $L {
        set f [regexp -all -inline {\S+} $l]
        set t [string tolower [lindex $f 0]]
        if {$t eq ".subckt"} {
            set ports [concat $ports [lrange $f 2 end]]
        } elseif {[string match x* $t]} {
            set pos {}
            set par {}
            foreach x [lrange $f 1 end] {
                if {[regexp {^([A-Za-z_]+)=(\S+)$} $x -> k v]} { dict set par [string tolower $k] $v } else { lappend pos $x }
            }
            set model [string tolower [lindex $pos end]]
            set nets [lrange $pos 0 end-1]
            if {$model eq "rhigh" && [llength $nets] == 3} {
                if {![dict exists $par l]} { ::culdi::fail "$in: [lindex $f 0] has no l" }
                if {[dict exists $par m] && [dict get $par m] != 1} { ::culdi::fail "$in: [lindex $f 0] has m != 1" }
                lassign $nets a b body
                set w [expr {[dict exists $par w] ? [metres "[lindex $f 0] w" [dict get $par w]] : 0.5e-6}]
                set unit($i) [list $a $b $body $w [metres "[lindex $f 0] l" [dict get $par l]] [lindex $f 0]]
                lappend ends($a) $i
                lappend ends($b) $i
                incr uses($body)
            } else {
                foreach n $nets { incr uses($n) }
            }
        } elseif {[regexp {^[a-z]} $t] && ![string match c* $t]} {
            # any other element: every token but the name, the last and the key=value ones counts as a node
            foreach x [lrange $f 1 end-1] { if {![string match *=* $x]} { incr uses($x) } }
        }
        incr i
    }
    # An inner node: two rhigh ends, no other use, not a port, not ground.
    proc inner {n} {
        upvar #0 ends ends uses uses ports ports
        return [expr {[info exists ends($n)] && [llength $ends($n)] == 2 && ![info exists uses($n)]
                      && $n ni $ports && $n ne "0"}]
    }
    # Pass 2: walk each chain from a unit with an end that is not inner.
    array set seen {}
    array set drop {}      ;# line indices that go
    array set replace {}   ;# line index -> new line
    array set remap {}     ;# node that goes -> the end node it moves to
    set nchains 0; set nunits 0; set ndev 0
    foreach u [lsort -integer [array names unit]] {
        if {[info exists seen($u)]} continue
        lassign $unit($u) a b
        if {[inner $a] && [inner $b]} continue
        set n [expr {[inner $a] ? $b : $a}]
        set nodes [list $n]; set units {}; set cur $u
        while 1 {
            lappend units $cur; set seen($cur) 1
            lassign $unit($cur) ua ub
            set n [expr {$ua eq $n ? $ub : $ua}]
            lappend nodes $n
            if {![inner $n]} break
            set nx [lindex [lsearch -all -inline -not $ends($n) $cur] 0]
            if {$nx eq "" || [info exists seen($nx)]} break
            set cur $nx
        }
        if {[llength $units] < 6} continue
        set mid [lrange $units 1 end-1]
        lassign $unit([lindex $mid 0]) - - body0 w0
        set same 1
        set len 0.0
        foreach m $mid {
            lassign $unit($m) - - body w l
            if {$body ne $body0 || $w != $w0} { set same 0; break }
            set len [expr {$len + $l}]
        }
        if {!$same} continue
        # nodes: end, n1, inner..., n2, end; mid unit i runs from nodes(i+1) to nodes(i+2). The mid units are cut into
        # groups taken from each end in turn toward the middle, each as long as the chain between it and its end (at
        # least one unit): in a row of equal units their counts double (1, 2, 4 ... units from each end). Each group
        # is written as one device, and the nodes inside a group go.
        set left {}; set right {}; set rest $mid
        set dl [lindex $unit([lindex $units 0]) 4]
        set dr [lindex $unit([lindex $units end]) 4]
        while {[llength $rest]} {
            lassign [take $rest $dl] g len
            lappend left $g
            set dl [expr {$dl + $len}]
            set rest [lrange $rest [llength $g] end]
            if {![llength $rest]} break
            lassign [take [lreverse $rest] $dr] g len
            set right [linsert $right 0 [lreverse $g]]
            set dr [expr {$dr + $len}]
            set rest [lrange $rest 0 end-[llength $g]]
        }
        set groups [concat $left $right]
        set i 0
        set merged 0
        foreach g $groups {
            if {[llength $g] == 1} { incr i; continue }
            set ga [lindex $nodes [expr {$i + 1}]]
            set gb [lindex $nodes [expr {$i + [llength $g] + 1}]]
            set glen 0.0
            foreach m $g { set glen [expr {$glen + [lindex $unit($m) 4]}] }
            set a 0.0
            foreach m [lrange $g 0 end-1] {
                incr i
                set a [expr {$a + [lindex $unit($m) 4]}]
                set remap([lindex $nodes [expr {$i + 1}]]) [expr {$a <= $glen / 2 ? $ga : $gb}]
            }
            incr i
            set lm [expr {$glen + [head_length [llength $g] $w0]}]
            set replace([lindex $g 0]) [format "%s %s %s %s rhigh l=%.7gu w=%.7gu" \
                [lindex $unit([lindex $g 0]) 5] $ga $gb $body0 [expr {$lm * 1e6}] [expr {$w0 * 1e6}]]
            foreach m [lrange $g 1 end] { set drop($m) 1 }
            incr ndev; incr nunits [llength $g]; set merged 1
        }
        incr nchains $merged
    }
    # Pass 3: write.
    set o {}
    set dropped 0.0; set ndropped 0
    set i 0
    foreach l $L {
        if {[info exists replace($i)]} {
            lappend o $replace($i)
        } elseif {[info exists drop($i)]} {
        } elseif {[regexp -nocase {^c\S*\s} $l]} {
            set f [regexp -all -inline {\S+} $l]
            set na [lindex $f 1]; set nb [lindex $f 2]
            if {[info exists remap($na)]} { set na $remap($na) }
            if {[info exists remap($nb)]} { set nb $remap($nb) }
            if {$na eq $nb} {
                set v [lindex $f 3]
                if {[regexp -nocase {^([-+0-9.eE]+)f$} $v -> x]} { set v [expr {$x * 1e-15}] }
                set dropped [expr {$dropped + [::culdi::num "[lindex $f 0] value" $v 0]}]
                incr ndropped
            } else {
                lappend o [join [concat [lindex $f 0] $na $nb [lrange $f 3 end]] " "]
            }
        } else {
            lappend o $l
        }
        incr i
    }
    file mkdir [file dirname $out]
    set fh [open $out w]
    puts $fh "* generated by scripts/merge_chains.tcl from $in: the inner units of each series rhigh chain merged"
    puts $fh [join $o \n]
    close $fh
    puts [format "merge_chains: %s: %d rhigh units of %d chains into %d devices, %d capacitances along a chain (%.3g fF) dropped, %s" \
        $in $nunits $nchains $ndev $ndropped [expr {$dropped * 1e15}] $out]
}]} { exit 1 }
