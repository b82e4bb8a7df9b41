#!/usr/bin/env tclsh
# mc_groups.tcl -- mismatch contributors, one device group at a time (outside CI).
#
# For each group below, writes copies of the leaf netlists (build/spice/*.spice) in
# which every kit device outside the group has mm_ok=0 (the kit's per-instance switch
# of its mismatch draw), a configuration that is signoff/culdi.toml with its
# schematic path moved to those copies, and runs the transfer bench on the fixed-seed
# mismatch set at slow_cold with `signoff sim --schematic` (the drawn blocks too are simulated from their
# schematic netlists here, where the group switch applies). It then prints, per group, the sigma
# and the range of gain_wide and gain_fine in % of their means, and writes the table
# to build/mc_groups/table.md.
#
# usage: tclsh scripts/mc_groups.tcl [--samples 40] [--jobs 4] [--groups "a b"] [--table-only 1]
# Run `make netlist` first. --table-only 1 runs nothing and rebuilds the table from each group's sim.log.
# Exits non-zero when a run fails or prints no sigma.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
set ::culdi::prog mc_groups

# group -> list of cell:device (device names as in the netlists, case-insensitive)
set GROUPS {
    amp_pair    {culdi_amp:XM1 culdi_amp:XM2}
    amp_mirror  {culdi_amp:XM3 culdi_amp:XM4 culdi_amp:XM5 culdi_amp:XM6}
    amp_load    {culdi_amp:XRL1 culdi_amp:XRL2 culdi_amp:XRP1 culdi_amp:XRP2 culdi_amp:XRX1 culdi_amp:XRX2
                 culdi_amp:XRQ1 culdi_amp:XRQ2 culdi_amp:XMX1 culdi_amp:XMX2 culdi_amp:XRd}
    amp_bleed   {culdi_amp:XMB1 culdi_amp:XMB2 culdi_amp:XMS1 culdi_amp:XMS2}
    bias_master {culdi_bias:XMI culdi_bias:XMNP culdi_bias:XMPD}
    bias_replica {culdi_bias:XMR culdi_bias:XMPr culdi_bias:XMPb culdi_bias:XMNb culdi_bias:XPA culdi_bias:XPB
                 culdi_bias:XNA culdi_bias:XNB}
    bias_cgm    {culdi_bias:XMN1 culdi_bias:XMN2 culdi_bias:XMQ1 culdi_bias:XMQ2 culdi_bias:XOA1 culdi_bias:XOA2
                 culdi_bias:XOL1 culdi_bias:XOL2 culdi_bias:XRBS culdi_bias:XRBH}
    bias_vr     {culdi_bias:XMPV culdi_bias:XMV culdi_bias:XRV}
    bias_vg2_vg3 {culdi_bias:XMPG culdi_bias:XMG culdi_bias:XRG culdi_bias:XMNP3 culdi_bias:XMPD3 culdi_bias:XMP3
                 culdi_bias:XMFR3 culdi_bias:XMR3}
    range_dev   {culdi_range:XMA culdi_range:XMB}
    range_sink  {culdi_range:XM7 culdi_range:XM8 culdi_range:XR7 culdi_range:XR8}
    range_res   {culdi_range:XRD1 culdi_range:XRD2 culdi_range:XRE1 culdi_range:XRE2 culdi_range:XRSW
                 culdi_range:XRSP culdi_range:XRSF culdi_range:XMSW culdi_range:XCC1 culdi_range:XCC2}
    drv         {culdi_drv:*}
}

set CELLS {culdi_bias culdi_amp culdi_range culdi_drv}

