# errors.test -- every script fails (non-zero exit, message on stderr, no figure for
# what it could not compute) on a missing, empty or garbled input, as the benches
# call it.

source [file join [file dirname [file normalize [info script]]] support.tcl]

# Corrupt a wrdata file in one way.
proc corrupt {file how} {
    if {$how eq "missing"} { file delete $file; return }
    if {$how eq "empty"} { t::writefile $file ""; return }
    set rows [split [string trim [t::readfile $file] \n] \n]
    set w [regexp -all -inline {\S+} [lindex $rows 5]]
    switch -- $how {
        field   { lset rows 5 [join [lreplace $w 1 1 1.0e-0x3] " "] }
        nan     { lset rows 5 [join [lreplace $w 1 1 nan] " "] }
        columns { lset rows 5 [join [lrange $w 0 end-1] " "] }
        nonmono {
            set a [lindex $rows 5]
            lset rows 5 [lindex $rows 6]
            lset rows 6 $a
        }
        short   { set rows [lrange $rows 0 1] }
    }
    t::writefile $file [join $rows \n]\n
}

set HOWS {missing empty field nan columns nonmono short}

# post_transfer: the fine file broken, the wide figures still printed.
foreach how $HOWS {
    test errors-transfer-$how "post_transfer, stair_fine.txt $how" -body {
        set d [t::dir tr$how]
        t::stairs $d
        corrupt [file join $d stair_fine.txt] $how
        set r [t::run post_transfer.tcl --dir $d --t0 5e-9 --step 10e-9]
        list [expr {[dict get $r rc] != 0}] [t::has $r gain_fine] [t::has $r lin_fine_pct] \
            [t::has $r mc_pass] [t::has $r gain_wide] [expr {[string trim [dict get $r err]] ne ""}]
    } -result {1 0 0 0 1 1}
}

# post_ac: the wide file broken.
foreach how $HOWS {
    test errors-ac-$how "post_ac, ac_wide.txt $how" -body {
        set d [t::dir ac$how]
        t::acfile [file join $d ac_wide.txt] {t::h_onepole 0.2 1.3e9}
        t::acfile [file join $d ac_fine.txt] {t::h_onepole 1.0 0.6e9}
        corrupt [file join $d ac_wide.txt] $how
        set r [t::run post_ac.tcl --dir $d]
        list [expr {[dict get $r rc] != 0}] [t::has $r bw_wide_mhz] [t::has $r mid_wide] \
            [t::has $r peaking_wide_db] [t::has $r peaking_db] [t::has $r onepole_dev_db] \
            [t::has $r bw_fine_mhz] [expr {[string trim [dict get $r err]] ne ""}]
    } -result {1 0 0 0 0 0 1 1}
}

# bw.tcl: nothing on stdout.
foreach how $HOWS {
    test errors-bw-$how "bw.tcl, $how file" -body {
        set d [t::dir bw$how]
        set f [file join $d ac.txt]
        t::acfile $f {t::h_onepole 0.2 1.3e9}
        corrupt $f $how
        set r [t::run bw.tcl $f]
        list [dict get $r rc] [dict get $r out]
    } -result {1 {}}
}

# peak.tcl: nothing on stdout.
foreach how $HOWS {
    test errors-peak-$how "peak.tcl, $how file" -body {
        set d [t::dir pk$how]
        set f [file join $d rep.txt]
        set t [t::times 3000 2e-12]
        t::wrdata $f [list $t [t::ramp $t 1e-9 4e-9 400.0]]
        corrupt $f $how
        set r [t::run peak.tcl $f 1e9 500]
        list [dict get $r rc] [dict get $r out]
    } -result {1 {}}
}

# post_noise: ac_wide.txt broken (no figure at all), then noise_totals.txt broken.
foreach how $HOWS {
    test errors-noise-ac-$how "post_noise, ac_wide.txt $how" -body {
        set d [t::dir nz$how]
        file copy [file join [file dirname [file normalize [info script]]] cases noise_totals_small.txt] \
            [file join $d noise_totals.txt]
        t::acfile [file join $d ac_wide.txt] {t::h_flat 0.2} [t::sweep 10]
        corrupt [file join $d ac_wide.txt] $how
        set r [t::run post_noise.tcl --dir $d]
        list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]]
    } -result {1 0}
}
foreach how {missing empty field} {
    test errors-noise-totals-$how "post_noise, noise_totals.txt $how" -body {
        set d [t::dir nt$how]
        set f [file join $d noise_totals.txt]
        file copy [file join [file dirname [file normalize [info script]]] cases noise_totals_small.txt] $f
        t::acfile [file join $d ac_wide.txt] {t::h_flat 0.2} [t::sweep 10]
        switch -- $how {
            missing { file delete $f }
            empty   { t::writefile $f "" }
            field   { t::writefile $f [string map {"onoise_total_rl = 8.866779e-05" "onoise_total_rl 8.866779e-05"} [t::readfile $f]] }
        }
        set r [t::run post_noise.tcl --dir $d]
        list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]]
    } -result {1 0}
}

# post_system: each of the three fine files broken; the wide figures still printed.
foreach file {sys_ac_fine.txt sys_rand_fine.txt sys_rep_fine.txt} {
    foreach how $HOWS {
        test errors-system-[file rootname $file]-$how "post_system, $file $how" -body {
            set d [t::dir sy$how]
            t::sysrange $d wide {n 4000 skip 3e-9}
            t::sysrange $d fine {fs 100.0 gain 1.0 fc 0.6e9 n 4000 skip 3e-9}
            corrupt [file join $d $file] $how
            set r [t::run post_system.tcl --dir $d --skip 3e-9 --vcore 1.2]
            list [expr {[dict get $r rc] != 0}] [t::has $r track_fine] [t::has $r gain_sys_fine] \
                [t::has $r delay_fine_ps] [t::has $r track_wide]
        } -result {1 0 0 0 1}
    }
}

t::cleanup
cleanupTests
