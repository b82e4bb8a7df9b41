# culdi_drv layout: the source-follower output driver onto the 50 ohm test pin.
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/culdi_drv.tcl
# Writes build/layout/culdi_drv.gds (and its rhigh implant marks, build/layout/culdi_drv_rhmark.gds). Every device
# comes from the kit's Magic generators (magic::gencell, sg13g2::*_draw); the wiring is painted here. Sizes are read
# from build/spice/culdi_drv.spice (the netlist of xschem/culdi_drv.sch) each run, so a resize needs only a rerun.
#
# Floorplan (x east, y north; the pad side is east):
#   T, the transistor block (east): two rows mirrored about the out bus, each [dummy | MF | MS | dummy], the follower's
#     fingers beside its sink's; the out bus (Metal2) runs between the rows straight to the east edge. Outer buses:
#     vdd over MF, vss over MS. MF's gate stack is at the west end (facing RF1), MS's at the east end (over CS, RS1).
#   below T: CS next to gs (inn leaves it to the south edge), RS1 (the sink's first bias segment), then CP (gs to vss)
#     under the follower's half, its top plate joined to CS's on TopMetal1, its bottom plate onto the vss rail.
#   above T: CF (its top plate is gf, straight above MF's gate stack); inp leaves its bottom plate to the north edge.
#   west block: the bias chains as rhigh arrays in one row, bottom-aligned: the RF chain from RF1, then the RS chain
#     from RS2, east to west (vg3 at the west edge); segments of one unit length share an array. Each array is one gencell of equal straight units
#     (its guard ring is a substrate tap), joined in series by Metal2 jumpers at alternate ends: a serpentine of
#     straight units, with no bends for LVS to misread; LVS merges the series units. Links run on Metal3 below.
# Currents (schematic operating point, benches/drv_block.sp): 3.8 to 4.3 mA DC through MF and MS over the corners;
# at full scale (100 mV at the 50 ohm, +-2 mA) the follower peaks at 4.9 mA and the sink at 5.3 mA (tt). Metal at
# 1 mA per um (the Metal1 figure; Metal2-4 are thicker): out bus 6 um of Metal2; each row's vdd or vss bus 3 um of
# Metal2 (half a device's current); the vdd strap 3 um of Metal2; the vss buses joined by 2 x 2 um of Metal3.
# The vss rail under the west block and the rings carry no DC current.
# Parasitics: the source/drain contact columns cover half the finger width (diffcov 50): the contact-to-gate fringe
# is most of gs's and gf's wiring capacitance, and gs's costs gain (A3 falls 0.6 % per 4 fF there).

set root [file dirname [file dirname [file normalize [info script]]]]
set cellname culdi_drv
set netlist $root/build/spice/culdi_drv.spice
set outdir $root/build/layout
file mkdir $outdir
units microns
drc off
snap internal

# ---------------------------------------------------------------------------------------------------------------
# The netlist: each X line by instance name -> {nets ...} and its parameters in um (w, l) or plain numbers.
proc num {v} {
    set v [string tolower $v]
    foreach {s f} {meg 1e6 u 1e-6 n 1e-9 p 1e-12 f 1e-15 m 1e-3 k 1e3} {
        if {[regexp "^(\[-+0-9.e]+)$s\$" $v -> x]} { return [expr {$x * $f}] }
    }
    return [expr {double($v)}]
}
set fh [open $netlist r]
set text [read $fh]
close $fh
regsub -all {\n\+} $text { } text
array set dev {}
foreach line [split $text \n] {
    if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} { continue }
    set nets {}
    set pars {}
    foreach word $rest {
        if {[regexp {^(\w+)=(\S+)$} $word -> k v]} { dict set pars [string tolower $k] [num $v] } else { lappend nets $word }
    }
    set dev([string toupper $name]) [list $nets $pars]
}
foreach need {MF MS CF CS CP RF1 RS1} {
    if {![info exists dev($need)]} { error "culdi_drv.tcl: X$need is not in $netlist" }
}
# The bias chains' segments in order from the gate: RF1, RF2, ... and RS1, RS2, ... (as many as the netlist has).
proc segments {pre} {
    set out {}
    for {set i 1} {[info exists ::dev($pre$i)]} {incr i} { lappend out $pre$i }
    return $out
}
set segRF [segments RF]
set segRS [segments RS]
if {[llength $segRS] < 2} { error "culdi_drv.tcl: the RS chain needs two or more segments (RS1 sits under the sink)" }
proc par {name key} { return [dict get [lindex $::dev($name) 1] $key] }
proc um {name key} { return [expr {[par $name $key] * 1e6}] }

