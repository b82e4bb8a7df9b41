* CULDI transfer bench: gain and linearity on each range from a staircase of constant di/dt in the primary.
* Levels 0, +0.2, -0.2, +0.4, -0.4 ... +1, -1 times full scale, 2 ns each from 2 ns on, in this zero-mean
* alternating order so that the coupling capacitors and the DC block do not droop into the fit (design review D9).
* The primary is fed by a current source with 10 kohm across it; vsense records the primary current.
* Design review D1: the bias nodes' ripple over the wide staircase, as % of the swing of the stage each one feeds
* (each against the rail it is referred to: vb, a PMOS gate level, against vdd, the others against the sensor's vss;
* vcm: the amplifier's input; vb: the amplifier's bleed gates, against its outputs;
* vr: the range stages' sinks and vg2: their gates, against range A's gate; vg3: the driver's sink, against its input).
* Post: scripts/post_transfer.tcl fits each range (gain_wide, gain_fine, lin_wide_pct, lin_fine_pct, mc_pass).
* Time step at most 20 ps: about 40 points a period at the chain's 1.3 GHz band; 10 ps gave the same four digits of
* every fitted figure on the extracted core at slow_cold in 1.6 times the time.
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
.param fs=5e8 rsel=0 tstep=2n
.param a1={0.2*fs*tstep}
vvdd vsup 0 {vdd}
vrng rngsrc 0 {rsel*vdd}
iprim 0 pa pwl(0 0 2n 0 4n 0 6n {a1} 8n 0 10n {2*a1} 12n 0 14n {3*a1} 16n 0 18n {4*a1} 20n 0 22n {5*a1} 24n 0 26n 0)
rprim pa 0 10k
vsense pa p1 0
xtb vsup p1 0 rngsrc pin culdi_tb
.control
tran 5p 25n 0 20p
let b_vcm = v(xtb.xdut.vcm) - v(xtb.vss)
meas tran pp_vcm pp b_vcm from=3n to=24n
let b_vb = v(xtb.vdd) - v(xtb.xdut.vb)
meas tran pp_vb pp b_vb from=3n to=24n
let b_vr = v(xtb.xdut.vr) - v(xtb.vss)
meas tran pp_vr pp b_vr from=3n to=24n
let b_vg2 = v(xtb.xdut.vg2) - v(xtb.vss)
meas tran pp_vg2 pp b_vg2 from=3n to=24n
let b_vg3 = v(xtb.xdut.vg3) - v(xtb.vss)
meas tran pp_vg3 pp b_vg3 from=3n to=24n
let vin = v(xtb.coilp) - v(xtb.coiln)
meas tran pp_in pp vin from=3n to=24n
meas tran pp_a1 pp v(xtb.xdut.a1p) from=3n to=24n
meas tran pp_g2 pp v(xtb.xdut.xrga.gp) from=3n to=24n
meas tran pp_a2 pp v(xtb.xdut.a2p) from=3n to=24n
let ripple_vcm_pct = 100*pp_vcm/pp_in
let ripple_vb_pct = 100*pp_vb/pp_a1
let ripple_vr_pct = 100*pp_vr/pp_g2
let ripple_vg2_pct = 100*pp_vg2/pp_g2
let ripple_vg3_pct = 100*pp_vg3/pp_a2
print ripple_vcm_pct ripple_vb_pct ripple_vr_pct ripple_vg2_pct ripple_vg3_pct
linearize v(pin) i(vsense)
wrdata stair_wide.txt v(pin) i(vsense)
alterparam fs=1e8
alterparam rsel=1
reset
tran 5p 25n 0 20p
linearize v(pin) i(vsense)
wrdata stair_fine.txt v(pin) i(vsense)
.endc
.end
