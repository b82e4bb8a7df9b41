# culdi_amp: layout of the pseudo-differential current-mirror amplifier (IHP SG13G2, sg13_lv devices).
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/culdi_amp.tcl
# Every device is drawn by the kit's generators (magic::gencell_makecell -> sg13g2::*_draw) with the sizes read from
# the xschem netlist build/spice/culdi_amp.spice at run time, and placed from the generated cells' own extents, so a
# resize in the schematic needs only `make netlist` and a rerun. Writes build/layout/culdi_amp.gds (and, under
# build/layout, the implant-mark cell it merges; see the end of this script).
#
# Floorplan, bottom to top (inputs and controls enter on the left, outputs leave on the right):
#   vss rail C | load block: the RL/RX bars (rsil, one bar each, no series contacts to add resistance) on one pitch,
#     with RP/RQ (rppd) and the wide-range switches MX1/MX2 (a two-row common-centroid block) at their left end
#   vss rail A | input pair M1/M2: two rows ABBA/BAAB with dummies, gates facing the inp/inn channel between them
#   vss rail B | d1/d2 channel | mirror M3..M6: one common-centroid row (A B C D D C B A) with dummies
#   vdd rail B | bleed sources MB1/MB2: two rows ABBA/BAAB with dummies, gates facing the gbl channel | vdd rail A
# Left column: the slow nets' Metal4 lines (vb range rn gbl vcm), the range logic (MI1/MI2, MT1/MT2/MU, one finger
# each) and RB1/Rd/RB2 beside the input channel. d1/d2 rise on Metal4 straps in mirror image about the arrays' centre,
# just outside the pair and mirror rows; outp/outn leave the mirror row on Metal3 tracks to the right edge (doubled
# by Metal4 over the row, for the 1 mA of each output) and drop on Metal4 to the bars' right ends, the shortest path
# to both the range stage and the loads.

set cell   culdi_amp
file mkdir build/layout
set srcnet build/spice/culdi_amp.spice
set gdsout build/layout/culdi_amp.gds

# ------------------------------------------------------------------------------------------------------------------
# Sizes from the schematic's netlist: one record per X line (nets, model, w, l, ng in um)
# ------------------------------------------------------------------------------------------------------------------
proc val_um {s} {
    set s [string tolower $s]
    if {![regexp {^([-+]?[0-9.]+(e[-+]?[0-9]+)?)([unm]?)$} $s -> n - sfx]} {error "cannot read the size '$s'"}
    switch -- $sfx {u {return [expr {$n * 1.0}]} n {return [expr {$n * 1e-3}]} m {return [expr {$n * 1e3}]}}
    return [expr {$n * 1e6}]
}
set fh [open $srcnet]
set lines [split [read $fh] \n]
close $fh
array set DEV {}
foreach line $lines {
    if {![regexp -nocase {^x(\S+)\s+(.*)$} [string trim $line] -> nm rest]} continue
    set toks [regexp -all -inline {\S+} $rest]
    set plain {}
    set par [dict create ng 1 m 1]
    foreach t $toks {
        if {[string first = $t] > 0} {
            lassign [split $t =] k v
            dict set par [string tolower $k] $v
        } else {lappend plain $t}
    }
    if {[dict get $par m] != 1} {error "X$nm has m=[dict get $par m]; the layout draws m=1 only"}
    set DEV($nm) [dict create model [lindex $plain end] nets [lrange $plain 0 end-1] \
        w [val_um [dict get $par w]] l [val_um [dict get $par l]] ng [dict get $par ng]]
}
proc dv {nm key} {global DEV; return [dict get $DEV($nm) $key]}
foreach nm {M1 M2 M3 M4 M5 M6 MB1 MB2 MX1 MX2 MI1 MI2 MT1 MT2 MU RB1 RB2 Rd RL1 RL2 RP1 RP2 RX1 RX2 RQ1 RQ2} {
    if {![info exists DEV($nm)]} {error "X$nm is not in $srcnet"}
}
# finger width of a multi-finger device
proc wf {nm} {return [expr {[dv $nm w] / [dv $nm ng]}]}

# Matched pairs must stay matched in the schematic too, or a common-centroid array means nothing.
foreach {a b} {M1 M2 M3 M4 M3 M5 M3 M6 MB1 MB2 MX1 MX2 RB1 RB2 RL1 RL2 RP1 RP2 RX1 RX2 RQ1 RQ2} {
    foreach k {model w l ng} {
        if {[dv $a $k] != [dv $b $k]} {error "$a and $b differ in $k: the layout draws them as one matched array"}
    }
}

# ------------------------------------------------------------------------------------------------------------------
# Drawing helpers (all coordinates in um, snapped to the 5 nm grid)
# ------------------------------------------------------------------------------------------------------------------
proc g {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}
proc R {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}
# horizontal and vertical wires of width w centred on a line
proc HW {layer x0 x1 y w} {set y [g $y]; R $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}]}
proc VW {layer x y0 y1 w} {set x [g $x]; R $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1}
# one kit via (sg13g2::viaN_draw) of the minimum size centred at x y
proc via {n x y} {
    set x [g $x]; set y [g $y]
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    set u [units]
    units internal                       ;# the kit's via procs read the box in internal units
    sg13g2::via${n}_draw
    units {*}$u
}
# a stack of kit vias from metal n0 up to metal n1
proc stack {x y n0 n1} {for {set n $n0} {$n < $n1} {incr n} {via $n $x $y}}
# a row of vias along x (k of them at pitch 0.5 centred at x) for a wide crossing
proc vias_x {n x y k} {
    for {set i 0} {$i < $k} {incr i} {via $n [expr {$x + ($i - ($k - 1) / 2.0) * 0.5}] $y}
}
# small Metal2/Metal3 landing patches where a lone via would leave a shape under the minimum area (0.144 um2)
proc patch {layer x y hx hy} {R $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]}
# a port label on metal
set PORTN 0
proc pin {name layer x0 y0 x1 y1} {
    global PORTN
    R $layer $x0 $y0 $x1 $y1
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    label $name c $layer
    select area label
    port make [incr PORTN]
    select clear
}