# ---------------------------------------------------------------------------------------------------------------
# Drawing helpers (coordinates in um, snapped to the 5 nm grid).
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
# A via of the kit's Magic tech over a box (the cut array comes from the kit's cifoutput; enclosures from the
# kit's sg13g2::viaN_draw).
proc via {n x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    units internal    ;# the kit's via procs measure the box in internal units
    sg13g2::via${n}_draw
    units microns
}
# A stack of vias from metal a to metal b (a < b <= 5) centred at (x, y), each cut region s um square.
proc stack {a b x y {s 0.4}} {
    set h [expr {$s / 2.0}]
    for {set n $a} {$n < $b} {incr n} { via $n [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
}
# A substrate tap strip (the kit's sg13g2::subconn_draw: pSD diffusion, contacts, Metal1) over a box.
proc tap {x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    sg13g2::subconn_draw
}
proc label_on {text layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    label $text c $layer
}
# Place a gencell so that its bounding box's lower left lands at (x, y); returns its bbox.
proc placed {inst x y} {
    select cell $inst
    move to [g $x] [g $y]
    select cell $inst
    set b [box values]
    select clear
    return $b
}

cellname rename (UNNAMED) $cellname
load $cellname
box values 0 0 0 0

# ---------------------------------------------------------------------------------------------------------------
# Transistor rows. The kit's nMOS generator, guard off (the block's own tap ring replaces it), conn_gates on: one
# Metal1 gate bar on the outer side of each row; source/drain stripes get Via1 and a Metal2 stripe each.
# Geometry of the generator (sg13g2 ruleset): finger pitch l + 2 x 0.19; the bbox is the diffusion in x
# (end contacts 0.15 inside each end); in y it is the diffusion plus 0.37 on the gate-contact side (gate contact
# centre 0.22 out, 0.16 tall Metal1 bar) and 0.18 (poly end cap) on the other.
set wF [expr {[um MF w] / [par MF ng]}]
set wS [expr {[um MS w] / [par MS ng]}]
set lF [um MF l]
set lS [um MS l]
if {abs($wF - $wS) > 1e-6} { error "culdi_drv.tcl: MF and MS fingers differ in width ($wF, $wS): the rows assume one width" }
set wf $wF
set ngF [expr {int([par MF ng])}]
set ngS [expr {int([par MS ng])}]
# Two rows mirrored about the out bus, each with half of each device's fingers (even finger counts keep both end
# diffusions on the outer bus, vdd for MF and vss for MS, and the inner ones on out).
set nF1 [expr {int(ceil($ngF / 2.0))}]; set nF2 [expr {$ngF - $nF1}]
set nS1 [expr {int(ceil($ngS / 2.0))}]; set nS2 [expr {$ngS - $nS1}]
set pF [expr {$lF + 0.38}]
set pS [expr {$lS + 0.38}]
proc rowwidth {n p} { return [expr {$n * $p + 0.30}] }
set wdum [rowwidth 1 $pF]

# T block, local coordinates from its lower-left (ring outer corner).
set Wb   3.0     ;# outer vdd/vss bus per row (half of the device's current, 2.7 mA peak)
set Wo   6.0     ;# out bus (MF to MS DC current plus the pad's signal current)
set go   0.90    ;# diffusion edge to outer bus: room for the gate bar and the gate stacks' pads (Metal2 0.21 apart)
set gi   0.50    ;# diffusion edge to out bus
set ring 0.30    ;# tap strip (contact region) width
set dd   0.21    ;# diffusion to diffusion between a row's devices (Act.b); a dummy gate lands at 2 pitches
set stk  0.80    ;# gate stack column width
set gstk 0.40    ;# spacing around the gate stack column
set diffcov 50   ;# contact columns over half the finger width: half the contact-to-gate fringe

# y: ring bottom, bus, row2, out bus, row1, bus, ring top
set yB2b  [expr {$ring + 0.35}]
set yB2t  [expr {$yB2b + $Wb}]
set y2b   [expr {$yB2t + $go}]
set y2t   [expr {$y2b + $wf}]
set yOb   [expr {$y2t + $gi}]
set yOt   [expr {$yOb + $Wo}]
set y1b   [expr {$yOt + $gi}]
set y1t   [expr {$y1b + $wf}]
set yB1b  [expr {$y1t + $go}]
set yB1t  [expr {$yB1b + $Wb}]
set yR1   [expr {$yB1t + 0.35}]
set Th    [expr {$yR1 + $ring}]

# x: ring | gf stack | dummy | MF | MS | dummy | gs stack | ring. The follower's gate (driven by CF's 2.4 pF) faces
# the bias chains' west block; the sink's gate (CS is small, so its parasitics cost gain) faces CS and RS1 below it.
set xStkF [expr {$ring + 0.07 + $gstk}]
set xD1   [expr {$xStkF + $stk + $gstk + 0.1}]
set xMF   [expr {$xD1 + $wdum + $dd}]
set wMF   [expr {max([rowwidth $nF1 $pF], [rowwidth $nF2 $pF])}]
set xMS   [expr {$xMF + $wMF + $dd}]
set wMS   [expr {max([rowwidth $nS1 $pS], [rowwidth $nS2 $pS])}]
set xD2   [expr {$xMS + $wMS + $dd}]
set xStkS [expr {$xD2 + $wdum + $gstk + 0.1}]
set xRr   [expr {$xStkS + $stk + $gstk + 0.07}]
set Tw    [expr {$xRr + $ring}]

# ---------------------------------------------------------------------------------------------------------------
# The bias chains: rhigh arrays of equal straight units.
set rh_w   [um RF1 w]
set Hmax   100.0      ;# longest straight unit: the bias chains' rows stay 100 um tall
set rpitch [expr {$rh_w + 0.48}]    ;# the kit's rhigh array pitch (w + 0.48)
set rmarg  0.71       ;# body edge to the guard ring's outer diffusion edge
set rend   1.14       ;# body end to the guard ring's outer diffusion edge
set rgap   0.30       ;# between neighbouring arrays' ring diffusions

# Units of a segment: an even count (both chain ends on one side), each at most Hmax long, on the 10 nm grid.
proc rh_units {L} {
    set n [expr {int(ceil($L / $::Hmax - 1e-9))}]
    if {$n < 2} { set n 2 }
    if {$n % 2} { incr n }
    while {abs(round($L / $n / 0.01) * 0.01 * $n - $L) > 1e-3 * $L} { incr n 2 }
    return [list $n [expr {round($L / $n / 0.01) * 0.01}]]
}
# Consecutive segments of a chain with one unit length share an array (LVS merges the series units).
proc groups {names} {
    set out {}
    foreach nm $names {
        if {abs([um $nm w] - $::rh_w) > 1e-6} { error "culdi_drv.tcl: $nm is not $::rh_w um wide" }
        lassign [rh_units [um $nm l]] n u
        if {[llength $out] && [lindex $out end 1] == $u} {
            lset out end 0 [expr {[lindex $out end 0] + $n}]
            lset out end 2 [concat [lindex $out end 2] $nm]
        } else {
            lappend out [list $n $u $nm]
        }
    }
    return $out
}
proc awidth {n} { return [expr {($n - 1) * $::rpitch + $::rh_w + 2 * $::rmarg}] }

# One array: ring diffusion's west edge at x1, bodies from yb to yb + u. The chain's two ends (the first and the
# last unit) are at the side 'ends' (bottom or top); Metal2 jumpers join units 0-1, 2-3, ... at the other side and
# 1-2, 3-4, ... at this one. Returns the unit centres, west to east, and the y of the end pads' centre.
set marks {}
proc rarray {inst n u x1 yb ends} {
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh $inst w $::rh_w l $u nx $n m 1 bar 0 guard 1 doports 0
    # the gencell's bbox reaches 0.31 beyond its ring diffusion
    placed $inst [expr {$x1 - 0.31}] [expr {$yb - $::rend - 0.31}]
    set xc {}
    for {set k 0} {$k < $n} {incr k} { lappend xc [expr {$x1 + $::rmarg + $::rh_w / 2.0 + $k * $::rpitch}] }
    # head pads (Metal2 from the generator): 0.055 to 0.425 beyond each body end
    set top [list [expr {$yb + $u + 0.055}] [expr {$yb + $u + 0.425}]]
    set bot [list [expr {$yb - 0.425}] [expr {$yb - 0.055}]]
    if {$ends eq "bottom"} { set far $top; set near $bot } else { set far $bot; set near $top }
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [expr {[lindex $xc $k] - 0.18}]; set xb [expr {[lindex $xc [expr {$k + 1}]] + 0.18}]
        if {$k % 2 == 0} { rect m2 $xa [lindex $far 0] $xb [lindex $far 1] } else { rect m2 $xa [lindex $near 0] $xb [lindex $near 1] }
    }
    # rhigh implant marks: nSD (7/0) and EXTBlock (111/0) over bodies and heads, 0.18 beyond (as the kit's PCell)
    set mx1 [expr {[lindex $xc 0] - $::rh_w / 2.0 - 0.18}]; set mx2 [expr {[lindex $xc end] + $::rh_w / 2.0 + 0.18}]
    set my1 [expr {$yb - 0.43 - 0.18}];                     set my2 [expr {$yb + $u + 0.43 + 0.18}]
    lappend ::marks [list 7 0 $mx1 $my1 $mx2 $my2] [list 111 0 $mx1 $my1 $mx2 $my2]
    return [list $xc [expr {([lindex $near 0] + [lindex $near 1]) / 2.0}]]
}
# An end pad: the generator's head pad (0.36 x 0.37 um) grown to Metal2's minimum area, with Via2 (and Via3 up to
# Metal4 if asked) on it. yp is the pad's centre.
proc endpad {x yp {top 3}} {
    rect m2 [expr {$x - 0.18}] [expr {$yp - 0.2225}] [expr {$x + 0.18}] [expr {$yp + 0.2225}]
    via 2 [expr {$x - 0.1}] [expr {$yp - 0.1}] [expr {$x + 0.1}] [expr {$yp + 0.1}]
    rect m3 [expr {$x - 0.2}] [expr {$yp - 0.21}] [expr {$x + 0.2}] [expr {$yp + 0.21}]
    if {$top >= 4} { via 3 [expr {$x - 0.15}] [expr {$yp - 0.15}] [expr {$x + 0.15}] [expr {$yp + 0.15}] }
}
# Metal3 and Metal4 paths as centre lines of width w through points {x y x y ...}
proc path {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $pts 0 end-2] {xb yb} [lrange $pts 2 end] {
        if {$xb eq ""} { break }
        rect $layer [expr {min($xa,$xb) - $h}] [expr {min($ya,$yb) - $h}] [expr {max($xa,$xb) + $h}] [expr {max($ya,$yb) + $h}]
    }
}

