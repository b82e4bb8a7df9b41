* CULDI ac bench: H(f) = V(pin) / (j 2 pi f I(L1)) on each range, in mV per mA/ns (design review D2).
* A 1 A ac current in the primary, swept from 100 kHz to 20 GHz at 40 points a decade; the start, 20 MHz / 10^(92/40),
* puts the midband reference 20 MHz on the grid. Below 20 MHz the sweep shows the droop of the coupling networks.
* Post: scripts/post_ac.tcl (bw_wide_mhz, bw_fine_mhz, peaking_db, onepole_dev_db, and the flatness from 1 to
* 100 MHz against |H(20 MHz)|: flat_wide_pct, flat_fine_pct, flat_pct).
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
.param rsel=0
vvdd vsup 0 {vdd}
vrng rngsrc 0 {rsel*vdd}
iprim 0 pa dc 0 ac 1
rprim pa 0 10k
vsense pa p1 0
xtb vsup p1 0 rngsrc pin culdi_tb
.control
ac dec 40 100.2374k 20g
wrdata ac_wide.txt v(pin) i(vsense)
alterparam rsel=1
reset
ac dec 40 100.2374k 20g
wrdata ac_fine.txt v(pin) i(vsense)
.endc
.end
