# culdi_range: layout of the switched-degeneration range stage (IHP SG13G2, Magic Tcl).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/culdi_range.tcl
# Every device size is read from build/spice/culdi_range.spice (the X lines, by instance name) and every device is
# drawn by the kit's generators (magic::gencell_makecell sg13g2::*); this script only places them and paints the
# wires, taps and rails. Writes build/layout/culdi_range.gds (and culdi_range_implants.gds beside it, see the end).
#
# Floorplan (x centred, y from the top down), chosen for the stage's GHz signal path and its matching:
#   caps CC1 | CC2 on top (the area is in them), 10 um apart: their plates are the anti-phase nodes inp/inn and
#   gp/gn, which 1 um apart along 80 um would couple about 9 fF by Magic's sidewall rules, counted twice; each
#   gate's rhigh chain (RCP*, RCN*) under its own cap (not interleaved: no DC flows, so they need no common
#   centroid, and anti-phase neighbours would couple), from the gate end at the cell's outer edge to the centre;
#   vdd rail; loads RD1 RD2 (rsil) over RE1 RE2 (rppd), each pair side by side on one pitch at the centre line;
#   outn/outp buses; gp bus; MA/MB in one row, finger pattern A BB AA .. BB A (exact common centroid) with dummies;
#   gn bus; sn/sp buses; tap strip; MSW (the range switch) with its own sp bus, directly under sp, so that its
#   drain wiring is short; xf bus; RSW RSP | RSF RSG; tap strip; M7/M8 in two mirrored rows, pattern
#   AA BBBB AAAA .. AA with dummies, sharing one sp2/sn2 bus pair (joined to sp/sn by Metal4 straps);
#   t7/t8 buses; R7 R8; vss rail.
# outp/outn run side by side, of equal length, to ports near the right edge (Metal3); inp/inn are the caps' top
# plates (TopMetal1); vr, range and vg2 enter at the left edge (Metal3).
# Supply rails: the stage draws 1.50 mA at tt and 1.72 mA at fast_cold (benches/range_block.sp, ia_ma, on the
# schematic; earlier sizes drew up to 1.93 mA, which the rails were sized for); at the safe figure of 1 mA per um
# of Metal1 the 2.5 um Metal1 rails (each with 2.5 um of Metal2 on top) carry 2.5 mA. Each branch carries at most
# about 1 mA: its Metal3 buses are 1.2 um wide, its straps 1 um, and its connections between layers 2 x 2 via arrays.

set TOP culdi_range
set NETLIST build/spice/culdi_range.spice
set OUTDIR build/layout
file mkdir $OUTDIR
drc off
units microns
snap internal

# ---------------------------------------------------------------------------------------------------------------
# The netlist: {instance -> {nodes model params}}, sizes in um
# ---------------------------------------------------------------------------------------------------------------
proc spice_um {v} {
    set v [string tolower $v]
    if {[regexp {^([-+0-9.e]+)(meg|[fpnumk])?$} $v -> num suf]} {
        set mult [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $suf]
        return [expr {double($num) * $mult * 1e6}]
    }
    error "cannot read the number $v"
}
proc read_netlist {file} {
    set fh [open $file r]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text " " text
    set devs [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^[Xx](\S+)\s+(.*)$} $line -> name rest]} continue
        set words [regexp -all -inline {\S+} $rest]
        set nodes {}; set params [dict create]; set model ""
        foreach w $words {
            if {[regexp {^(\w+)=(\S+)$} $w -> k v]} {
                dict set params [string tolower $k] $v
            } else { lappend nodes $w }
        }
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        dict set devs [string toupper $name] [list $nodes $model $params]
    }
    return $devs
}
set DEV [read_netlist $NETLIST]
proc dpar {inst key} {
    set p [lindex [dict get $::DEV $inst] 2]
    if {$key eq "ng"} { return [expr {[dict exists $p ng] ? int([dict get $p ng]) : 1}] }
    return [spice_um [dict get $p $key]]
}
foreach inst {CC1 CC2 RCP1 RCN1 MA MB RD1 RE1 RD2 RE2 RSW RSP MSW RSF RSG M7 R7 M8 R8} {
    if {![dict exists $DEV $inst]} { error "the netlist has no X$inst" }
}
# The layout pairs these devices as equals: stop if the netlist no longer does.
foreach {a b} {CC1 CC2 MA MB RD1 RD2 RE1 RE2 M7 M8 R7 R8} {
    if {[lindex [dict get $DEV $a] 2] ne [lindex [dict get $DEV $b] 2]} { error "X$a and X$b differ in size" }
}
# The gate bias chains: segments RCP1, RCP2 .. (gp) and RCN1, RCN2 .. (gn), numbered from the gate, equal by pairs.
proc segments {pre} {
    set out {}
    for {set k 1} {[dict exists $::DEV $pre$k]} {incr k} { lappend out $pre$k }
    return $out
}
set segP [segments RCP]; set segN [segments RCN]
if {[llength $segP] != [llength $segN]} { error "the RCP and RCN chains differ in their number of segments" }
foreach a $segP b $segN {
    if {[lindex [dict get $DEV $a] 2] ne [lindex [dict get $DEV $b] 2]} { error "X$a and X$b differ in size" }
}
foreach a [dict keys $DEV] {
    if {[regexp {^RC[PN]} $a] && $a ni [concat $segP $segN]} { error "X$a is not in a chain numbered from 1" }
}