set gRF [groups $segRF]
set gRS [groups $segRS]
# West block, east to west: the whole RF chain from RF1 (next to the follower's gate), then the RS chain from its
# second group. RS1's group sits under the sink, next to gs.
set west [concat [lmap x $gRF {concat RF $x}] [lmap x [lrange $gRS 1 end] {concat RS $x}]]
set Wwest 0.0
foreach a $west { set Wwest [expr {$Wwest + [awidth [lindex $a 1]] + $rgap}] }

set Yb  9.0                          ;# bottom of the west block's resistor bodies
set tx  [expr {$Wwest + 4.5}]        ;# T's west ring edge: room for the vdd strap and the rs1 descent
# T's bottom ring edge: CS, RS1 and CP sit below T (the caps from y = 1, 0.6 of margin round each MIM), with 2.2 um
# above the taller cap for RS1's end pads and the gs link.
set ty  [expr {1.0 + max([um CS l], [um CP l]) + 1.2 + 2.2}]

# ---------------------------------------------------------------------------------------------------------------
# T block
proc mos {inst nf w l x y topc botc vias} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $inst w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc \
        conn_gates 1 viagate 0 viasrc $vias viadrn $vias diffcov $::diffcov doports 0 full_metal 1
    return [placed $inst $x $y]
}
# Row 1 (upper): gate bar on top (outer); row 2 (lower): gate bar at the bottom.
# Rows are placed by their diffusion: bbox bottom = diffusion bottom - 0.37 (contact below) or - 0.18.
proc rowy {row topc} {
    if {$row == 1} { set yb $::y1b } else { set yb $::y2b }
    set yb [expr {$::ty + $yb}]
    if {$topc} { return [expr {$yb - 0.18}] } else { return [expr {$yb - 0.37}] }
}
set sd {}
foreach row {1 2} {
    if {$row == 1} { set tc 1; set bc 0; set nS $nS1; set nF $nF1 } else { set tc 0; set bc 1; set nS $nS2; set nF $nF2 }
    # main rows: MF west, MS east, each centred on its slot
    set xf [expr {$tx + $xMF + ($wMF - [rowwidth $nF $pF]) / 2.0}]
    set xs [expr {$tx + $xMS + ($wMS - [rowwidth $nS $pS]) / 2.0}]
    if {$nF > 0} { mos MF_r$row $nF $wf $lF $xf [rowy $row $tc] $tc $bc $diffcov }
    if {$nS > 0} { mos MS_r$row $nS $wf $lS $xs [rowy $row $tc] $tc $bc $diffcov }
    dict set sd $row [list $xf $nF $xs $nS]
    # dummies at the row ends: gate contact on the inner side, all terminals to vss (a Metal1 plate to the ring)
    mos DUMW_r$row 1 $wf $lF [expr {$tx + $xD1}] [rowy $row $bc] $bc $tc 0
    mos DUME_r$row 1 $wf $lS [expr {$tx + $xD2}] [rowy $row $bc] $bc $tc 0
}

