#!/usr/bin/env tclsh
# ledger.tcl -- the headroom ledger (benches/ledger.sp) on the netlist that signoff gives, schematic or extracted.
#
# Run by signoff as a command bench (signoff/culdi.toml, bench ledger), from the project's root, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The deck names each device of the signal path by its
# schematic instance (@n.xtb.xdut.xamp.xm1.nsg13_lv_nmos[vds], ...), which an extracted netlist does not keep: the
# extraction renumbers the devices, and holds each as one merged device or as many parallel fingers. So for each
# device the deck names, this script takes its model, gate and channel nets from the schematic netlist
# (build/spice/CELL.spice; the instance's cell from spice/culdi.spice), finds in $SIGNOFF_NETLIST the first device
# of the same cell with the same model, gate net and pair of channel nets, and puts that device's name in the deck.
# Parallel fingers share all four nets, so any one of them has the device's Vds and Vdsat. It then runs ngspice on
# the deck in $SIGNOFF_DIR and prints the deck's figures (name = number).
#
# Writes in $SIGNOFF_DIR: ledger.sp (the deck as run), ledger_map.txt (schematic device -> netlist device),
# ledger.log (ngspice's output). Exits 1 when a device has no match, ngspice fails or prints an error, or a
# figure is missing.
#
# usage: tclsh scripts/ledger.tcl [--deck benches/ledger.sp]

proc fail {msg} { puts stderr "ledger: $msg"; exit 1 }

set deckfile benches/ledger.sp
foreach {k v} $argv {
    switch -- $k {
        --deck  { set deckfile $v }
        default { fail "unknown option $k" }
    }
}
foreach e {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($e)] || $::env($e) eq ""} { fail "$e is not set (run as a signoff command bench)" }
}

proc slurp {path} {
    if {[catch {open $path} fh]} { fail "cannot read $path" }
    set t [read $fh]; close $fh
    return $t
}

# Devices of a netlist: dict cell -> list of {name model d g s}, in file order (continuation lines joined).
proc mos_devices {text} {
    set text [string map [list "\r" ""] $text]
    regsub -all {\n\+} $text " " text
    set out [dict create]
    set cell ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> c]} { set cell [string tolower $c]; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cell ""; continue }
        if {$cell eq "" || ![regexp -nocase {^x} $line]} continue
        set f [split [regsub -all {\s+} $line " "] " "]
        if {[llength $f] < 6} continue
        set model [string tolower [lindex $f 5]]
        if {![regexp {^sg13_lv_[np]mos$} $model]} continue
        lassign [lrange $f 0 3] name d g s
        dict lappend out $cell [list [string tolower $name] $model [string tolower $d] [string tolower $g] [string tolower $s]]
    }
    return $out
}

# Instance of the sensor's top level -> its cell (spice/culdi.spice).
set inst2cell [dict create]
foreach line [split [slurp spice/culdi.spice] \n] {
    if {[regexp -nocase {^(x\S+)\s.*\s(culdi_\w+)\s*$} $line -> i c]} {
        dict set inst2cell [string tolower $i] [string tolower $c]
    }
}

set target [mos_devices [slurp $::env(SIGNOFF_NETLIST)]]
set deck [slurp $deckfile]

set refs [lsort -unique [regexp -all -inline -nocase {@n\.xtb\.xdut\.x\w+\.x\w+\.nsg13_lv_[np]mos} $deck]]
if {[llength $refs] == 0} { fail "$deckfile names no device" }
set map {}
set maptext ""
foreach ref $refs {
    regexp -nocase {@n\.xtb\.xdut\.(x\w+)\.(x\w+)\.nsg13_lv_([np])mos} $ref -> inst dev kind
    set inst [string tolower $inst]; set dev [string tolower $dev]
    if {![dict exists $inst2cell $inst]} { fail "no instance $inst in spice/culdi.spice" }
    set cell [dict get $inst2cell $inst]
    set sch [mos_devices [slurp build/spice/$cell.spice]]
    set want ""
    foreach m [dict get $sch $cell] {
        if {[lindex $m 0] eq $dev} { set want $m; break }
    }
    if {$want eq ""} { fail "no device $dev in build/spice/$cell.spice" }
    lassign $want - model d g s
    if {![dict exists $target $cell]} { fail "no cell $cell in $::env(SIGNOFF_NETLIST)" }
    set found ""
    foreach m [dict get $target $cell] {
        lassign $m n mm dd gg ss
        if {$mm eq $model && $gg eq $g && [lsort [list $dd $ss]] eq [lsort [list $d $s]]} { set found $n; break }
    }
    if {$found eq ""} { fail "$cell: no device like $dev ($model, gate $g, channel $d $s) in $::env(SIGNOFF_NETLIST)" }
    lappend map $ref "@n.xtb.xdut.$inst.$found.nsg13_lv_${kind}mos"
    append maptext "$inst.$dev -> $inst.$found ($model, gate $g, channel $d $s)\n"
}
set deck [string map $map $deck]

# The deck's own includes become absolute; the header and the cells come first, after the title line.
set root [pwd]
regsub -all -line {^\.include\s+(\S+)\s*$} $deck ".include $root/\\1" deck
set nl [string first \n $deck]
set deck "[string range $deck 0 $nl].include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n[string range $deck [expr {$nl + 1}] end]"

set dir $::env(SIGNOFF_DIR)
foreach {f t} [list ledger.sp $deck ledger_map.txt $maptext] {
    set fh [open [file join $dir $f] w]; puts -nonewline $fh $t; close $fh
}
cd $dir
set rc [catch {exec ngspice -b ledger.sp > ledger.log 2>@1} err]
set log [slurp ledger.log]
if {$rc} { fail "ngspice failed: [string range $err 0 200] (see $dir/ledger.log)" }
foreach line [split $log \n] {
    if {[regexp -nocase {^\s*error} $line]} { fail "ngspice: $line (see $dir/ledger.log)" }
}
set want {room_amp_wide_mv room_rga_wide_mv room_rgb_wide_mv room_drv_wide_mv
          room_amp_fine_mv room_rga_fine_mv room_rgb_fine_mv room_drv_fine_mv room_mv}
set got [dict create]
foreach line [split $log \n] {
    if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> k v] && $k in $want} { dict set got $k $v }
}
foreach k $want {
    if {![dict exists $got $k]} { fail "ngspice printed no $k (see $dir/ledger.log)" }
    puts "$k = [dict get $got $k]"
}