# ------------------------------------------------------------------------------------------------------------------
# Device cells from the kit's generators, probed for their real extents
# ------------------------------------------------------------------------------------------------------------------
# A MOS unit: nf fingers of width w, gate contacts on one side only (gate = "b" below or "t" above), gates joined
# (conn_gates), source/drain columns carried up to Metal2 by the generator. Returns {cell bbox diffbbox}.
array set MC {}
# Source/drain via coverage. From L = 0.42 um the generator stacks a full-height via1 on each column, whose Metal2 then
# comes within 0.105 um of the gate strip's Metal2 (M2.b is 0.21): such columns get a shorter via (coverage in %).
proc sdcov {w l} {
    if {$l < 0.42} {return 100}
    return [expr {int(floor(100.0 * ($w - 0.4) / ($w - 0.15) / 5.0) * 5)}]
}
# Half height of a column's Metal2, as the generator draws it (a via2 on it keeps 0.05 um from its ends).
proc m2half {w l} {
    set cdw [expr {$w - 0.14}]
    if {$l >= 0.42} {set ch [expr {($cdw - 0.01) * [sdcov $w $l] / 100.0}]} else {set ch [expr {$cdw - 0.22}]}
    return [expr {max($ch, 0.2) / 2.0 + 0.045}]
}
# cols: which columns the generator carries up to Metal2: "all", "drain" (the even ones; sources of array units reach
# their rail on Metal1, and Metal2 over them only couples to the drains beside them) or "none" (dummies).
proc moscell {model w l nf gate {cols all}} {
    global MC cell
    set key [list $model $w $l $nf $gate $cols]
    if {[info exists MC($key)]} {return $MC($key)}
    set t [expr {$gate eq "t" ? 1 : 0}]
    set cv [sdcov $w $l]
    switch -- $cols {all {set vs $cv; set vd $cv} drain {set vs 0; set vd $cv} none {set vs 0; set vd 0}}
    set gc [magic::gencell_makecell sg13g2::$model w [g $w] l [g $l] nf $nf m 1 guard 0 conn_gates 1 \
        topc $t botc [expr {1 - $t}] doports 0 viasrc $vs viadrn $vd]
    load $gc
    select top cell
    set bb [box values]
    box values -1000um -1000um 1000um 1000um
    select area ndiff,pdiff,ndiffc,pdiffc
    set db [select bbox]
    select clear
    load $cell
    set MC($key) [list $gc $bb $db]
    return $MC($key)
}
# A resistor: the kit's generator draws it along y, terminals at both ends, bar contacts off ('bar 0').
# Returns {cell bbox contactbbox}: the contact box spans both end contacts.
array set RC {}
proc rescell {model w l} {
    global RC cell
    set key [list $model $w $l]
    if {[info exists RC($key)]} {return $RC($key)}
    set gc [magic::gencell_makecell sg13g2::$model w [g $w] l [g $l] m 1 nx 1 guard 0 bar 0 doports 0]
    load $gc
    select top cell
    set bb [box values]
    box values -1000um -1000um 1000um 1000um
    select area polycont
    set cb [select bbox]
    select clear
    load $cell
    set RC($key) [list $gc $bb $cb]
    return $RC($key)
}
proc place {inst gc ox oy {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $gc child 0 0 parent [g $ox]um [g $oy]um
    } else {
        getcell $gc $orient child 0 0 parent [g $ox]um [g $oy]um
    }
    identify $inst
    select clear
}