# Stripes: stripe k of a row sits at x0 + 0.15 + k p. Even stripes (the ends) go to the outer bus, odd ones to out.
proc stripes {row} {
    lassign [dict get $::sd $row] xf nF xs nS
    if {$row == 1} {
        set yc [expr {$::ty + ($::y1b + $::y1t) / 2.0}]
        set yBo [expr {$::ty + $::yB1b + 0.5}]; set yBi [expr {$::ty + $::yOt - 0.5}]
    } else {
        set yc [expr {$::ty + ($::y2b + $::y2t) / 2.0}]
        set yBo [expr {$::ty + $::yB2t - 0.5}]; set yBi [expr {$::ty + $::yOb + 0.5}]
    }
    foreach {x0 n p} [list $xf $nF $::pF $xs $nS $::pS] {
        for {set k 0} {$k <= $n} {incr k} {
            set xc [expr {$x0 + 0.15 + $k * $p}]
            if {$k % 2 == 0} { rect m2 [expr {$xc-0.1}] $yc [expr {$xc+0.1}] $yBo } else { rect m2 [expr {$xc-0.1}] $yc [expr {$xc+0.1}] $yBi }
        }
    }
}
stripes 1
stripes 2

# Buses (Metal2). Outer: vdd over the follower, vss over the sink, split between the two devices' facing end stripes.
lassign [dict get $sd 1] xf1 - xs1 -
lassign [dict get $sd 2] xf2 - xs2 -
set xFend [expr {max($xf1 + 0.15 + $nF1 * $pF, $xf2 + 0.15 + $nF2 * $pF) + 0.1}]
set xSbeg [expr {min($xs1 + 0.15, $xs2 + 0.15) - 0.1}]
set xSend [expr {max($xs1 + 0.15 + $nS1 * $pS, $xs2 + 0.15 + $nS2 * $pS) + 0.1}]
set xVd   [expr {$tx - 3.3}]        ;# vdd strap (Metal2, 3 um) west of the ring
foreach {yb yt} [list $yB1b $yB1t $yB2b $yB2t] {
    # vdd buses run west over the ring and the gf stack to the vdd strap
    rect m2 $xVd [expr {$ty + $yb}] $xFend [expr {$ty + $yt}]
    # vss buses run east over the gs stack to the ring's east side (Via1): the sink's sources tie the ring
    rect m2 $xSbeg [expr {$ty + $yb}] [expr {$tx + $Tw}] [expr {$ty + $yt}]
    via 1 [expr {$tx + $Tw - 0.25}] [expr {$ty + $yb + 0.2}] [expr {$tx + $Tw - 0.05}] [expr {$ty + $yt - 0.2}]
}
# out bus: from the follower's first inner stripe to the east edge of the cell (the pad side)
set xOend [expr {$tx + $Tw + 0.5}]
rect m2 [expr {$tx + $xMF}] [expr {$ty + $yOb}] $xOend [expr {$ty + $yOt}]