# The netlist of cell with mm_ok=0 on every X instance of a kit device not in keep
# (a list of device names, or * for all of them).
proc mute {text keep} {
    set out {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase {^\s*(X\S+)\s.*\s(sg13_lv_[np]mos|rsil|rppd|rhigh|cap_cmim)\s} "$line " -> name]} {
            if {$keep ne "*" && [string toupper $name] ni [string toupper $keep]} {
                set line "$line mm_ok=0"
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

lassign [::culdi::getopts $argv {samples 40 jobs 4 groups "" table-only 0}] opts pos
set samples [dict get $opts samples]
set jobs [dict get $opts jobs]
set want [dict get $opts groups]
set tableonly [dict get $opts table-only]
set base build/mc_groups
file mkdir $base
set cfgtext [read [open signoff/culdi.toml]]
if {![regexp {schematic = "build/spice/\{cell\}.spice"} $cfgtext]} {
    ::culdi::fail "signoff/culdi.toml: no schematic path to move"
}
set rows {}
set failed 0
foreach {g devs} $GROUPS {
    if {$want ne "" && $g ni $want} continue
    set dir [file join $base $g]
    file mkdir [file join $dir spice]
    foreach c $::CELLS {
        set keep {}
        foreach d $devs {
            lassign [split $d :] cell dev
            if {$cell eq $c} { lappend keep $dev }
        }
        if {$keep eq {}} { set keep {__none__} }
        if {"*" in $keep} { set keep * }
        set fh [open build/spice/$c.spice]; set t [read $fh]; close $fh
        set fh [open [file join $dir spice $c.spice] w]; puts $fh [mute $t $keep]; close $fh
    }
    set cfg [file join $dir culdi_$g.toml]
    set fh [open $cfg w]
    puts $fh "# written by scripts/mc_groups.tcl: signoff/culdi.toml with mismatch on group $g only"
    puts -nonewline $fh [string map [list {build/spice/{cell}.spice} "$dir/spice/{cell}.spice"] $cfgtext]
    close $fh
    if {$tableonly} {
        set f [file join $dir sim.log]
        if {![file exists $f]} { ::culdi::fail "$f: missing (run without --table-only first)" }
        set fh [open $f]; set out [read $fh]; close $fh
    } else {
        puts "group $g: running $samples samples"
        set rc [catch {exec signoff sim $cfg transfer --schematic --corner slow_cold --samples $samples -j $jobs \
                           --out [file join $dir out] 2>@1} out]
        set fh [open [file join $dir sim.log] w]; puts $fh $out; close $fh
    }
    set row [list $g]
    foreach fig {gain_wide gain_fine lin_wide_pct lin_fine_pct} {
        # Tcl gives a whole expression the greediness of its first quantifier: no lazy
        # quantifiers here, the fields are bounded by their delimiters instead.
        # signoff prints lo..hi(sigma s), or the one value alone when every sample gave the same.
        set found [regexp "transfer slow_cold mismatch:\[^\n\]*\[ ,\]$fig=(\[^.,\]+\.\[^.,\]*)\\.\\.(\[^(,\]+)\\(sigma (\[^)\]+)\\)" $out -> lo hi s]
        if {!$found && [regexp "transfer slow_cold mismatch:\[^\n\]*\[ ,\]$fig=(\[-0-9.e+\]+)(?:,|\n|$)" $out -> lo]} {
            set hi $lo
            set s 0.0
            set found 1
        }
        if {$found && [regexp "transfer slow_cold:\[^\n\]*\[ ,\]$fig=(\[^,\n\]+)" $out -> nom]} {
            lappend row [format %.2f [expr {100.0 * $s / $nom}]] [format %.3g $lo] [format %.3g $hi]
        } else {
            lappend row - - -
            incr failed
        }
    }
    puts [join $row "  "]
    lappend rows $row
}
set fh [open [file join $base table.md] w]
puts $fh "Mismatch on one device group at a time: [set samples] fixed-seed samples, slow_cold, transfer bench (schematic)."
puts $fh "Written by scripts/mc_groups.tcl. sigma in % of the nominal figure; lo/hi the extreme samples.\n"
puts $fh "| group | gain_wide sigma % | lo | hi | gain_fine sigma % | lo | hi | lin_wide sigma % | lo | hi | lin_fine sigma % | lo | hi |"
puts $fh "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach r $rows { puts $fh "| [join $r { | }] |" }
close $fh
if {$failed} { ::culdi::fail "$failed figures had no mismatch line (see build/mc_groups/*/sim.log)" }
