* CULDI range-change bench: the DC level of every stage output just before and 40 ns after the range pin switches
* from wide to fine (1 kohm source, 100 ps edge), with no primary current. Every stage output drives a coupling
* capacitor (cap_cmim into the next gate, or into the driver), whose far side relaxes with a 10 us time constant:
* a step in a DC level there passes on as an offset of the next stage until it decays. The amplifier keeps its
* outputs' DC level by switching its load and its bleed together; the range stages switch only their degeneration,
* which carries no DC.
* Prints step_a1_mv, step_b_mv, step_a2_mv: the change of each output pair's DC level (mV, signed: the larger in
* magnitude of the two sides), step_cm_a1_mv, the change of the amplifier's common mode, and each node's level before
* and after (a1p_before ... a2n_after, V against the sensor's vss).
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
vvdd vsup 0 {vdd}
vrng rngsrc 0 pwl(0 0 20n 0 20.1n {vdd})
rprim p1 0 10k
xtb vsup p1 0 rngsrc pin culdi_tb
.control
save v(xtb.xdut.a1p) v(xtb.xdut.a1n) v(xtb.xdut.bp) v(xtb.xdut.bn) v(xtb.xdut.a2p) v(xtb.xdut.a2n) v(xtb.vss)
tran 10p 60n 0 50p
let da1p = v(xtb.xdut.a1p) - v(xtb.vss)
meas tran a1p_before find da1p at=19.5n
meas tran a1p_after find da1p at=60n
let da1n = v(xtb.xdut.a1n) - v(xtb.vss)
meas tran a1n_before find da1n at=19.5n
meas tran a1n_after find da1n at=60n
let sp = a1p_after - a1p_before
let sn = a1n_after - a1n_before
let step_a1_mv = 1000*((abs(sp) ge abs(sn))*sp + (abs(sp) lt abs(sn))*sn)
let dbp = v(xtb.xdut.bp) - v(xtb.vss)
meas tran bp_before find dbp at=19.5n
meas tran bp_after find dbp at=60n
let dbn = v(xtb.xdut.bn) - v(xtb.vss)
meas tran bn_before find dbn at=19.5n
meas tran bn_after find dbn at=60n
let sp = bp_after - bp_before
let sn = bn_after - bn_before
let step_b_mv = 1000*((abs(sp) ge abs(sn))*sp + (abs(sp) lt abs(sn))*sn)
let da2p = v(xtb.xdut.a2p) - v(xtb.vss)
meas tran a2p_before find da2p at=19.5n
meas tran a2p_after find da2p at=60n
let da2n = v(xtb.xdut.a2n) - v(xtb.vss)
meas tran a2n_before find da2n at=19.5n
meas tran a2n_after find da2n at=60n
let sp = a2p_after - a2p_before
let sn = a2n_after - a2n_before
let step_a2_mv = 1000*((abs(sp) ge abs(sn))*sp + (abs(sp) lt abs(sn))*sn)
let step_cm_a1_mv = 1000*((a1p_after + a1n_after) - (a1p_before + a1n_before))/2
print step_a1_mv step_b_mv step_a2_mv step_cm_a1_mv
.endc
.end