# Gate bars: extend each row's bar over its dummy to the gate stack (MF west, MS east), stack to Metal4 and join
# the two rows by a Metal4 strap over the out bus.
set xgf [expr {$tx + $xStkF + $stk / 2.0}]
set xgs [expr {$tx + $xStkS + $stk / 2.0}]
foreach row {1 2} {
    lassign [dict get $sd $row] xf nF xs nS
    if {$row == 1} { set yg [expr {$ty + $y1t + 0.22}] } else { set yg [expr {$ty + $y2b - 0.22}] }
    rect m1 [expr {$xgf + 0.3}] [expr {$yg - 0.08}] [expr {$xf + 0.15}] [expr {$yg + 0.08}]
    rect m1 [expr {$xs + 0.15 + $nS * $pS}] [expr {$yg - 0.08}] [expr {$xgs - 0.3}] [expr {$yg + 0.08}]
    foreach xc [list $xgf $xgs] {
        rect m1 [expr {$xc - 0.3}] [expr {$yg - 0.25}] [expr {$xc + 0.3}] [expr {$yg + 0.25}]
        stack 1 4 $xc $yg
    }
    dict set sd g$row $yg
}
set yg1 [dict get $sd g1]
set yg2 [dict get $sd g2]
path m4 0.6 [list $xgf $yg2 $xgf $yg1]
path m4 0.6 [list $xgs $yg2 $xgs $yg1]