# Place a MOS unit with its diffusion centred at (xc, yc). Returns a unit record:
#   {dev xc yc w l nf gate cols} with cols the x of the nf+1 source/drain columns (even index: drain, odd: source;
#   the generator puts finger 0's drain on the left).
set UNITN 0
proc mosunit {dev model w l nf gate xc yc {cols all}} {
    global UNITN
    lassign [moscell $model $w $l $nf $gate $cols] gc bb db
    set dx [expr {([lindex $db 0] + [lindex $db 2]) / 2.0}]
    set dy [expr {([lindex $db 1] + [lindex $db 3]) / 2.0}]
    place ${dev}_u[incr UNITN] $gc [expr {$xc - $dx}] [expr {$yc - $dy}]
    set wd [expr {[lindex $db 2] - [lindex $db 0]}]
    set fp [expr {$l + 0.38}]
    set x0 [expr {$xc - $wd / 2.0 + 0.15}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {lappend cols [expr {$x0 + $k * $fp}]}
    return [list $dev $xc $yc $w $l $nf $gate $cols]
}
proc diffwidth {model w l nf} {
    lassign [moscell $model $w $l $nf b] gc bb db
    return [expr {[lindex $db 2] - [lindex $db 0]}]
}

# The geometry of a unit that the wiring uses (offsets from the diffusion centre, side s = -1 for gate below):
#   gate strip centre: s * (w/2 + 0.22); column Metal1 to +-(w/2 - 0.07); column Metal2 to +-m2half.
proc gate_y {u} {
    lassign $u dev xc yc w l nf gate
    set s [expr {$gate eq "t" ? 1 : -1}]
    return [expr {$yc + $s * ($w / 2.0 + 0.22)}]
}
# The two Metal3 tracks over a row's diffusion: {y width} of the upper (0) and lower (1) track. They carry the two
# sides of the pair, so they sit at the outer edges of the span the columns' vias allow, 0.45 um wide by default (a
# pair row carries 0.5 mA per side at most), leaving 0.7 um between them: at 0.25 um the sidewall coupling was
# 0.18 fF/um, 0.055 fF/um at 0.7 um.
proc tracks {yc w {l 0.13} {tw 0.45}} {
    set span [expr {2.0 * ([m2half $w $l] - 0.05)}]
    if {$span - 2 * $tw < 0.4} {error "fingers of $w um leave no room for two Metal3 tracks"}
    return [list [list [expr {$yc + $span / 2.0 - $tw / 2.0}] $tw] [list [expr {$yc - $span / 2.0 + $tw / 2.0}] $tw]]
}
# via2 from a column's Metal2 to a track: a 0.2 um wide via region the track's height less 0.05 each side
proc col_to_track {x trk} {
    lassign $trk y tw
    R via2 [expr {$x - 0.1}] [expr {$y - $tw / 2.0 + 0.05}] [expr {$x + 0.1}] [expr {$y + $tw / 2.0 - 0.05}]
}
# Metal1 from every listed column (odd = sources, or all) to a rail edge at yr, away from the gate side
proc cols_to_rail {u which yr} {
    lassign $u dev xc yc w l nf gate cols
    set s [expr {$gate eq "t" ? 1 : -1}]
    set yend [expr {$yc - $s * ($w / 2.0 - 0.07)}]
    set k 0
    foreach x $cols {
        if {$which eq "all" || ($k % 2 == 1)} {R m1 [expr {$x - 0.13}] $yend [expr {$x + 0.13}] $yr}
        incr k
    }
}
# a Metal2 stub from a unit's gate strip at x to a bus at yb, with a via2 there for a Metal3 bus
proc gate_stub {u x yb {v2 1}} {
    # centred on the finger nearest to x, so that the stub covers that finger's gate via and leaves no notch
    lassign $u dev xc yc w l nf gate cols
    set best [expr {[lindex $cols 0] + ($l + 0.38) / 2.0}]
    for {set i 0} {$i < $nf} {incr i} {
        set xf [expr {[lindex $cols $i] + ($l + 0.38) / 2.0}]
        if {abs($xf - $x) < abs($best - $x)} {set best $xf}
    }
    set x $best
    set yg [gate_y $u]
    VW m2 $x $yg $yb 0.3
    if {$v2} {via 2 $x $yb}
}

# ------------------------------------------------------------------------------------------------------------------
# Matched arrays: unit counts and orders
# ------------------------------------------------------------------------------------------------------------------
# Split ng fingers into n equal units, n the first of the preferred counts that divides ng.
proc split_units {nm prefs} {
    set ng [dv $nm ng]
    foreach n $prefs {if {$ng % $n == 0} {return [list $n [expr {$ng / $n}]]}}
    error "$nm: ng=$ng has none of the unit counts $prefs"
}
# Two-row common centroid for a pair A/B of n units each: row a ABBA..., row b BAAB... (n per row)
proc cc_rows {A B n} {
    set ra {}; set rb {}
    for {set i 0} {$i < $n} {incr i} {
        if {$n % 4 == 0} {set isA [expr {($i % 4) == 0 || ($i % 4) == 3}]} else {set isA [expr {($i % 2) == 0}]}
        lappend ra [expr {$isA ? $A : $B}]
        lappend rb [expr {$isA ? $B : $A}]
    }
    return [list $ra $rb]
}
lassign [split_units M1 {8 4 2}] nP nfP          ;# input pair: 8 units of 10 fingers per device
lassign [split_units MB1 {8 4 2}] nB nfB         ;# bleed sources: 8 units of 8 fingers
lassign [split_units M3 {2}] nM nfM              ;# mirror: 2 units per device, one row A B C D D C B A
lassign [split_units MX1 {2}] nX nfX             ;# wide-range switches: 2 units each, rows AB/BA
lassign [cc_rows M1 M2 $nP] pairA pairB
lassign [cc_rows MB1 MB2 $nB] mbA mbB
set mirRow {M3 M4 M5 M6 M6 M5 M4 M3}

set wP [wf M1];  set lP [dv M1 l]
set wM [wf M3];  set lM [dv M3 l]
set wB [wf MB1]; set lB [dv MB1 l]
set wX [wf MX1]; set lX [dv MX1 l]

# Row widths: units side by side with 0.6 um between diffusions, a 2-finger dummy at each end.
set GAP 0.6
proc rowwidth {model w l nf n} {
    global GAP
    set wu [diffwidth $model $w $l $nf]
    set wdum [diffwidth $model $w $l 2]
    return [expr {$n * $wu + 2 * $wdum + ($n + 1) * $GAP}]
}
set WP [rowwidth sg13_lv_nmos $wP $lP $nfP $nP]
set WM [rowwidth sg13_lv_pmos $wM $lM $nfM [llength $mirRow]]
set WB [rowwidth sg13_lv_pmos $wB $lB $nfB $nB]
set WCORE [expr {max($WP, $WM, $WB)}]

# Draw one row centred at xrow: a dummy, the units in order, a dummy. Returns the list of unit records
# (dummies tagged "dummy").
proc mosrow {tags model w l nf gate xrow yc} {
    global GAP
    set wu [diffwidth $model $w $l $nf]
    set wdum [diffwidth $model $w $l 2]
    set n [llength $tags]
    set width [expr {$n * $wu + 2 * $wdum + ($n + 1) * $GAP}]
    set x [expr {$xrow - $width / 2.0}]
    set out {}
    lappend out [mosunit dummy $model $w $l 2 $gate [expr {$x + $wdum / 2.0}] $yc none]
    set x [expr {$x + $wdum + $GAP}]
    foreach t $tags {
        lappend out [mosunit $t $model $w $l $nf $gate [expr {$x + $wu / 2.0}] $yc drain]
        set x [expr {$x + $wu + $GAP}]
    }
    lappend out [mosunit dummy $model $w $l 2 $gate [expr {$x + $wdum / 2.0}] $yc none]
    return $out
}
# Dummies: every column to the rail, and the outer column bridged on Metal1 to the gate strip (gate, source and drain
# on the rail).
proc dummy_ties {units yr} {
    foreach u $units {
        lassign $u dev xc yc w l nf gate cols
        if {$dev ne "dummy"} continue
        cols_to_rail $u all $yr
        set s [expr {$gate eq "t" ? 1 : -1}]
        set x [lindex $cols 0]
        R m1 [expr {$x - 0.13}] [expr {$yc + $s * ($w / 2.0 - 0.1)}] [expr {$x + 0.13}] [gate_y $u]
    }
}

# ------------------------------------------------------------------------------------------------------------------
# Vertical plan (y from the bottom edge)
# ------------------------------------------------------------------------------------------------------------------
# Rails: Metal1 sized from the operating point (schematic, `signoff sim ... amp_block`): the block draws 4.3 mA at tt and
# 4.8 mA at fast_cold from vdd, the same back to vss. At 1 mA per um of Metal1 the rails that carry it all (vdd B, vss A,
# where the ports are labelled) are 6 um; the others carry one row each (1 mA at most) and are 3 um; rail C, under the
# load block, takes RP2's and one MX row's share of the loads' 2.2 mA (about 1.1 mA) and is 2 um. The ladders that join
# the rails of one net at both edges are 3 um each.
set hRailMain 6.0
set hRailSide 3.0
set hRailC    2.0
set hLad      3.0

set yRailC0 0.0
set yRailC1 $hRailC
# Load block. Bars (rsil, horizontal) on one pitch, from the bottom: dummy, RX2, RL2, RL1, RX1, dummy; the pairs
# interleave about the block's centre line. RP/RQ (rppd) stand left of the bars with the pads of their bar-side ends on
# the bar rows (q2 row 2, x2 row 1 ... so each link is one straight Metal3 line); MX1/MX2 are a two-row common-centroid
# block left of them (sources to rails C and A, gates to the rn bus between the rows).
set wRL [dv RL1 w]
lassign [rescell rppd [dv RP1 w] [dv RP1 l]] gRP bbRP cbRP
lassign [rescell rppd [dv RQ1 w] [dv RQ1 l]] gRQ bbRQ cbRQ
set hRP [expr {[lindex $bbRP 3] - [lindex $bbRP 1]}]
set hRQ [expr {[lindex $bbRQ 3] - [lindex $bbRQ 1]}]
set pRP [expr {[lindex $cbRP 3] - 0.08}]                ;# pad centre from the device centre (along y)
set pRQ [expr {[lindex $cbRQ 3] - 0.08}]
# bar pitch: 0.6 um between bars, or wider where RQ1 (hanging from row 4) and RQ2 (standing on row 1) need the room
# (1 um between them, so that their EXTBlock marks, 0.18 um beyond the poly, stay 0.31 um apart: EXTB.b)
set pBar [g [expr {max($wRL + 0.6, (2 * $pRQ + $hRQ + 1.0) / 3.0 + 0.005)}]]
# RP2 hangs below its q2 pad (row 2) and must clear rail C by 0.6 um
set yBar0 [expr {$yRailC1 + 0.6 + $wRL / 2.0}]
set yBar0 [expr {max($yBar0, $yRailC1 + 0.6 + 2 * $pRP - 2 * $pBar + $hRP / 2.0 - $pRP)}]
for {set k 0} {$k < 6} {incr k} {set yBar($k) [expr {$yBar0 + $k * $pBar}]}
set yBarsTop [expr {max($yBar(5) + $wRL / 2.0, $yBar(3) + 2 * $pRP + $hRP / 2.0 - $pRP) + 0.6}]
# MX block: lower row (gates up) on rail C, upper row (gates down) under rail A
set yXl [expr {$yRailC1 + 0.5 + $wX / 2.0}]
set yRn [expr {$yXl + $wX / 2.0 + 0.365 + 0.6}]
set yXu [expr {$yRn + 0.6 + 0.365 + $wX / 2.0}]
set yRailA0 [g [expr {max($yBarsTop, $yXu + $wX / 2.0 + 0.5)}]]
set yRailA1 [expr {$yRailA0 + $hRailMain}]
# input pair: row b (gates up), the inp/inn channel, row a (gates down); sources to rail A below and rail B above
set yPb [expr {$yRailA1 + 0.5 + $wP / 2.0}]
set yChP0 [expr {$yPb + $wP / 2.0 + 0.365}]            ;# top of row b's gate strip (Metal2)
set hChP 2.3
set yInn [expr {$yChP0 + 0.75}]
set yInp [expr {$yChP0 + $hChP - 0.75}]
set yPa [expr {$yChP0 + $hChP + 0.365 + $wP / 2.0}]
set yRailB0 [expr {$yPa + $wP / 2.0 + 0.5}]
set yRailB1 [expr {$yRailB0 + $hRailSide}]
# d1/d2 channel: the mirror's gate strips reach down to these Metal3 buses; the n-well starts above them
set yD2 [expr {$yRailB1 + 0.8}]
set yD1 [expr {$yD2 + 1.3}]                             ;# 0.9 um between the 0.4 um buses
set yM [expr {$yD1 + 0.75 + 0.365 + $wM / 2.0}]
set yVddB0 [expr {$yM + $wM / 2.0 + 0.5}]
set yVddB1 [expr {$yVddB0 + $hRailMain}]
# bleed sources: row b (gates up), the gbl channel, row a (gates down)
set yBb [expr {$yVddB1 + 0.5 + $wB / 2.0}]
set yChB0 [expr {$yBb + $wB / 2.0 + 0.365}]
set yGbl [expr {$yChB0 + 0.8}]
set yBa [expr {$yChB0 + 1.6 + 0.365 + $wB / 2.0}]
set yVddA0 [expr {$yBa + $wB / 2.0 + 0.5}]
set yVddA1 [expr {$yVddA0 + $hRailSide}]
set H $yVddA1
set yNw0 [expr {$yM - $wM / 2.0 - 0.9}]

# ------------------------------------------------------------------------------------------------------------------
# Horizontal plan (x from the left edge)
# ------------------------------------------------------------------------------------------------------------------
lassign [rescell rhigh [dv RB1 w] [dv RB1 l]] gRB bbRB cbRB
lassign [rescell rsil [dv Rd w] [dv Rd l]] gRd bbRd cbRd
lassign [rescell rsil $wRL [dv RL1 l]] gRL bbRL cbRL
lassign [rescell rsil $wRL [dv RX1 l]] gRX bbRX cbRX
foreach r {RB Rd RL RX} {
    set L($r) [expr {[lindex [set bb$r] 3] - [lindex [set bb$r] 1]}]   ;# drawn length along the bar
    set PAD($r) [expr {[lindex [set cb$r] 3] - 0.08}]                    ;# end pad centre from the bar centre
}
set Lbar [expr {max($L(RL), $L(RX))}]
# left column: Metal4 lines for the slow nets (vb range rn gbl vcm), the range logic, then RB1/Rd/RB2
set xLC0 [expr {$hLad + 0.6}]
set xLine(vb)    [expr {$xLC0 + 0.6}]
set xLine(range) [expr {$xLC0 + 1.6}]
set xLine(rn)    [expr {$xLC0 + 2.6}]
set xLine(gbl)   [expr {$xLC0 + 3.6}]
set xLine(vcm)   [expr {$xLC0 + 4.6}]
set xSm [expr {$xLC0 + 6.4}]                            ;# centre of the range logic devices (one finger each)
set xRB0 [expr {$xSm + 1.6}]                            ;# left end of RB1/Rd/RB2
set xLCend [expr {$xRB0 + max($L(RB) + 1.0, $L(Rd)) + 1.2}]
# load block left part: MX block from xLC0, RQ column, RP column, then the bars
set WX2 [rowwidth sg13_lv_nmos $wX $lX $nfX 2]
set xMXc [expr {$xLC0 + $WX2 / 2.0}]
set xVy1 [expr {$xLC0 + $WX2 + 0.8}]                    ;# Metal4 links from the MX drain tracks to the RQ pads
set xVy2 [expr {$xVy1 + 1.2}]
set wRPQ [expr {[lindex $bbRQ 2] - [lindex $bbRQ 0]}]
set xRQc [expr {$xVy2 + 1.0 + $wRPQ / 2.0}]
set xRPc [expr {$xRQc + $wRPQ + 1.2}]                 ;# 1.2 um: salicide blocks 0.42 apart (Sal.b)
set xBarL [expr {$xRPc + $wRPQ / 2.0 + 1.2}]            ;# left end of the longest bar
# the core is centred on xc; the bars end left of the output drops, so xc is the larger of the two constraints
set xcA [expr {$xLCend + 0.6 + $WCORE / 2.0}]
set xArrP [expr {max($WP, $WM) / 2.0}]                  ;# half width of the pair and mirror rows
set sa [expr {$xArrP + 1.0}]
set sb [expr {$xArrP + 3.4}]                            ;# 1.8 um between a d1 and a d2 strap
set xcB [expr {$xBarL + $Lbar - ($sb + 0.7)}]
set xc [g [expr {max($xcA, $xcB)}]]
# d1/d2 straps (Metal4, 0.6 um) just outside the pair and mirror rows, in mirror image about xc
set xS(d1) [list [expr {$xc - $sa}] [expr {$xc + $sb}]]
set xS(d2) [list [expr {$xc + $sa}] [expr {$xc - $sb}]]
set xTrkL [expr {$xc - $sb - 0.6}]
set xTrkR [expr {$xc + $sb + 0.6}]
# outputs: Metal4 drops at xOp and xOn; the bars' right end (bbox) at xRend
set xOp [expr {$xc + $sb + 1.6}]
set xOn [expr {$xOp + 2.0}]
set xRend [expr {$xOp - 0.7}]
set xBarL [expr {$xRend - $Lbar}]
set W [g [expr {max($xc + $WCORE / 2.0, $xOn + 0.8) + 0.6 + $hLad}]]

puts "culdi_amp: pair $nP x $nfP, mirror $nM x $nfM, bleed $nB x $nfB fingers per device; cell [g $W] x [g $H] um"
puts "culdi_amp: rows y: pair b [g $yPb] a [g $yPa], mirror [g $yM], bleed b [g $yBb] a [g $yBa]; xc [g $xc]"

# ------------------------------------------------------------------------------------------------------------------
# Rails, ladders, taps, n-well
# ------------------------------------------------------------------------------------------------------------------
R m1 0 $yRailC0 $W $yRailC1
R m1 0 $yRailA0 $W $yRailA1
R m1 0 $yRailB0 $W $yRailB1
R m1 0 $yVddB0 $W $yVddB1
R m1 0 $yVddA0 $W $yVddA1
foreach x0 [list 0 [expr {$W - $hLad}]] {
    R m1 $x0 $yRailC0 [expr {$x0 + $hLad}] $yRailB1
    R m1 $x0 $yVddB0 [expr {$x0 + $hLad}] $yVddA1
}
# a 1 um tap strip (p+ in the vss rails, n+ in the vdd rails) under each rail, its whole length
proc tapstrip {ctype dtype x0 x1 ym} {
    R $dtype $x0 [expr {$ym - 0.5}] $x1 [expr {$ym + 0.5}]
    R $ctype [expr {$x0 + 0.07}] [expr {$ym - 0.43}] [expr {$x1 - 0.07}] [expr {$ym + 0.43}]
}
foreach {y0 y1} [list $yRailC0 $yRailC1 $yRailA0 $yRailA1 $yRailB0 $yRailB1] {
    tapstrip psc psd 0.4 [expr {$W - 0.4}] [expr {($y0 + $y1) / 2.0}]
}
foreach {y0 y1} [list $yVddB0 $yVddB1 $yVddA0 $yVddA1] {
    tapstrip nsc nsd 0.4 [expr {$W - 0.4}] [expr {($y0 + $y1) / 2.0}]
}
R nwell 0 $yNw0 $W [expr {$yVddA1 + 0.4}]

# ------------------------------------------------------------------------------------------------------------------
# Input pair M1/M2: two rows ABBA.../BAAB..., each unit's drains on the d1 or d2 track over its row, sources on
# Metal1 to the rails, gates by Metal2 stubs to the inp/inn buses in the channel between the rows
# ------------------------------------------------------------------------------------------------------------------
set uPa [mosrow $pairA sg13_lv_nmos $wP $lP $nfP b $xc $yPa]
set uPb [mosrow $pairB sg13_lv_nmos $wP $lP $nfP t $xc $yPb]
set NET(M1) d1; set NET(M2) d2; set GATE(M1) inp; set GATE(M2) inn
set yBus(inp) $yInp; set yBus(inn) $yInn
foreach units [list $uPa $uPb] yr [list $yRailB0 $yRailA1] off {-1.0 1.0} yc [list $yPa $yPb] row {a b} {
    lassign [tracks $yc $wP] tUp tLo
    set trk(d1) $tUp; set trk(d2) $tLo
    foreach t [list $tUp $tLo] {HW m3 $xTrkL $xTrkR [lindex $t 0] [lindex $t 1]}
    foreach u $units {
        lassign $u dev xc0 yc0 w l nf gate cols
        if {$dev eq "dummy"} continue
        cols_to_rail $u odd $yr
        set k 0
        foreach x $cols {if {$k % 2 == 0} {col_to_track $x $trk($NET($dev))}; incr k}
        gate_stub $u [expr {$xc0 + $off}] $yBus($GATE($dev))
    }
    dummy_ties $units $yr
    set trkP($row) [list $tUp $tLo]
}
HW m3 0 [expr {$xc + $xArrP}] $yInp 0.5
HW m3 0 [expr {$xc + $xArrP}] $yInn 0.5

# ------------------------------------------------------------------------------------------------------------------
# Mirror M3..M6: one row A B C D D C B A (M3 M4 M5 M6), gates down to the d1/d2 buses. The diodes M3 and M5 have their
# drain columns strapped on Metal2 to their own gate strip; the outputs M4 and M6 drain onto the outp/outn tracks,
# which run out to the right edge (Metal3 under Metal4 over the row, for the full 1 mA of each output).
# ------------------------------------------------------------------------------------------------------------------
set uM [mosrow $mirRow sg13_lv_pmos $wM $lM $nfM b $xc $yM]
lassign [tracks $yM $wM] tOp tOn
set NET(M4) outp; set NET(M6) outn; set GATE(M3) d1; set GATE(M4) d1; set GATE(M5) d2; set GATE(M6) d2
set yBus(d1) $yD1; set yBus(d2) $yD2
set trk(outp) $tOp; set trk(outn) $tOn
# the diode straps: Metal2 from each drain column of a diode unit down into its gate strip
proc diode_strap {u} {
    lassign $u dev xc yc w l nf gate cols
    set k 0
    foreach x $cols {
        if {$k % 2 == 0} {
            R m2 [expr {$x - 0.1}] [expr {$yc - $w / 2.0 + 0.2}] [expr {$x + 0.1}] [expr {[gate_y $u] - 0.1}]
            # fill to the neighbouring gate vias' pads, which would otherwise leave 0.055 um notches (M2.b)
            R m2 [expr {$x - 0.36}] [expr {[gate_y $u] - 0.145}] [expr {$x + 0.36}] [expr {[gate_y $u] + 0.145}]
        }
        incr k
    }
}
foreach u $uM {
    lassign $u dev xc0 yc0 w l nf gate cols
    if {$dev eq "dummy"} continue
    cols_to_rail $u odd $yVddB0
    switch -- $dev {
        M3 - M5 {diode_strap $u}
        default {
            set k 0
            foreach x $cols {if {$k % 2 == 0} {col_to_track $x $trk($NET($dev))}; incr k}
        }
    }
    gate_stub $u $xc0 $yBus($GATE($dev))
}
dummy_ties $uM $yVddB0
set xMirL [expr {$xc - $xArrP}]
foreach t [list $tOp $tOn] {
    HW m3 $xMirL $W [lindex $t 0] [lindex $t 1]
    HW m4 $xMirL [expr {$xc + $xArrP}] [lindex $t 0] [lindex $t 1]
    for {set x [expr {$xMirL + 0.6}]} {$x < $xc + $xArrP - 0.5} {set x [expr {$x + 1.0}]} {via 3 $x [lindex $t 0]}
}
HW m3 $xTrkL $xTrkR $yD1 0.4
HW m3 $xTrkL $xTrkR $yD2 0.4

# ------------------------------------------------------------------------------------------------------------------
# Bleed sources MB1/MB2: two rows ABBA/BAAB, drains on d1/d2 tracks, sources to the vdd rails, all gates to gbl
# ------------------------------------------------------------------------------------------------------------------
set uBa [mosrow $mbA sg13_lv_pmos $wB $lB $nfB b $xc $yBa]
set uBb [mosrow $mbB sg13_lv_pmos $wB $lB $nfB t $xc $yBb]
set NET(MB1) d1; set NET(MB2) d2
foreach units [list $uBa $uBb] yr [list $yVddA0 $yVddB1] yc [list $yBa $yBb] row {a b} {
    lassign [tracks $yc $wB $lB 0.3] tUp tLo              ;# 0.3 um: a bleed row carries 0.33 mA at most
    set trk(d1) $tUp; set trk(d2) $tLo
    foreach t [list $tUp $tLo] {HW m3 [expr {$xc - $WB / 2.0}] [expr {$xc + $WB / 2.0}] [lindex $t 0] [lindex $t 1]}
    foreach u $units {
        lassign $u dev xc0 yc0 w l nf gate cols
        if {$dev eq "dummy"} continue
        cols_to_rail $u odd $yr
        set k 0
        foreach x $cols {if {$k % 2 == 0} {col_to_track $x $trk($NET($dev))}; incr k}
        gate_stub $u $xc0 $yGbl 0                        ;# gbl is a Metal2 bus
    }
    dummy_ties $units $yr
    set trkB($row) [list $tUp $tLo]
}
HW m2 $xLine(gbl) [expr {$xc + $WB / 2.0}] $yGbl 0.5
stack $xLine(gbl) $yGbl 2 4
patch m3 $xLine(gbl) $yGbl 0.3 0.25

# ------------------------------------------------------------------------------------------------------------------
# d1/d2 straps: Metal4 from the bleed rows down to the pair's lower row, via3 onto each track and bus of their net
# ------------------------------------------------------------------------------------------------------------------
foreach net {d1 d2} {
    set i [expr {$net eq "d1" ? 0 : 1}]
    foreach x $xS($net) {
        set ytop [lindex $trkB(a) $i 0]
        set ybot [lindex $trkP(b) $i 0]
        VW m4 $x [expr {$ybot - 0.3}] [expr {$ytop + 0.3}] 0.6
        foreach yy [list $ytop [lindex $trkB(b) $i 0] $yBus($net) [lindex $trkP(a) $i 0] $ybot] {
            via 3 $x $yy
        }
    }
}

# ------------------------------------------------------------------------------------------------------------------
# Load block
# ------------------------------------------------------------------------------------------------------------------
# bars: rows 0..5 = dummy, RX2, RL2, RL1, RX1, dummy; right ends (bbox) at xRend
set ROWS {dummy RX2 RL2 RL1 RX1 dummy}
foreach k {0 1 2 3 4 5} r $ROWS {
    set kind [expr {$r eq "dummy" ? ($L(RL) >= $L(RX) ? "RL" : "RX") : [string range $r 0 1]}]
    set gc [set g$kind]
    set xcb [expr {$xRend - $L($kind) / 2.0}]
    place bar_$k$r $gc $xcb $yBar($k) 90
    set xPadL($k) [expr {$xcb - $PAD($kind)}]
    set xPadR($k) [expr {$xcb + $PAD($kind)}]
}
# dummies: both pads on Metal1 to the adjacent rail
foreach k {0 5} yr [list $yRailC1 $yRailA0] {
    foreach x [list $xPadL($k) $xPadR($k)] {R m1 [expr {$x - 0.15}] $yBar($k) [expr {$x + 0.15}] $yr}
}
# outputs: Metal3 joins at the right pads (via2 onto each pad), then to the output drops
VW m3 $xPadR(3) $yBar(3) $yBar(4) 0.3
VW m3 $xPadR(1) $yBar(1) $yBar(2) 0.3
foreach k {1 2 3 4} {via 2 $xPadR($k) $yBar($k)}
set yOpJ [expr {($yBar(3) + $yBar(4)) / 2.0}]
set yOnJ [expr {($yBar(1) + $yBar(2)) / 2.0}]
HW m3 [expr {$xPadR(3) - 0.15}] [expr {$xOp + 0.3}] $yOpJ 0.4
HW m3 [expr {$xPadR(1) - 0.15}] [expr {$xOn + 0.3}] $yOnJ 0.4
VW m4 $xOp $yOpJ [lindex $tOp 0] 0.6
VW m4 $xOn $yOnJ [lindex $tOn 0] 0.6
via 3 $xOp [lindex $tOp 0]
via 3 $xOn [lindex $tOn 0]
via 3 $xOp $yOpJ
via 3 $xOn $yOnJ
# RP1/RP2 (column xRPc): RP1's lower pad q1 on row 3, upper pad to rail A; RP2's upper pad q2 on row 2, lower pad to rail C
place RP1 $gRP $xRPc [expr {$yBar(3) + $pRP}]
place RP2 $gRP $xRPc [expr {$yBar(2) - $pRP}]
set wPad [expr {[dv RP1 w] - 0.4}]
R m1 [expr {$xRPc - $wPad / 2.0}] [expr {$yBar(3) + 2 * $pRP}] [expr {$xRPc + $wPad / 2.0}] $yRailA0
R m1 [expr {$xRPc - $wPad / 2.0}] [expr {$yBar(2) - 2 * $pRP}] [expr {$xRPc + $wPad / 2.0}] $yRailC1
# RQ1/RQ2 (column xRQc): RQ1's upper pad x1 on row 4, lower pad y1; RQ2's lower pad x2 on row 1, upper pad y2
place RQ1 $gRQ $xRQc [expr {$yBar(4) - $pRQ}]
place RQ2 $gRQ $xRQc [expr {$yBar(1) + $pRQ}]
set yY1 [expr {$yBar(4) - 2 * $pRQ}]
set yY2 [expr {$yBar(1) + 2 * $pRQ}]
# bar-side links: straight Metal3 lines on the bar rows
foreach k {3 2} {
    HW m3 [expr {$xRPc - 0.8}] $xPadL($k) $yBar($k) 0.3
    via 2 $xPadL($k) $yBar($k)
    vias_x 2 $xRPc $yBar($k) 3
}
foreach k {4 1} {
    HW m3 [expr {$xRQc - 0.8}] $xPadL($k) $yBar($k) 0.3
    via 2 $xPadL($k) $yBar($k)
    vias_x 2 $xRQc $yBar($k) 3
}
# MX block: lower row MX1 MX2 (gates up, sources to rail C), upper row MX2 MX1 (gates down, sources to rail A)
lassign [cc_rows MX1 MX2 2] mxl mxu
set uXl [mosrow $mxl sg13_lv_nmos $wX $lX $nfX t $xMXc $yXl]
set uXu [mosrow $mxu sg13_lv_nmos $wX $lX $nfX b $xMXc $yXu]
set NET(MX1) y1; set NET(MX2) y2
foreach units [list $uXl $uXu] yr [list $yRailC1 $yRailA0] yc [list $yXl $yXu] row {l u} {
    lassign [tracks $yc $wX] tUp tLo
    set trk(y1) $tUp; set trk(y2) $tLo
    HW m3 [expr {$xMXc - $WX2 / 2.0}] [expr {$xVy1 + 0.4}] [lindex $tUp 0] [lindex $tUp 1]
    HW m3 [expr {$xMXc - $WX2 / 2.0}] [expr {$xVy2 + 0.4}] [lindex $tLo 0] [lindex $tLo 1]
    foreach u $units {
        lassign $u dev xc0 yc0 w l nf gate cols
        if {$dev eq "dummy"} continue
        cols_to_rail $u odd $yr
        set k 0
        foreach x $cols {if {$k % 2 == 0} {col_to_track $x $trk($NET($dev))}; incr k}
        gate_stub $u $xc0 $yRn
    }
    dummy_ties $units $yr
    set trkX($row) [list $tUp $tLo]
}
HW m3 [expr {$xMXc - $WX2 / 2.0}] [expr {$xMXc + $WX2 / 2.0}] $yRn 0.5
# y1/y2: Metal4 links from both rows' tracks to the RQ pads
foreach net {y1 y2} x [list $xVy1 $xVy2] i {0 1} ypad [list $yY1 $yY2] {
    set ys [list [lindex $trkX(l) $i 0] [lindex $trkX(u) $i 0] $ypad]
    VW m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 0.6
    foreach yy $ys {via 3 $x $yy}
    HW m3 [expr {$x - 0.3}] [expr {$xRQc + 0.8}] $ypad 0.3
    vias_x 2 $xRQc $ypad 3
    # where a track of the same net passes closer than the Metal3 spacing, merge the two
    foreach row {l u} {
        lassign [lindex $trkX($row) $i] yt tw
        set gap [expr {abs($ypad - $yt) - 0.15 - $tw / 2.0}]
        if {$gap > 0 && $gap < 0.25} {R m3 [expr {$x - 0.3}] $yt [expr {$x + 0.4}] $ypad}
    }
}

# ------------------------------------------------------------------------------------------------------------------
# Left column: range logic, input resistors, and the slow nets' Metal4 lines
# ------------------------------------------------------------------------------------------------------------------
# One-finger devices, each alone at its height; a terminal reaches its line by a via2 and a Metal3 jog at its own
# height (see the loop below), the gate from its contact.
proc smalldev {nm gate yc} {
    global xSm
    set u [mosunit $nm [dv $nm model] [dv $nm w] [dv $nm l] 1 $gate $xSm $yc]
    return $u
}
proc jog {x0 y net} {
    global xLine
    HW m3 [expr {$xLine($net) - 0.15}] [expr {$x0 + 0.15}] $y 0.3
    via 3 $xLine($net) $y
}
proc sd_jog {u k net dy} {
    lassign $u dev xc yc w l nf gate cols
    set x [lindex $cols $k]
    set y [expr {$yc + $dy}]
    via 2 $x $y
    jog $x $y $net
}
proc g_jog {u net} {
    lassign $u dev xc yc w l nf gate cols
    set y [gate_y $u]
    set s [expr {$gate eq "t" ? 1 : -1}]
    R m2 [expr {$xc - 0.25}] [expr {$y - $s * 0.145}] [expr {$xc + 0.25}] [expr {$y + $s * 0.3}]
    via 2 $xc $y
    jog $xc $y $net
}
# nets: col 0 is the drain, col 1 the source (netlist order d g s b)
set uMT1 [smalldev MT1 b $yPa]
set uMI2 [smalldev MI2 t $yPb]
set uMI1 [smalldev MI1 b $yM]
set uMU  [smalldev MU  t $yBb]
set uMT2 [smalldev MT2 b $yBa]
# the rail on each device's source side: MI2 on rail A, MI1 on vdd rail B (above), MU on vdd rail B (below)
set SRAIL(MI2) $yRailA1; set SRAIL(MI1) $yVddB0; set SRAIL(MU) $yVddB1
proc col_rail {u k yr} {
    lassign $u dev xc yc w l nf gate cols
    set s [expr {$gate eq "t" ? 1 : -1}]
    set x [lindex $cols $k]
    R m1 [expr {$x - 0.13}] [expr {$yc - $s * ($w / 2.0 - 0.07)}] [expr {$x + 0.13}] $yr
}
foreach u [list $uMT1 $uMI2 $uMI1 $uMU $uMT2] {
    set dev [lindex $u 0]
    lassign [dv $dev nets] d gn s b
    # one jog sits on the column's middle; two sit 0.55 um above and below it (needs fingers of 1.7 um or more)
    set njog [llength [lsearch -all -not -regexp [list $d $s] {^(vdd|vss)$}]]
    if {$njog == 2 && [dv $dev w] < 1.7} {error "$dev: w=[dv $dev w] um leaves no room for two Metal3 jogs"}
    set dys [expr {$njog == 2 ? {0.55 -0.55} : {0 0}}]
    foreach k {0 1} net [list $d $s] dy $dys {
        if {$net eq "vdd" || $net eq "vss"} {
            col_rail $u $k $SRAIL($dev)
        } else {
            sd_jog $u $k $net $dy
            lappend LINEY($net) [expr {[lindex $u 2] + $dy}]
        }
    }
    g_jog $u $gn
    lappend LINEY($gn) [gate_y $u]
}
# input resistors, horizontal: Rd across the channel (its pads reach both buses), RB1 on row a's height, RB2 on row b's
set yCh [expr {($yInp + $yInn) / 2.0}]
# (RB1/RB2 start 1 um right of Rd, so that the vcm strap between their left pads passes over Rd's body, not its pad)
foreach r {RB1 Rd RB2} yy [list $yPa $yCh $yPb] {
    set kind [expr {$r eq "Rd" ? "Rd" : "RB"}]
    set xcr [expr {$xRB0 + ($kind eq "RB" ? 1.0 : 0.0) + $L($kind) / 2.0}]
    place $r [set g$kind] $xcr $yy 90
    set xPL($r) [expr {$xcr - $PAD($kind)}]
    set xPR($r) [expr {$xcr + $PAD($kind)}]
}
via 2 $xPR(Rd) $yInp
via 2 $xPL(Rd) $yInn
VW m2 $xPR(RB1) $yInp $yPa 0.3
via 2 $xPR(RB1) $yInp
VW m2 $xPR(RB2) $yPb $yInn 0.3
via 2 $xPR(RB2) $yInn
foreach r {RB1 RB2} yy [list $yPa $yPb] {
    patch m2 $xPL($r) $yy 0.2 0.25
    patch m2 $xPR($r) $yy 0.2 0.25
}
# vcm: a Metal2 strap joining RB1's and RB2's left pads, reached from its line 1.1 um above row a's centre
set yVcmJ [expr {$yPa + 1.1}]
VW m2 $xPL(RB1) $yPb [expr {$yVcmJ + 0.15}] 0.3
via 2 $xPL(RB1) $yVcmJ
jog $xPL(RB1) $yVcmJ vcm
lappend LINEY(vcm) $yVcmJ
# rn also feeds the MX gates' bus; gbl the bleed rows' gate bus (stacked to Metal4 above)
lappend LINEY(rn) $yRn
via 3 $xLine(rn) $yRn
HW m3 [expr {$xLine(rn) - 0.3}] [expr {$xMXc - $WX2 / 2.0 + 0.3}] $yRn 0.5
lappend LINEY(gbl) $yGbl
# ports vb, range, vcm: Metal3 from the left edge inside vdd rail B's height (only Metal1 there) to their lines
foreach net {vb range vcm} dy {1.5 3.0 4.5} {
    set yy [expr {$yVddB0 + $dy}]
    HW m3 0 [expr {$xLine($net) + 0.15}] $yy 0.3
    via 3 $xLine($net) $yy
    lappend LINEY($net) $yy
    pin $net m3 0 [expr {$yy - 0.15}] 0.6 [expr {$yy + 0.15}]
}
foreach net {vb range rn gbl vcm} {
    set ys $LINEY($net)
    VW m4 $xLine($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 0.4
}

# ------------------------------------------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------------------------------------------
pin vdd m1 0.3 [expr {$yVddB0 + 0.3}] 2.7 [expr {$yVddB1 - 0.3}]
pin vss m1 0.3 [expr {$yRailA0 + 0.3}] 2.7 [expr {$yRailA1 - 0.3}]
pin inp m3 0 [expr {$yInp - 0.25}] 0.6 [expr {$yInp + 0.25}]
pin inn m3 0 [expr {$yInn - 0.25}] 0.6 [expr {$yInn + 0.25}]
pin outp m3 [expr {$W - 0.6}] [expr {[lindex $tOp 0] - 0.25}] $W [expr {[lindex $tOp 0] + 0.25}]
pin outn m3 [expr {$W - 0.6}] [expr {[lindex $tOn 0] - 0.25}] $W [expr {[lindex $tOn 0] + 0.25}]

# ------------------------------------------------------------------------------------------------------------------
# Implant marks. Magic's IHP GDS output gives rppd and rhigh no EXTBlock (111/0) and rhigh no nSD (7/0), without which
# they are no resistors to the kit's LVS. As the kit's own PCells draw them: EXTBlock over the device's pSD area and
# its salicide block, nSD identical to pSD on rhigh. Magic writes these layers only from its GDS-layer technology, so
# a second Magic process redraws the same resistor cells (same generator, same parameters, so the same cell names),
# writes them, reloads them in the GDS-layer technology, measures pSD and SalBlock and draws the marks into one cell
# per resistor cell. Those come back 'gds readonly' (their GDS is kept as read) and are placed inside their resistor
# cells before this script's one and only GDS write (a second write from one Magic session loses the generated
# EXTBlock and pSD of the cells already written).
# ------------------------------------------------------------------------------------------------------------------
set mtcl build/layout/culdi_amp_marks.tcl
set rgds build/layout/culdi_amp_res.gds
set mgds build/layout/culdi_amp_marks.gds
set fh [open $mtcl w]
puts $fh "cellname rename (UNNAMED) culdi_amp_res"
foreach key [lsort [array names RC]] {
    lassign $key model w l
    puts $fh "set gc \[magic::gencell_makecell sg13g2::$model w [g $w] l [g $l] m 1 nx 1 guard 0 bar 0 doports 0\]"
    puts $fh {load culdi_amp_res; box values 0 0 0 0; getcell $gc child 0 0 parent 0 0}
}
puts $fh "gds write $rgds"
puts $fh "load culdi_amp_res_empty"
puts $fh {foreach c [cellname list allcells] {if {$c ne "culdi_amp_res_empty"} {cellname delete $c}}}
puts $fh "tech load $PDKPATH/libs.tech/magic/ihp-sg13g2-GDS.tech"
puts $fh "units microns"
puts $fh "gds read $rgds"
puts $fh {set marks {}
foreach c [cellname list allcells] {
    if {![regexp {^(rppd|rhigh)_} $c -> kind]} continue
    load $c
    box values -1000um -1000um 1000um 1000um
    select area PSD
    set p [select bbox]
    select clear
    select area SBLK
    set s [select bbox]
    select clear
    if {[llength $p] != 4 || [llength $s] != 4} {error "$c: no pSD or SalBlock found"}
    cellname create ${c}_mk
    load ${c}_mk
    foreach r [list $p $s] {box values {*}[lmap v $r {set v ${v}um}]; paint EXTBLOCK}
    if {$kind eq "rhigh"} {box values {*}[lmap v $p {set v ${v}um}]; paint NSD}
    lappend marks ${c}_mk
}
cellname create culdi_amp_marks
load culdi_amp_marks
foreach m $marks {box values 0 0 0 0; getcell $m child 0 0 parent 0 0}}
puts $fh "gds write $mgds"
puts $fh "quit -noprompt"
close $fh
file delete -force $rgds $mgds
exec magic -dnull -noconsole -rcfile $PDKPATH/libs.tech/magic/ihp-sg13g2.magicrc $mtcl >@ stdout 2>@ stderr
if {![file exists $mgds]} {error "the implant marks were not written ($mgds)"}
gds readonly true
gds read $mgds
gds readonly false
foreach key [array names RC] {
    set c [lindex $RC($key) 0]
    if {![regexp {^(rppd|rhigh)_} $c]} continue
    if {[lsearch [cellname list allcells] ${c}_mk] < 0} {error "no implant marks for $c"}
    load $c
    box values 0 0 0 0
    getcell ${c}_mk child 0 0 parent 0 0
}
load $cell
select clear

select top cell
puts "culdi_amp: drawn [box values]"
gds write $gdsout
quit -noprompt
