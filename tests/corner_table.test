# corner_table.test -- scripts/corner_table.tcl on run logs with known figures: the signed change per corner, the
# product against the targets, and failures on a missing log, a missing or twice-printed figure, and a product that
# disagrees with the measured transfer.

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Write the logs of the blocks and ledger benches for one corner; scale multiplies the amplifier's gain.
proc logs {dir corner scale {drop ""} {twice ""} {hfactor 1.0}} {
    set b [file join $dir blocks $corner]
    set l [file join $dir ledger $corner]
    file mkdir $b $l
    set f {}
    foreach r {wide fine} a1 {2.5 6.0} g {1.4 2.0} {
        set a1 [expr {$a1 * $scale}]
        set prod [expr {0.93 * $a1 * $g * $g / 2 * 0.8 / 10}]
        lappend f ain_$r 0.93 a1_$r $a1 ga_$r $g gb_$r $g a3_$r 0.8 prod_$r $prod h_$r [expr {$prod * $hfactor}]
        lappend f fin_${r}_ghz 7.0 fa1_${r}_ghz 3.0 fga_${r}_ghz 2.5 fgb_${r}_ghz 2.6 fa3_${r}_ghz 12.0
    }
    lappend f iamp_ma 4.0 irng_ma 2.0 idrv_ma 3.6 ibias_ma 0.8 idd_ma 10.4
    set text "some ngspice chatter\n"
    foreach {n v} $f {
        if {$n eq $drop} continue
        append text "$n = $v\n"
        if {$n eq $twice} { append text "$n = $v\n" }
    }
    t::writefile [file join $b run.log] $text
    set text ""
    foreach r {wide fine} { foreach k {amp rga rgb drv} { append text "room_${k}_${r}_mv = 120\n" } }
    t::writefile [file join $l command.log] $text
}

test table-known {two corners: signed change and the product against its target} -body {
    set d [t::dir ok]
    logs $d tt 1.0
    logs $d slow_cold 0.9
    set r [t::run corner_table.tcl --runs $d --corners tt,slow_cold]
    set o [dict get $r out]
    # wide product at tt: 0.93 * 2.5 * 1.96 / 2 * 0.8 / 10 = 0.18228, -8.9 % of 0.20; at slow_cold 10 % less
    list [dict get $r rc] \
        [regexp {\| amplifier, A1 \| wide \| 2\.500 \| 2\.250 \(-10\.0 %\) \|} $o] \
        [regexp {\| product \(mV per mA/ns\) \| wide \| 0\.1823, -8\.9 % of 0\.20 \| 0\.1641 \(-10\.0 %\), -18\.0 % of 0\.20 \|} $o] \
        [regexp {\| sensor, all \| 10\.40 \| 10\.40 \|} $o] [regexp {\| range stage B \| fine \| 120 \| 120 \|} $o]
} -result {0 1 1 1 1}

test table-order {corners in the other order: the first one is the reference} -body {
    set d [t::dir order]
    logs $d tt 1.0
    logs $d slow_cold 0.9
    set r [t::run corner_table.tcl --runs $d --corners slow_cold,tt]
    list [dict get $r rc] [regexp {\| amplifier, A1 \| wide \| 2\.250 \| 2\.500 \(\+11\.1 %\) \|} [dict get $r out]]
} -result {0 1}

test table-missing-log {a corner with no log fails} -body {
    set d [t::dir nolog]
    logs $d tt 1.0
    set r [t::run corner_table.tcl --runs $d --corners tt,slow_hot]
    list [expr {[dict get $r rc] != 0}] [regexp {missing} [dict get $r err]]
} -result {1 1}

test table-missing-figure {a figure missing from a log fails} -body {
    set d [t::dir nofig]
    logs $d tt 1.0 ga_fine
    set r [t::run corner_table.tcl --runs $d --corners tt]
    list [expr {[dict get $r rc] != 0}] [regexp {no figure ga_fine} [dict get $r err]]
} -result {1 1}

test table-twice {a figure printed twice fails} -body {
    set d [t::dir twice]
    logs $d tt 1.0 "" a1_wide
    set r [t::run corner_table.tcl --runs $d --corners tt]
    list [expr {[dict get $r rc] != 0}] [regexp {printed twice} [dict get $r err]]
} -result {1 1}

test table-product {a product 2 % off the measured transfer fails (a block's figure is wrong)} -body {
    set d [t::dir prod]
    logs $d tt 1.0 "" "" 1.02
    set r [t::run corner_table.tcl --runs $d --corners tt]
    list [expr {[dict get $r rc] != 0}] [regexp {differ by more than 1} [dict get $r err]]
} -result {1 1}

cleanupTests
t::cleanup