# Dummies: a Metal1 plate over source, gate contact and drain, led to the ring on the inner side.
foreach row {1 2} {
    foreach {xd side} [list [expr {$tx + $xD1}] w [expr {$tx + $xD2}] e] {
        if {$row == 1} {
            set ylo [expr {$ty + $y1b - 0.30}]; set yhi [expr {$ty + $y1t - 0.07}]
            set yl1 [expr {$ty + $y1b - 0.30}]; set yl2 [expr {$ty + $y1b - 0.05}]
        } else {
            set ylo [expr {$ty + $y2b + 0.07}]; set yhi [expr {$ty + $y2t + 0.30}]
            set yl1 [expr {$ty + $y2t + 0.05}]; set yl2 [expr {$ty + $y2t + 0.30}]
        }
        rect m1 [expr {$xd + 0.02}] $ylo [expr {$xd + $wdum - 0.02}] $yhi
        if {$side eq "w"} { rect m1 [expr {$tx + 0.1}] $yl1 [expr {$xd + 0.1}] $yl2 } else { rect m1 [expr {$xd + $wdum - 0.1}] $yl1 [expr {$tx + $Tw - 0.1}] $yl2 }
    }
}

# Tap ring (the kit's sg13g2::subconn_draw strips: pSD, contacts, Metal1), the substrate and body tie of the rows.
tap $tx $ty [expr {$tx + $Tw}] [expr {$ty + $ring}]
tap $tx [expr {$ty + $yR1}] [expr {$tx + $Tw}] [expr {$ty + $Th}]
tap $tx $ty [expr {$tx + $ring}] [expr {$ty + $Th}]
tap [expr {$tx + $Tw - $ring}] $ty [expr {$tx + $Tw}] [expr {$ty + $Th}]

# vdd: the strap west of the ring (Metal2, 3 um: the upper row's half of the follower current) joins both vdd
# buses and runs south to the RF chain's end. The vdd port is on it, level with the lower bus.
rect m2 $xVd 0.3 [expr {$xVd + 3.0}] [expr {$ty + $yB1t}]
label_on vdd m2 $xVd [expr {$ty + $yB2b}] [expr {$xVd + 3.0}] [expr {$ty + $yB2t}]
# vss: two Metal3 straps over the sink join its two vss buses (Via2 on each); the buses meet the ring through
# Via1 on its east side. The vss port is on the lower bus.
foreach f {0.3 0.7} {
    set xc [expr {$xSbeg + $f * ($xSend - $xSbeg)}]
    rect m3 [expr {$xc - 1.0}] [expr {$ty + $yB2b}] [expr {$xc + 1.0}] [expr {$ty + $yB1t}]
    foreach {yb yt} [list $yB1b $yB1t $yB2b $yB2t] { via 2 [expr {$xc - 0.8}] [expr {$ty + $yb + 0.3}] [expr {$xc + 0.8}] [expr {$ty + $yt - 0.3}] }
}
label_on vss m2 $xSbeg [expr {$ty + $yB2b}] [expr {$xSbeg + 1.0}] [expr {$ty + $yB2t}]

