* CULDI model replay: a seeded random di/dt record through the whole sensor, for the model bench's replay row.
* Not a deck of its own: scripts/model_bench.tcl writes a run deck that includes the corner's header, the leaf
* netlist and this file, and writes replay_pwl.inc beside it: the record tests/cases/model_replay.pwl (written by
* scripts/replay_record.tcl) as the PWL current source iprim from 0 into pa, each value isc times the file's.
* The primary is driven as benches/transfer.sp drives its staircase: the current source with 10 kohm across it,
* vsense recording the primary current. Wide range with the file's record (isc = 1, peak 80 % of 500 mA/ns), then
* the fine range with the same record scaled by 0.2 (peak 80 % of 100 mA/ns).
* Writes replay_wide.txt and replay_fine.txt: v(pin) and i(vsense) every 5 ps over the record's 52 ns.
* Time step at most 20 ps, as the transfer bench's; each of the record's points (50 ps apart) is a breakpoint.
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
.param rsel=0 isc=1
vvdd vsup 0 {vdd}
vrng rngsrc 0 {rsel*vdd}
.include replay_pwl.inc
rprim pa 0 10k
vsense pa p1 0
xtb vsup p1 0 rngsrc pin culdi_tb
.control
tran 5p 52n 0 20p
linearize v(pin) i(vsense)
wrdata replay_wide.txt v(pin) i(vsense)
alterparam isc=0.2
alterparam rsel=1
reset
tran 5p 52n 0 20p
linearize v(pin) i(vsense)
wrdata replay_fine.txt v(pin) i(vsense)
.endc
.end