# ---------------------------------------------------------------------------------------------------------------
# Drawing helpers (um). R paints a rectangle; V paints a via (the cut array comes from Magic's CIF rules).
# ---------------------------------------------------------------------------------------------------------------
proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    box values [r5 [expr {min($x1,$x2)}]] [r5 [expr {min($y1,$y2)}]] [r5 [expr {max($x1,$x2)}]] [r5 [expr {max($y1,$y2)}]]
    paint $layer
}
# a via of type t centred at (x, y), w x h (default 0.2 x 0.2), with both metals 0.05 um larger on all sides
proc V {t x y {w 0.2} {h 0.2}} {
    set lo [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $t]
    set hi [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $t]
    R $lo [expr {$x-$w/2-0.05}] [expr {$y-$h/2-0.05}] [expr {$x+$w/2+0.05}] [expr {$y+$h/2+0.05}]
    R $hi [expr {$x-$w/2-0.05}] [expr {$y-$h/2-0.05}] [expr {$x+$w/2+0.05}] [expr {$y+$h/2+0.05}]
    R $t [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]
}
# a stack of vias from metal a to metal b (1..5) at (x, y)
proc STACK {a b x y {w 0.3} {h 0.3}} {
    for {set i $a} {$i < $b} {incr i} { V via$i $x $y $w $h }
}
proc LABEL {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box values [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
    label $name c $layer
    port make
}

# Generated device cells, with their bounding box about the cell's origin (the device centre)
set BBOX [dict create]
proc gen {device args} {
    set c [magic::gencell_makecell sg13g2::$device {*}$args]
    load $c
    select top cell
    dict set ::BBOX $c [box values]
    load $::TOP
    box values 0 0 0 0
    units microns
    return $c
}
proc bb {c i} { return [lindex [dict get $::BBOX $c] $i] }
# place cell c with its origin at (x, y); orient 0, v (mirrored top to bottom) or 90 (turned a quarter)
proc PLACE {c x y {orient 0}} {
    lassign [dict get $::BBOX $c] x1 y1 x2 y2
    switch $orient {
        0  { set llx [expr {$x + $x1}]; set lly [expr {$y + $y1}] }
        v  { set llx [expr {$x + $x1}]; set lly [expr {$y - $y2}] }
        90 { set llx [expr {$x - $y2}]; set lly [expr {$y + $x1}] }
    }
    box values [r5 $llx] [r5 $lly] [r5 $llx] [r5 $lly]
    if {$orient eq "0"} { getcell $c } else { getcell $c $orient }
}

load $TOP
box values 0 0 0 0

# ---------------------------------------------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------------------------------------------
set MOSP {m 1 guard 0 conn_gates 1 viagate 0 doports 0 topc 1 botc 1}
# finger width = w / ng of each transistor
proc fingerw {inst} { return [expr {[dpar $inst w] / [dpar $inst ng]}] }
set wP [fingerw MA]; set lP [dpar MA l]
set wS [fingerw M7]; set lS [dpar M7 l]
set wW [fingerw MSW]; set lW [dpar MSW l]
set ngP [dpar MA ng]; set ngS [dpar M7 ng]; set ngW [dpar MSW ng]
if {$ngP % 2} { error "MA/MB: the A BB AA .. A row needs an even finger count per device (ng=$ngP)" }
if {$ngS % 8} { error "M7/M8: two rows of AA BBBB AAAA .. AA need ng divisible by 8 (ng=$ngS)" }

set cP1 [gen sg13_lv_nmos {*}$MOSP w $wP l $lP nf 1]
set cP2 [gen sg13_lv_nmos {*}$MOSP w $wP l $lP nf 2]
set cPD [gen sg13_lv_nmos {*}$MOSP w $wP l $lP nf 2]
set cS2 [gen sg13_lv_nmos {*}$MOSP w $wS l $lS nf 2]
set cS4 [gen sg13_lv_nmos {*}$MOSP w $wS l $lS nf 4]
# the sinks' dummies have no gate contact on the side where the continuous vr bar runs past them
set cSD [gen sg13_lv_nmos {*}[dict replace $MOSP botc 0] w $wS l $lS nf 2]
# half height of a two-contact strip of each kind (the gate centre is that far below the cell's top)
foreach c [list $cP1 $cP2 $cPD $cS2 $cS4] { set HSTD($c) [bb $c 3] }
set HSTD($cSD) [bb $cS2 3]
# MSW: split into equal instances of at most 60 fingers (drawn side by side; LVS merges parallel devices)
set nW [expr {int(ceil($ngW / 60.0))}]
while {$ngW % $nW} { incr nW }
set nfW [expr {$ngW / $nW}]
set cW [gen sg13_lv_nmos {*}$MOSP w $wW l $lW nf $nfW]

# contact pitch of each finger type (generator: cell width = nf x pitch + 0.3 um)
proc cpitch {c nf} { return [expr {([bb $c 2] - [bb $c 0] - 0.3) / $nf}] }
set cpP [cpitch $cP2 2]; set cpS [cpitch $cS2 2]; set cpW [cpitch $cW $nfW]

set RESP {m 1 nx 1 guard 0 bar 0 doports 0}
proc genres {inst type} {
    return [gen $type {*}$::RESP w [dpar $inst w] l [dpar $inst l]]
}
set cRD [genres RD1 rsil]; set cRE [genres RE1 rppd]
set cRSW [genres RSW rsil]; set cRSP [genres RSP rppd]
set cRSF [genres RSF rsil]; set cRSG [genres RSG rppd]
set cR7 [genres R7 rsil]
# head (contact row) centre from the resistor's centre: l/2 + the generator's body-to-contact distance
proc head {inst type} { return [expr {[dpar $inst l] / 2.0 + ($type eq "rsil" ? 0.2 : 0.28)}] }

# RCP*/RCN*: each segment drawn as an even number of equal straight rhigh units (both of its ends at the bottom), at
# most LUMAX long (the units stand under the caps), in series; the units' lengths grow from the gate as the
# segments' do (10, 30, 45, 65 um for 20, 60, 180, 390 um), so the extraction keeps the line's capacitance where it is.
set wRC [dpar RCP1 w]
set LUMAX 75.0
set UNITS {}                                 ;# unit lengths of one chain, from the gate
foreach seg $segP {
    if {abs([dpar $seg w] - $wRC) > 1e-6} { error "X$seg is not $wRC um wide" }
    set L [dpar $seg l]
    set n [expr {int(ceil($L / $LUMAX - 1e-9))}]
    if {$n < 2} { set n 2 }
    if {$n % 2} { incr n }
    set u [r5 [expr {$L / $n}]]              ;# on the 5 nm grid; n x u is within 0.01 % of l
    if {abs($u * $n - $L) > 1e-4 * $L} { error "X$seg: $n units of $u um are not its $L um" }
    for {set k 0} {$k < $n} {incr k} { lappend UNITS $u }
}
set cRH [dict create]
foreach u [lsort -unique -real $UNITS] { dict set cRH $u [gen rhigh {*}$RESP vias 0 w $wRC l $u] }
set lUmax [tcl::mathfunc::max {*}$UNITS]
# the kit's generator checks a cmim side against 30 um; lmax and wmax lift that (the KLayout deck has no maximum)
set cCC [gen cap_cmim w [dpar CC1 w] l [dpar CC1 l] lmax [expr {max([dpar CC1 w], [dpar CC1 l])}] \
    wmax [expr {max([dpar CC1 w], [dpar CC1 l])}] doports 0]

# ---------------------------------------------------------------------------------------------------------------
# Geometry of a transistor row: strips placed left to right, GAP apart; each strip record {dev nf xc}
# Column k (0..nf) of a strip sits at xc + (k - nf/2) cp; even columns are the sources, odd ones the drains.
# ---------------------------------------------------------------------------------------------------------------
set GAP 0.30
proc row_width {strips} {
    set w 0
    foreach s $strips { lassign $s dev nf c; set w [expr {$w + [bb $c 2] - [bb $c 0] + $::GAP}] }
    return [expr {$w - $::GAP}]
}
proc row_place {strips x0 yc orient} {
    set out {}; set x $x0
    foreach s $strips {
        lassign $s dev nf c
        set hw [expr {([bb $c 2] - [bb $c 0]) / 2.0}]
        set xc [expr {$x + $hw}]
        # a cell drawn with one gate contact only has its gate off its origin: align the gates, not the origins
        set off [expr {[bb $c 3] - $::HSTD($c)}]
        PLACE $c $xc [expr {$orient eq "v" ? $yc + $off : $yc - $off}] $orient
        lappend out [list $dev $nf $xc]
        set x [expr {$xc + $hw + $::GAP}]
    }
    return $out
}
proc col_x {xc nf k cp} { return [expr {$xc + ($k - $nf / 2.0) * $cp}] }
# finger runs of the pattern  A*g (B*2g A*2g)... B*2g A*g  for n fingers per device: exact common centroid
proc runs {n g} {
    set seq {}
    for {set i 0} {$i < $n / (2 * $g)} {incr i} { lappend seq [list A $g] [list B [expr {2*$g}]] [list A $g] }
    set out {}
    foreach r $seq {
        if {[llength $out] && [lindex $out end 0] eq [lindex $r 0]} {
            lset out end 1 [expr {[lindex $out end 1] + [lindex $r 1]}]
        } else { lappend out $r }
    }
    return $out
}

# Metal widths
set WB 1.2      ;# Metal3 buses that carry a branch's current (up to 1 mA)
set PB 1.7      ;# their pitch
set WS 0.5      ;# Metal3 buses that carry signal only (spW, xf)
set WRAIL 2.5   ;# supply rails
set WSIDE 1.5   ;# vss side rails (Metal2)

# ---------------------------------------------------------------------------------------------------------------
# The rows' strips, and the cell width: the two caps side by side, or the widest row with its taps and risers
# ---------------------------------------------------------------------------------------------------------------
proc sink_strips {} {
    set s [list [list D 2 $::cSD]]
    foreach r [runs [expr {$::ngS / 2}] 2] {
        lassign $r d n
        lappend s [list $d $n [expr {$n == 2 ? $::cS2 : $::cS4}]]
    }
    lappend s [list D 2 $::cSD]
    return $s
}
set sinkS [sink_strips]
set wSink [row_width $sinkS]
set pairS [list [list D 2 $cPD]]
foreach r [runs $ngP 1] {
    lassign $r d n
    lappend pairS [list $d $n [expr {$n == 1 ? $cP1 : $cP2}]]
}
lappend pairS [list D 2 $cPD]
set wPair [row_width $pairS]
set wWcell [expr {[bb $cW 2] - [bb $cW 0]}]
set wWrow [expr {$nW * $wWcell + ($nW - 1) * 1.0}]
set pU [expr {$wRC + 0.48}]                  ;# rhigh unit pitch
set nU [llength $UNITS]
set wArr [expr {($nU - 1) * $pU + $wRC}]     ;# one chain

set capW [expr {[bb $cCC 2] - [bb $cCC 0]}]
set capH [expr {[bb $cCC 3] - [bb $cCC 1]}]
set CAPGAP 10.0
set XL [expr {$WSIDE + 0.6}]           ;# left edge of the free core (right of the side rail)
set W [expr {max(2 * $capW + $CAPGAP, max($wSink + 2 * ($XL + 2.4), $wWrow + 2 * ($XL + 1.2)))}]
if {$XL + 0.6 + $wArr + 1.0 > $capW} { error "a gate chain ([format %.2f $wArr] um) does not fit under its cap" }
set W [expr {ceil($W * 10.0) / 10.0}]
set CX [expr {$W / 2.0}]
set XR [expr {$W - $WSIDE - 0.6}]

# a ptap strip (diffusion + contacts + Metal1), x1..x2 at y1..y2
proc PTAP {x1 y1 x2 y2} {
    R ptap $x1 $y1 $x2 $y2
    R ptapc [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    R m1 [expr {$x1+0.05}] [expr {$y1+0.05}] [expr {$x2-0.05}] [expr {$y2-0.05}]
}
# a full-width tap strip tied to both vss side rails
proc TAPSTRIP {y} {
    PTAP $::XL [expr {$y-0.3}] $::XR [expr {$y+0.3}]
    R m1 0 [expr {$y-0.25}] $::W [expr {$y+0.25}]
    foreach x [list [expr {$::WSIDE/2}] [expr {$::W-$::WSIDE/2}]] { V via1 $x $y 0.6 0.3 }
}

# ===============================================================================================================
# Bottom: vss rail (Metal1 + Metal2 over a ptap strip)
# ===============================================================================================================
R m1 0 0 $W $WRAIL
R m2 0 0 $W $WRAIL
PTAP 0.5 0.45 [expr {$W-0.5}] 1.25
for {set x 1.0} {$x < $W - 1.0} {set x [expr {$x + 2.0}]} { V via1 $x 1.9 1.0 0.4 }
set yRail [expr {$WRAIL}]

# ===============================================================================================================
# R7, R8 (rsil), side by side at the centre; bottom heads to the vss rail, top heads to the t7/t8 buses
# ===============================================================================================================
set hR7 [head R7 rsil]
set pR [expr {[dpar R7 w] + 1.0}]
set yR7 [expr {$yRail + 0.6 + [bb $cR7 3]}]
set xR7 [expr {$CX - $pR / 2.0}]; set xR8 [expr {$CX + $pR / 2.0}]
foreach x [list $xR7 $xR8] {
    PLACE $cR7 $x $yR7
    set hw [expr {[dpar R7 w] / 2.0 - 0.1}]
    R m1 [expr {$x-$hw}] [expr {$yRail-0.2}] [expr {$x+$hw}] [expr {$yR7-$hR7+0.1}]
}
set yTop7 [expr {$yR7 + $hR7}]

# ===============================================================================================================
# Sinks M7/M8: two rows, pattern AA BBBB AAAA .. AA (g = 2), lower row upright, upper row mirrored
# ===============================================================================================================
set xSink [expr {$CX - $wSink / 2.0}]
set hS [bb $cS2 3]   ;# half height of a sink strip cell

# t bus pair T1 under row 1: t7 lower, t8 upper
set yT1a [expr {$yTop7 + 0.8 + $WB/2}]
set yT1b [expr {$yT1a + $PB}]
set yc1 [expr {$yT1b + $WB/2 + 0.45 + $hS}]
set yM2a [expr {$yc1 + $hS + 0.35 + $WB/2}]     ;# sp2
set yM2b [expr {$yM2a + $PB}]                   ;# sn2
set yc2 [expr {$yM2b + $WB/2 + 0.35 + $hS}]
set yT2b [expr {$yc2 + $hS + 0.45 + $WB/2}]     ;# t8 upper pair (mirrored: t8 nearer the row)
set yT2a [expr {$yT2b + $PB}]                   ;# t7

set row1 [row_place $sinkS $xSink $yc1 0]
set row2 [row_place $sinkS $xSink $yc2 v]

# wire a sink row: dir = +1 (upright: drains up, sources down) or -1 (mirrored)
proc sink_row {row yc dir ySp ySn yT7 yT8} {
    set cp $::cpS
    set xmin 1e9; set xmax -1e9
    foreach s $row {
        lassign $s dev nf xc
        if {$dev eq "D"} {
            # dummy: all terminals to the tap beside it (Metal1 over the whole cell but the vr bar's side)
            set hw [expr {$nf * $cp / 2.0 + 0.15}]
            R m1 [expr {$xc-$hw}] [expr {$yc - $dir*0.90}] [expr {$xc+$hw}] [expr {$yc + $dir*1.3}]
            continue
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set x [col_x $xc $nf $k $cp]
            if {$k % 2} {
                set yb [expr {$dev eq "A" ? $ySp : $ySn}]
            } else {
                set yb [expr {$dev eq "A" ? $yT7 : $yT8}]
            }
            R m2 [expr {$x-0.1}] [expr {$yc}] [expr {$x+0.1}] [expr {$yb + ($yb > $yc ? 0.15 : -0.15)}]
            V via2 $x $yb
        }
        set xmin [expr {min($xmin, $xc - $nf*$cp/2.0)}]
        set xmax [expr {max($xmax, $xc + $nf*$cp/2.0)}]
    }
    # vr bar: joins every real strip's gate bar on the side away from the drains, past the dummies to the left
    set yb [expr {$yc - $dir*1.22}]
    R m1 [expr {$::XL + 0.2}] [expr {$yb-0.08}] $xmax [expr {$yb+0.08}]
    return [list $xmin $xmax]
}
lassign [sink_row $row1 $yc1 1 $yM2a $yM2b $yT1a $yT1b] sx1 sx2
sink_row $row2 $yc2 -1 $yM2a $yM2b $yT2a $yT2b
# buses
set xb1 [expr {$sx1 - 0.3}]; set xb2 [expr {$sx2 + 0.3}]
foreach yb [list $yM2a $yM2b] { R m3 $xb1 [expr {$yb-$WB/2}] $xb2 [expr {$yb+$WB/2}] }
# t7 buses reach a Metal3 joiner at the left, t8 buses one at the right
set xJ7 [expr {$xSink - 1.0}]; set xJ8 [expr {$xSink + $wSink + 1.0}]
foreach yb [list $yT1a $yT2a] { R m3 [expr {$xJ7-0.3}] [expr {$yb-$WB/2}] $xb2 [expr {$yb+$WB/2}] }
foreach yb [list $yT1b $yT2b] { R m3 $xb1 [expr {$yb-$WB/2}] [expr {$xJ8+0.3}] [expr {$yb+$WB/2}] }
R m3 [expr {$xJ7-0.3}] [expr {$yT1a-$WB/2}] [expr {$xJ7+0.3}] [expr {$yT2a+$WB/2}]
R m3 [expr {$xJ8-0.3}] [expr {$yT1b-$WB/2}] [expr {$xJ8+0.3}] [expr {$yT2b+$WB/2}]
# R7 -> t7 (lower bus of T1), R8 -> t8 (upper): up from the top heads on Metal4 (clear of the source columns)
foreach {x yb} [list $xR7 $yT1a $xR8 $yT1b] {
    STACK 2 4 $x $yTop7 0.8 0.8
    R m4 [expr {$x-0.5}] [expr {$yTop7-0.45}] [expr {$x+0.5}] [expr {$yb+0.45}]
    V via3 $x $yb 0.8 0.8
}
# taps at both ends of both rows (kept clear of the vr bar), joined to the dummies beside them
foreach yc [list $yc1 $yc2] dir {1 -1} {
    set ya [expr {$yc - $dir*0.8}]; set yb [expr {$yc + $dir*1.1}]
    PTAP [expr {$xSink - 0.9}] [expr {min($ya,$yb)}] [expr {$xSink - 0.3}] [expr {max($ya,$yb)}]
    PTAP [expr {$xSink+$wSink+0.3}] [expr {min($ya,$yb)}] [expr {$xSink+$wSink+0.9}] [expr {max($ya,$yb)}]
    R m1 [expr {$xSink-0.6}] [expr {$yc-0.25}] [expr {$xSink+0.2}] [expr {$yc+0.25}]
    R m1 [expr {$xSink+$wSink-0.2}] [expr {$yc-0.25}] [expr {$xSink+$wSink+0.6}] [expr {$yc+0.25}]
}
# vr: a Metal2 riser at the left joins both vr bars; the port leaves on Metal3 at the left edge
set xVR [expr {$XL + 0.45}]
R m2 [expr {$xVR-0.2}] [expr {$yc1-1.22-0.2}] [expr {$xVR+0.2}] [expr {$yc2+1.22+0.2}]
V via1 $xVR [expr {$yc1-1.22}] 0.3 0.3
V via1 $xVR [expr {$yc2+1.22}] 0.3 0.3
set yVRp [expr {($yc1 + $yc2) / 2.0}]
V via2 $xVR $yVRp 0.3 0.3
LABEL vr m3 0 [expr {$yVRp-0.25}] [expr {$xVR+0.15}] [expr {$yVRp+0.25}]
set yTopSink [expr {$yT2a + $WB/2}]

# the taps at the row ends also reach the side rails (Metal1 at the row centre)
foreach yc [list $yc1 $yc2] {
    R m1 0 [expr {$yc-0.2}] [expr {$xSink-0.3}] [expr {$yc+0.2}]
    R m1 [expr {$xSink+$wSink+0.3}] [expr {$yc-0.2}] $W [expr {$yc+0.2}]
    V via1 [expr {$WSIDE/2}] $yc 0.6 0.2
    V via1 [expr {$W-$WSIDE/2}] $yc 0.6 0.2
}

# ===============================================================================================================
# Tap strip above the sinks (latch-up: every N+ region within 20 um of a substrate tie)
# ===============================================================================================================
set yTapS [expr {$yTopSink + 0.9}]
TAPSTRIP $yTapS

# ===============================================================================================================
# Degeneration and fine-range resistors, one band: [sp] RSW [sw] RSP [sn]   and   [xf] RSF [yf] RSG [sn]
# RSW, RSP, RSF lie on their side (terminals left and right); RSG stands (terminals top and bottom)
# ===============================================================================================================
set hRSW [head RSW rsil]; set hRSP [head RSP rppd]; set hRSF [head RSF rsil]; set hRSG [head RSG rppd]
set bandH [expr {max([dpar RSP w], max([dpar RSW w], max([dpar RSF w], 2*[bb $cRSG 3])))}]
set yBand [expr {$yTapS + 0.3 + 1.0 + $bandH / 2.0}]
# left group, ending at the centre line
set xRSPc [expr {$CX - 2.0 - [bb $cRSP 3]}]
set xRSWc [expr {$xRSPc - [bb $cRSP 3] - 1.2 - [bb $cRSW 3]}]
PLACE $cRSW $xRSWc $yBand 90
PLACE $cRSP $xRSPc $yBand 90
# sw: RSW right head to RSP left head
R m1 [expr {$xRSWc+$hRSW-0.1}] [expr {$yBand-0.2}] [expr {$xRSPc-$hRSP+0.1}] [expr {$yBand+0.2}]
set xSpS [expr {$xRSWc - $hRSW}]      ;# sp terminal
set xSnS1 [expr {$xRSPc + $hRSP}]     ;# sn terminal
# right group, from the centre line
set xRSFc [expr {$CX + 2.0 + [bb $cRSF 3]}]
set xRSGc [expr {$xRSFc + [bb $cRSF 3] + 1.2 - [bb $cRSG 0]}]
PLACE $cRSF $xRSFc $yBand 90
PLACE $cRSG $xRSGc $yBand
set xXfS [expr {$xRSFc - $hRSF}]      ;# xf terminal
# yf: RSF right head to RSG top head
R m1 [expr {$xRSFc+$hRSF-0.1}] [expr {$yBand-0.2}] [expr {$xRSFc+$hRSF+0.25}] [expr {$yBand+$hRSG+0.1}]
R m1 [expr {$xRSFc+$hRSF-0.1}] [expr {$yBand+$hRSG-0.1}] [expr {$xRSGc}] [expr {$yBand+$hRSG+0.1}]
set ySnS2 [expr {$yBand - $hRSG}]     ;# sn terminal of RSG (bottom head)
set yTopBand [expr {$yBand + $bandH / 2.0}]

# ===============================================================================================================
# xf bus, then the MSW row (drains up to sp, sources down to xf; gate bar on top = range)
# ===============================================================================================================
set yXf [expr {$yTopBand + 0.8}]
set hW [bb $cW 3]
set ycW [expr {$yXf + $WS/2 + 0.45 + $hW}]
set xW0 [expr {$CX - $wWrow / 2.0}]
set ySpW [expr {$ycW + $hW + 0.45 + $WS/2}]    ;# MSW's own sp bus (its drains), strapped to sp
set yTapW [expr {$ySpW + $WS/2 + 0.7}]
set ySp [expr {$yTapW + 0.3 + 0.45 + $WB/2}]
set ySn [expr {$ySp + $PB}]
set wx1 1e9; set wx2 -1e9
for {set i 0} {$i < $nW} {incr i} {
    set xc [expr {$xW0 + $wWcell/2.0 + $i * ($wWcell + 1.0)}]
    PLACE $cW $xc $ycW
    for {set k 0} {$k <= $nfW} {incr k} {
        set x [col_x $xc $nfW $k $cpW]
        if {$k % 2} {
            R m2 [expr {$x-0.1}] $ycW [expr {$x+0.1}] [expr {$ySpW+0.15}]
            V via2 $x $ySpW
        } else {
            R m2 [expr {$x-0.1}] $ycW [expr {$x+0.1}] [expr {$yXf-0.15}]
            V via2 $x $yXf
        }
    }
    set wx1 [expr {min($wx1, $xc - $nfW*$cpW/2.0)}]
    set wx2 [expr {max($wx2, $xc + $nfW*$cpW/2.0)}]
}
# range: the top gate bars joined and taken to the left
R m1 [expr {$XL + 0.2}] [expr {$ycW+1.14}] $wx2 [expr {$ycW+1.30}]
set xRG [expr {$XL + 0.45}]
V via1 $xRG [expr {$ycW+1.22}] 0.3 0.3
V via2 $xRG [expr {$ycW+1.22}] 0.3 0.3
LABEL range m3 0 [expr {$ycW+1.22-0.25}] [expr {$xRG+0.15}] [expr {$ycW+1.22+0.25}]
# the bottom gate bars joined too (both sides of every finger are contacted)
R m1 [expr {$wx1}] [expr {$ycW-1.30}] $wx2 [expr {$ycW-1.14}]
# xf bus, over the band's xf terminal
R m3 [expr {min($wx1, $xXfS) - 0.3}] [expr {$yXf-$WS/2}] [expr {$wx2 + 0.3}] [expr {$yXf+$WS/2}]
R m3 [expr {$wx1 - 0.3}] [expr {$ySpW-$WS/2}] [expr {$wx2 + 0.3}] [expr {$ySpW+$WS/2}]
STACK 2 3 $xXfS $yBand
R m3 [expr {$xXfS-0.2}] [expr {$yBand}] [expr {$xXfS+0.2}] [expr {$yXf}]
# tap strip between MSW and the sp/sn buses
TAPSTRIP $yTapW

# ===============================================================================================================
# MA/MB row: pattern A BB AA .. BB A (g = 1), a dummy at each end; gate bus gp above, gn below
# ===============================================================================================================
set xPair [expr {$CX - $wPair / 2.0}]
set hP [bb $cP2 3]
set yGn [expr {$ySn + $WB/2 + 0.45 + 0.15}]
set ycP [expr {$yGn + 0.15 + 0.25 + $hP}]
set yGp [expr {$ycP + $hP + 0.25 + 0.15}]
set yOp [expr {$yGp + 0.15 + 0.45 + $WB/2}]    ;# outp (nearer the row)
# outn 2.5 um above outp (not 0.5): the two anti-phase buses side by side along the row coupled 6.1 fF, which loads
# each output twice over (extracted core, tt: wide bandwidth 1211 MHz, and 1278 MHz with that capacitance taken out
# of the netlist); 2.5 um leaves 3.6 fF (A's drain columns still cross the outp bus) and gave 1233 MHz
set yOn [expr {$yOp + $PB + 2.0}]               ;# outn
set prow [row_place $pairS $xPair $ycP 0]
set px1 1e9; set px2 -1e9
foreach s $prow {
    lassign $s dev nf xc
    if {$dev eq "D"} {
        set hw [expr {$nf * $cpP / 2.0 + 0.15}]
        R m1 [expr {$xc-$hw}] [expr {$ycP-1.3}] [expr {$xc+$hw}] [expr {$ycP+1.3}]
        continue
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [col_x $xc $nf $k $cpP]
        if {$k % 2} { set yb [expr {$dev eq "A" ? $yOn : $yOp}] } else { set yb [expr {$dev eq "A" ? $ySp : $ySn}] }
        R m2 [expr {$x-0.1}] $ycP [expr {$x+0.1}] [expr {$yb + ($yb > $ycP ? 0.15 : -0.15)}]
        V via2 $x $yb
    }
    # a single finger's gate bars are short: widen them to Metal1's minimum area
    if {$nf == 1} {
        R m1 [expr {$xc-0.3}] [expr {$ycP+1.14}] [expr {$xc+0.3}] [expr {$ycP+1.30}]
        R m1 [expr {$xc-0.3}] [expr {$ycP-1.30}] [expr {$xc+0.3}] [expr {$ycP-1.14}]
    }
    # gate: A from its top bar up to gp, B from its bottom bar down to gn
    if {$dev eq "A"} {
        R m1 [expr {$xc-0.1}] [expr {$ycP+1.14}] [expr {$xc+0.1}] $yGp
    } else {
        R m1 [expr {$xc-0.1}] [expr {$ycP-1.14}] [expr {$xc+0.1}] $yGn
    }
    set px1 [expr {min($px1, $xc - $nf*$cpP/2.0)}]
    set px2 [expr {max($px2, $xc + $nf*$cpP/2.0)}]
}
# dummies' taps and their ties to the side rails
foreach {xa xb} [list [expr {$xPair - 0.9}] [expr {$xPair - 0.3}] [expr {$xPair+$wPair+0.3}] [expr {$xPair+$wPair+0.9}]] {
    PTAP $xa [expr {$ycP - $hP + 0.2}] $xb [expr {$ycP + $hP - 0.2}]
}
R m1 [expr {$xPair-0.9}] [expr {$ycP-1.2}] [expr {$xPair+0.2}] [expr {$ycP+1.2}]
R m1 [expr {$xPair+$wPair-0.2}] [expr {$ycP-1.2}] [expr {$xPair+$wPair+0.9}] [expr {$ycP+1.2}]
R m1 0 [expr {$ycP-0.2}] $xPair [expr {$ycP+0.2}]
R m1 [expr {$xPair+$wPair}] [expr {$ycP-0.2}] $W [expr {$ycP+0.2}]
V via1 [expr {$WSIDE/2}] $ycP 0.6 0.2
V via1 [expr {$W-$WSIDE/2}] $ycP 0.6 0.2
# gate buses: gp to a riser at the left, gn to a riser at the right
set xGp [expr {$XL + 0.6}]; set xGn [expr {$W - $xGp}]   ;# the gate risers; each chain's first unit stands on one
R m1 [expr {$xGp-0.3}] [expr {$yGp-0.15}] $px2 [expr {$yGp+0.15}]
R m1 $px1 [expr {$yGn-0.15}] [expr {$xGn+0.3}] [expr {$yGn+0.15}]
STACK 1 4 $xGp $yGp
STACK 1 4 $xGn $yGn
# sp/sn buses, across MSW and the pair row
set bx1 [expr {min($px1, $wx1) - 0.3}]; set bx2 [expr {max($px2, $wx2) + 0.3}]
R m3 $bx1 [expr {$ySp-$WB/2}] $bx2 [expr {$ySp+$WB/2}]
R m3 $bx1 [expr {$ySn-$WB/2}] $bx2 [expr {$ySn+$WB/2}]
# outputs: the outp and outn buses over the row (they carry the branch current), continued side by side and of
# equal length to the right, 0.5 um wide (signal only), ending short of the gn riser so that no gate wire
# crosses an output; the ports are their ends
set xOut [expr {$xGn - 1.0}]
R m3 [expr {$px1-0.3}] [expr {$yOp-$WB/2}] [expr {$px2+0.3}] [expr {$yOp+$WB/2}]
R m3 [expr {$px1-0.3}] [expr {$yOn-$WB/2}] [expr {$px2+0.3}] [expr {$yOn+$WB/2}]
R m3 $px2 [expr {$yOp-0.25}] $xOut [expr {$yOp+0.25}]
R m3 $px2 [expr {$yOn-0.25}] $xOut [expr {$yOn+0.25}]
LABEL outp m3 [expr {$xOut-1.0}] [expr {$yOp-0.25}] $xOut [expr {$yOp+0.25}]
LABEL outn m3 [expr {$xOut-1.0}] [expr {$yOn-0.25}] $xOut [expr {$yOn+0.25}]

# ===============================================================================================================
# sp/sn straps (Metal4) from the main buses down to the sinks' sp2/sn2 and the band's terminals
# ===============================================================================================================
# They carry the sinks' DC current (up to 1 mA a side) between the pair's sources and the sinks' drains: four
# 1 um straps a net, each with a 2 x 2 via3 array at both ends. The band's terminals fix three of them (sp at
# RSW's sp terminal, sn at RSP's and RSG's sn terminals); the others go at the mirror images of those, then at
# CX +- 16, 8, 24 .. um, net by net in turn. Every strap, fixed or not, keeps 1.6 um (0.6 um of Metal4) from every
# other one, whatever its net: two straps of different nets closer than that would overlap and short sp to sn.
proc strap {x yTop yBot} { R m4 [expr {$x-0.5}] $yBot [expr {$x+0.5}] $yTop }
# a strap must land on every bus it joins: sp/sn, spW (sp only) and sp2/sn2
set sx1s [expr {max($bx1, $xb1) + 0.8}]; set sx2s [expr {min($bx2, $xb2) - 0.8}]
set sx1p [expr {max($sx1s, $wx1 - 0.3 + 0.8)}]; set sx2p [expr {min($sx2s, $wx2 + 0.3 - 0.8)}]
proc strap_fits {net x} {
    if {$net eq "sp"} { return [expr {$x >= $::sx1p && $x <= $::sx2p}] }
    return [expr {$x >= $::sx1s && $x <= $::sx2s}]
}
proc strap_clear {x} {
    foreach k [concat $::keptSp $::keptSn] { if {abs($k - $x) < 1.6} { return 0 } }
    return 1
}
set keptSp {}; set keptSn {}
foreach x [list $xSpS $xSnS1 $xRSGc] net {sp sn sn} {
    if {![strap_fits $net $x] || ![strap_clear $x]} {
        error "the $net strap at the band terminal x = $x um is off its buses or within 1.6 um of another strap"
    }
    if {$net eq "sp"} { lappend keptSp $x } else { lappend keptSn $x }
}
set optSp [list [expr {2*$CX - $xSpS}]]
set optSn [list [expr {2*$CX - $xSnS1}] [expr {2*$CX - $xRSGc}]]
foreach d {16 8 24 12 20 4 28 32} { foreach x [list [expr {$CX - $d}] [expr {$CX + $d}]] { lappend optSp $x; lappend optSn $x } }
set NSTRAP 4
# take the next candidate of one net's list that fits and is clear of every strap kept so far
proc strap_next {net} {
    upvar #0 kept[string totitle $net] kept opt[string totitle $net] opt
    while {[llength $kept] < $::NSTRAP && [llength $opt]} {
        set x [lindex $opt 0]; set opt [lrange $opt 1 end]
        if {[strap_fits $net $x] && [strap_clear $x]} { lappend kept $x; return }
    }
    set opt {}
}
while {[llength $optSp] || [llength $optSn]} { strap_next sp; strap_next sn }
if {[llength $keptSp] < 2 || [llength $keptSn] < 2} { error "room for [llength $keptSp] sp and [llength $keptSn] sn straps only" }
foreach x $keptSp {
    strap $x [expr {$ySp+0.45}] [expr {$yM2a-0.45}]
    V via3 $x $ySp 0.8 0.8
    V via3 $x $ySpW 0.8 0.3
    V via3 $x $yM2a 0.8 0.8
}
foreach x $keptSn {
    strap $x [expr {$ySn+0.45}] [expr {$yM2b-0.45}]
    V via3 $x $ySn 0.8 0.8
    V via3 $x $yM2b 0.8 0.8
}
# band terminals onto the straps
STACK 2 4 $xSpS $yBand
STACK 2 4 $xSnS1 $yBand
STACK 2 4 $xRSGc $ySnS2

# ===============================================================================================================
# Loads: RE1 RE2 (rppd) side by side, RD1 RD2 (rsil) above them on the same pitch; vdd rail on top
# ===============================================================================================================
set pL [expr {max([dpar RE1 w], [dpar RD1 w]) + 0.9}]
set xL1 [expr {$CX - $pL / 2.0}]; set xL2 [expr {$CX + $pL / 2.0}]
set hRE [head RE1 rppd]; set hRD [head RD1 rsil]
set yRE [expr {$yOn + $WB/2 + 0.6 + [bb $cRE 3]}]
set yRD [expr {$yRE + [bb $cRE 3] + 0.9 + [bb $cRD 3]}]
set yVdd [expr {$yRD + [bb $cRD 3] + 0.5}]
foreach x [list $xL1 $xL2] yo [list $yOn $yOp] {
    PLACE $cRE $x $yRE
    PLACE $cRD $x $yRD
    # RE bottom head down to its output bus on Metal4 (clear of the drain columns below)
    STACK 2 4 $x [expr {$yRE-$hRE}] 0.8 0.8
    R m4 [expr {$x-0.5}] [expr {$yo-0.45}] [expr {$x+0.5}] [expr {$yRE-$hRE+0.45}]
    V via3 $x $yo 0.8 0.8
    # RD bottom head to RE top head (hn, hp)
    R m2 [expr {$x-0.5}] [expr {$yRE+$hRE-0.1}] [expr {$x+0.5}] [expr {$yRD-$hRD+0.1}]
    # RD top head into the vdd rail
    R m2 [expr {$x-0.5}] [expr {$yRD+$hRD-0.1}] [expr {$x+0.5}] [expr {$yVdd+0.1}]
}
R m1 0 $yVdd $W [expr {$yVdd + $WRAIL}]
R m2 0 $yVdd $W [expr {$yVdd + $WRAIL}]
for {set x 1.0} {$x < $W - 1.0} {set x [expr {$x + 2.0}]} { V via1 $x [expr {$yVdd + $WRAIL/2}] 1.0 0.4 }
LABEL vdd m2 0 $yVdd 2.0 [expr {$yVdd + $WRAIL}]
LABEL vss m2 0 0 2.0 $WRAIL
# vss side rails (Metal2) from the bottom rail up to the pair row's taps
R m2 0 0 $WSIDE [expr {$ycP+0.6}]
R m2 [expr {$W-$WSIDE}] 0 $W [expr {$ycP+0.6}]

# ===============================================================================================================
# The gate chains under the caps: the gp chain's units from the gp riser rightward, the gn chain's mirrored from the
# gn riser leftward, so their gate ends are 80 um apart and their vg2 ends (AC ground) face each other. All bottom
# heads on one line; unit i joins unit i+1 by Metal2 at the top for even i and at the bottom for odd i, so each
# segment (an even number of units) enters and leaves at the bottom. The last unit's bottom head is vg2.
# ===============================================================================================================
set yHb [expr {$yVdd + $WRAIL + 2.6}]        ;# bottom head centres
proc uy {u} { return [expr {$::yHb + $u / 2.0 + 0.28}] }   ;# centre of a unit of length u
proc ht {u} { return [expr {$::yHb + $u + 0.56}] }         ;# its top head centre
set xP {}; set xN {}
for {set i 0} {$i < $nU} {incr i} {
    lappend xP [expr {$xGp + $i * $pU}]
    lappend xN [expr {$xGn - $i * $pU}]
}
foreach xs [list $xP $xN] {
    foreach x $xs u $UNITS { PLACE [dict get $cRH $u] $x [uy $u] }
    for {set i 0} {$i < $nU - 1} {incr i} {
        set xa [lindex $xs $i]; set xb [lindex $xs [expr {$i + 1}]]
        if {$xa > $xb} { lassign [list $xb $xa] xa xb }
        set yh [expr {$i % 2 ? $yHb : [ht [lindex $UNITS $i]]}]
        if {!($i % 2) && [lindex $UNITS $i] != [lindex $UNITS [expr {$i + 1}]]} { error "unit $i and [expr {$i+1}] differ" }
        V via1 $xa $yh 0.2 0.2; V via1 $xb $yh 0.2 0.2
        R m2 [expr {$xa-0.15}] [expr {$yh-0.15}] [expr {$xb+0.15}] [expr {$yh+0.15}]
    }
}
# vg2: both chains' last units down onto a Metal3 bus to the west edge
set yVg2 [expr {$yHb - 1.1}]
set xPe [lindex $xP end]; set xNe [lindex $xN end]
foreach x [list $xPe $xNe] {
    V via1 $x $yHb
    R m2 [expr {$x-0.15}] $yHb [expr {$x+0.15}] $yVg2
    V via2 $x $yVg2 0.3 0.3
}
R m3 0 [expr {$yVg2-0.2}] [expr {$xNe+0.2}] [expr {$yVg2+0.2}]
LABEL vg2 m3 0 [expr {$yVg2-0.2}] 1.0 [expr {$yVg2+0.2}]
# gp, gn: the first units' bottom heads stand on the risers (Metal4, down to the pair row's gate buses)
STACK 1 4 $xGp $yHb
STACK 1 4 $xGn $yHb

# ===============================================================================================================
# Caps on top: CC1 (inp, gp) left, CC2 (inn, gn) right; top plates (TopMetal1) are the ports inp and inn
# ===============================================================================================================
set yArrayTop [expr {[ht $lUmax] + 0.45}]
set yCap [expr {max($yVdd + $WRAIL + 3.5, $yArrayTop - $capH) - [bb $cCC 1]}]
set xC1 [expr {$capW / 2.0}]; set xC2 [expr {$W - $capW / 2.0}]
PLACE $cCC $xC1 $yCap
PLACE $cCC $xC2 $yCap
set yCapB [expr {$yCap + [bb $cCC 1]}]
# bottom-plate (Metal5) tabs down to the gp/gn risers
foreach x [list $xGp $xGn] {
    R m5 [expr {$x-0.6}] [expr {$yCapB - 1.8}] [expr {$x+0.6}] [expr {$yCapB + 0.5}]
    V via4 $x [expr {$yCapB - 1.2}] 0.3 0.3
    R m4 [expr {$x-0.3}] [expr {min($yGp,$yGn) - 0.2}] [expr {$x+0.3}] [expr {$yCapB - 0.9}]
}
set yCapT [expr {$yCap + [bb $cCC 3]}]
LABEL inp m6 [expr {$xC1-2}] [expr {$yCap-2}] [expr {$xC1+2}] [expr {$yCap+2}]
LABEL inn m6 [expr {$xC2-2}] [expr {$yCap-2}] [expr {$xC2+2}] [expr {$yCap+2}]

# ===============================================================================================================
# Layers that Magic leaves out of its GDS for rppd and rhigh (EXTBlock 111/0; nSD 7/0 on rhigh), written as a
# small GDS cell read back with 'gds readonly true' (kept verbatim); each covers the resistor's pSD.
# ===============================================================================================================
set MK {}
proc nm {v} { return [expr {5 * int(round($v * 200.0))}] }   ;# nm, on the 5 nm grid
proc mark {lay x1 y1 x2 y2} { lappend ::MK [list $lay 0 [nm $x1] [nm $y1] [nm $x2] [nm $y2]] }
proc mark_res {c x y {orient 0}} {   ;# pSD of a placed rppd: its poly grown by 0.18
    lassign [dict get $::BBOX $c] x1 y1 x2 y2
    if {$orient eq "90"} { lassign [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] x1 y1 x2 y2 }
    mark 111 [expr {$x+$x1-0.18}] [expr {$y+$y1-0.18}] [expr {$x+$x2+0.18}] [expr {$y+$y2+0.18}]
}
foreach x [list $xL1 $xL2] { mark_res $cRE $x $yRE }
mark_res $cRSP $xRSPc $yBand 90
mark_res $cRSG $xRSGc $yBand
# the chains: one set of marks for each run of equal units, 0.18 beyond the units' cells, joined at the midpoints
# between neighbouring runs (a stair, lowest at the gate end); the salicide blocks merged over the bodies only
foreach xs [list $xP $xN] {
    set i 0
    while {$i < $nU} {
        set u [lindex $UNITS $i]; set j $i
        while {$j + 1 < $nU && [lindex $UNITS [expr {$j + 1}]] == $u} { incr j }
        set xa [lindex $xs $i]; set xb [lindex $xs $j]; set sg [expr {$xb >= $xa ? 1 : -1}]
        set xo [expr {$xa - $sg * ($wRC/2 + 0.18)}]
        set xi [expr {$j + 1 < $nU ? $xb + $sg * $pU / 2.0 : $xb + $sg * ($wRC/2 + 0.18)}]
        if {$i > 0} { set xo [expr {$xa - $sg * $pU / 2.0}] }
        set y1 [expr {$yHb - 0.15 - 0.18}]; set y2 [expr {[ht $u] + 0.15 + 0.18}]
        foreach lay {111 7 14} { mark $lay [expr {min($xo,$xi)}] $y1 [expr {max($xo,$xi)}] $y2 }
        set so [expr {$i > 0 ? $xo : $xa - $sg * ($wRC/2 + 0.2)}]
        set si [expr {$j + 1 < $nU ? $xi : $xb + $sg * ($wRC/2 + 0.2)}]
        mark 28 [expr {min($so,$si)}] [expr {$yHb + 0.28}] [expr {max($so,$si)}] [expr {$yHb + 0.28 + $u}]
        set i [expr {$j + 1}]
    }
}

proc gds_rec {fh type data} {
    puts -nonewline $fh [binary format SS [expr {[string length $data] + 4}] $type]
    puts -nonewline $fh $data
}
proc gds_str {s} { if {[string length $s] % 2} { append s "\0" }; return $s }
proc write_marker_gds {file cell rects} {
    set fh [open $file wb]
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    gds_rec $fh 0x0002 [binary format S 600]
    gds_rec $fh 0x0102 $date
    gds_rec $fh 0x0206 [gds_str MARKERS]
    gds_rec $fh 0x0305 [binary decode hex 3E4189374BC6A7EF3944B82FA09B5A51]   ;# 1e-3 um, 1e-9 m
    gds_rec $fh 0x0502 $date
    gds_rec $fh 0x0606 [gds_str $cell]
    foreach r $rects {
        lassign $r lay dt x1 y1 x2 y2
        gds_rec $fh 0x0800 ""
        gds_rec $fh 0x0D02 [binary format S $lay]
        gds_rec $fh 0x0E02 [binary format S $dt]
        gds_rec $fh 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        gds_rec $fh 0x1100 ""
    }
    gds_rec $fh 0x0700 ""
    gds_rec $fh 0x0400 ""
    close $fh
}
set mkcell ${TOP}_implants
write_marker_gds $OUTDIR/$mkcell.gds $mkcell $MK
gds readonly true
gds read $OUTDIR/$mkcell.gds
load $TOP
box values 0 0 0 0
getcell $mkcell

# ---------------------------------------------------------------------------------------------------------------
select top cell
puts "culdi_range: [format %.2f $W] x [format %.2f [expr {$yCapT}]] um, MA/MB row [format %.1f $wPair] um,\
 sinks [format %.1f $wSink] um, MSW $nW x $nfW fingers, gate chains of $nU units ([join $UNITS {, }] um)"
gds write $OUTDIR/$TOP.gds
# Magic notes CIF trouble (e.g. a via with no room for a cut) as feedback: then the GDS is not the drawing
if {[feedback count] > 0} {
    puts stderr "culdi_range: Magic reported [feedback count] problem(s) while writing the GDS; none written"
    file delete $OUTDIR/$TOP.gds
    exit 1
}
quit -noprompt