# ---------------------------------------------------------------------------------------------------------------
# CS, RS1 (south of the sink) and CF (north of T). The kit's cmim generator checks a side against 30 um; its lmax
# and wmax parameters lift that for CF's 40 um (the KLayout deck has no maximum MIM size).
proc cap {inst w l x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $inst w $w l $l lmax [expr {max($w,$l)}] wmax [expr {max($w,$l)}] doports 0
    return [placed $inst $x $y]
}
# TopMetal1 pad, TopVia1 region (0.62 um minimum in Magic), Metal5 pad, Via4 onto Metal4.
proc topvia {x y} {
    rect m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    via 5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    via 4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
set wCS [um CS w]; set lCS [um CS l]
set wCF [um CF w]; set lCF [um CF l]
# CS: its bottom plate (Metal5, inn) 0.6 beyond the MIM, 2.2 um west of the sink's gate strap; its top plate
# (TopMetal1, gs) leaves by a tab east to a TopVia1 under the strap.
set cx2 [expr {$xgs - 2.2}]
lassign [cap CS $wCS $lCS [expr {$cx2 - ($wCS + 1.2)}] 1.0] cx1 cy1 cx2 cy2
set ygsCS [expr {($cy1 + $cy2) / 2}]
rect m6 [expr {$cx2 - 2.0}] [expr {$ygsCS - 0.82}] [expr {$xgs + 0.9}] [expr {$ygsCS + 0.82}]
topvia $xgs $ygsCS
path m4 0.6 [list $xgs $ygsCS $xgs $yg2]
# inn: the CS bottom plate down to the south edge
rect m5 [expr {($cx1 + $cx2) / 2 - 1.0}] 0 [expr {($cx1 + $cx2) / 2 + 1.0}] [expr {$cy1 + 1.0}]
label_on inn m5 [expr {($cx1 + $cx2) / 2 - 1.0}] 0 [expr {($cx1 + $cx2) / 2 + 1.0}] 1.0

# RS1 (its first group) west of CS, ends at the top, just under T's ring; gs on Metal4 from the strap.
lassign [lindex $gRS 0] nR1 uR1 namesR1
set xR1 [expr {$cx1 - 1.0 - [awidth $nR1]}]
set ybR1 [expr {$ty - 0.6 - $rend - $uR1}]
lassign [rarray R_[join $namesR1 _] $nR1 $uR1 $xR1 $ybR1 top] xcR1 ypR1
endpad [lindex $xcR1 end] $ypR1 4
path m4 0.6 [list [lindex $xcR1 end] $ypR1 $xgs $ypR1]
# its ring to T's ring (Metal1)
rect m1 [expr {$xR1 + 0.07}] [expr {$ybR1 + $uR1 + $rend - 0.23}] [expr {$xR1 + [awidth $nR1] - 0.07}] [expr {$ty + 0.3}]

# CP (gs to vss) west of RS1, under the follower's half of T: its top plate (TopMetal1, gs) joins CS's top plate by a
# TopMetal1 strap over RS1; its bottom plate (Metal5, vss) leaves by a tab at its south-west corner onto a via stack
# down to the vss rail (Metal1), which runs on east under CP from the west block.
set wCP [um CP w]; set lCP [um CP l]
lassign [cap CP $wCP $lCP [expr {$xR1 - 1.0 - ($wCP + 1.2)}] 1.0] px1 py1 px2 py2
rect m6 [expr {$px2 - 2.0}] [expr {$ygsCS - 0.82}] [expr {$cx1 + 2.0}] [expr {$ygsCS + 0.82}]
set xcpv [expr {$px1 + 3.0}]
rect m5 [expr {$xcpv - 1.0}] 0.0 [expr {$xcpv + 1.0}] [expr {$py1 + 1.0}]
rect m1 $tx 0 [expr {$xcpv + 1.0}] 3.0
stack 1 5 $xcpv 0.9

# CF: west edge on T's, so the follower's gate strap rises straight into it
lassign [cap CF $wCF $lCF $tx [expr {$ty + $Th + 3.5}]] fx1 fy1 fx2 fy2
set ygfCF [expr {$fy1 - 2.0}]
rect m6 [expr {$xgf - 0.9}] [expr {$ygfCF - 0.9}] [expr {$xgf + 0.9}] [expr {$fy1 + 2.0}]
topvia $xgf $ygfCF
path m4 0.6 [list $xgf $yg1 $xgf $ygfCF]

# ---------------------------------------------------------------------------------------------------------------
# West block, from its east edge westward.
set x [expr {$xVd - 1.2}]
set ends {}
set ai 0
foreach a $west {
    lassign $a chain n u names
    set x1 [expr {$x - [awidth $n]}]
    lassign [rarray R[incr ai]_[join $names _] $n $u $x1 $Yb bottom] xc yp
    # the ring to the vss rail: a Metal1 strap from the ring's bottom side down to the rail
    rect m1 [expr {$x1 + 0.07}] 2.9 [expr {$x1 + [awidth $n] - 0.07}] [expr {$Yb - $rend + 0.23}]
    lappend ends [list $chain [lindex $names 0] [lindex $xc end] [lindex $xc 0]]
    set x [expr {$x1 - $rgap}]
}
set xW [expr {$x + $rgap}]
set ypW [expr {$Yb - 0.24}]

# vss rail along the south edge of the west block (Metal1 and Metal2, Via1 between), joined to T's ring by Metal1.
rect m1 $xW 0 [expr {$tx + $ring}] 3.0
rect m2 $xW 0 [expr {$xVd - 0.6}] 3.0
via 1 [expr {$xW + 0.3}] 0.3 [expr {$xVd - 0.9}] 2.7
rect m1 $tx 2.9 [expr {$tx + $ring}] [expr {$ty + 0.3}]

# Chain links on Metal3 tracks below the arrays.
set tr1 [expr {$Yb - 2.2}]    ;# neighbouring arrays of one chain
set tr2 [expr {$Yb - 3.0}]    ;# rs1: from RS1 under the sink to the RS chain's second group
proc link {xa xb ytr} {
    endpad $xa $::ypW; endpad $xb $::ypW
    path m3 0.3 [list $xa $::ypW $xa $ytr $xb $ytr $xb $::ypW]
}
foreach e $ends {
    lassign $e chain first xin xout
    if {[info exists last($chain)]} {
        link $last($chain) $xin $tr1
    } else {
        set entry($chain) $xin
    }
    set last($chain) $xout
}
# rs1: RS1's far end (its west unit, top) west under T, down beside the west block, along tr2 to the RS chain
endpad [lindex $xcR1 0] $ypR1
endpad $entry(RS) $ypW
set xdrop [expr {$xVd - 0.6}]
path m3 0.3 [list [lindex $xcR1 0] $ypR1 $xdrop $ypR1 $xdrop $tr2 $entry(RS) $tr2 $entry(RS) $ypW]
# gf onto RF1's entry: Metal4 down from the follower's gate strap, west to the pad
endpad $entry(RF) $ypW 4
path m4 0.6 [list $xgf $yg2 $xgf [expr {$ypW - 0.5}] $entry(RF) [expr {$ypW - 0.5}] $entry(RF) $ypW]
# vg3: the RS chain's far end (west unit of the last array) to the west edge
endpad $last(RS) $ypW
path m3 0.4 [list $last(RS) $ypW $last(RS) $tr1 $xW $tr1]
label_on vg3 m3 $xW [expr {$tr1 - 0.2}] [expr {$xW + 0.4}] [expr {$tr1 + 0.2}]
# vdd: the RF chain's far end on Metal4 down to the south edge (over the vss rail, under the Metal3 links), east
# to the vdd strap, up through Via3 and Via2
endpad $last(RF) $ypW 4
path m4 0.6 [list $last(RF) $ypW $last(RF) 0.6 [expr {$xVd + 1.5}] 0.6]
stack 2 4 [expr {$xVd + 1.5}] 0.7

# the gate nets, labelled for the bench's probes (not ports)
label_on gf m4 [expr {$xgf - 0.3}] [expr {$ty + $yOb}] [expr {$xgf + 0.3}] [expr {$ty + $yOt}]
label_on gs m4 [expr {$xgs - 0.3}] [expr {$ty + $yOb}] [expr {$xgs + 0.3}] [expr {$ty + $yOt}]
# inp: CF's bottom plate up to the north edge
set ytop [expr {$fy2 + 1.0}]
foreach a $west { set ytop [expr {max($ytop, $Yb + [lindex $a 2] + $rend)}] }
set xinp [expr {($fx1 + $fx2) / 2}]
rect m5 [expr {$xinp - 1.0}] [expr {$fy2 - 1.0}] [expr {$xinp + 1.0}] $ytop
label_on inp m5 [expr {$xinp - 1.0}] [expr {$ytop - 1.0}] [expr {$xinp + 1.0}] $ytop
# out on the east edge
label_on out m2 [expr {$xOend - 0.5}] [expr {$ty + $yOb}] $xOend [expr {$ty + $yOt}]

# ---------------------------------------------------------------------------------------------------------------
# rhigh implants: Magic's GDS output of rhigh lacks nSD (7/0) and EXTBlock (111/0). They are written as a small
# GDS cell of rectangles and placed read-only, so Magic copies it into the output unchanged.
proc grec {fh type dtype data} { puts -nonewline $fh [binary format Scc [expr {4 + [string length $data]}] $type $dtype]$data }
proc gstr {s} { if {[string length $s] % 2} { append s "\0" }; return $s }
proc gds_marks {path sname rects} {
    set fh [open $path wb]
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    grec $fh 0x00 0x02 [binary format S 600]
    grec $fh 0x01 0x02 $date
    grec $fh 0x02 0x06 [gstr MARKS]
    grec $fh 0x03 0x05 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]   ;# 1e-3 um, 1e-9 m per unit
    grec $fh 0x05 0x02 $date
    grec $fh 0x06 0x06 [gstr $sname]
    foreach r $rects {
        lassign $r layer dt x1 y1 x2 y2
        foreach v {x1 y1 x2 y2} { set $v [expr {int(round([set $v] * 1000.0))}] }
        grec $fh 0x08 0x00 ""
        grec $fh 0x0D 0x02 [binary format S $layer]
        grec $fh 0x0E 0x02 [binary format S $dt]
        grec $fh 0x10 0x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        grec $fh 0x11 0x00 ""
    }
    grec $fh 0x07 0x00 ""
    grec $fh 0x04 0x00 ""
    close $fh
}
set mname ${cellname}_rhmark
gds_marks $outdir/$mname.gds $mname $marks
gds readonly true
gds read $outdir/$mname.gds
load $cellname
box values 0 0 0 0
getcell $mname

select top cell
puts "culdi_drv: bbox [box values]"
gds write $outdir/$cellname.gds
quit -noprompt
