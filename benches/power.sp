* CULDI power bench: sensor supply power, aggressor idle (no primary current), mean of vdd x i(vdd) over 20 ns
* of a transient (a failed operating point would otherwise pass unseen). The bench bias current comes from vdd too.
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
vvdd vsup 0 {vdd}
vrng rngsrc 0 0
rprim p1 0 10k
xtb vsup p1 0 rngsrc pin culdi_tb
.control
tran 10p 25n
let psup = -v(vsup)*i(vvdd)*1e3
meas tran sensor_mw avg psup from=5n to=25n
.endc
.end
