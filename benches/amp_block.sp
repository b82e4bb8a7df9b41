* culdi_amp block bench: the amplifier between its real source (the coupled coil) and its real load (culdi_range)
* A plain ngspice deck for `signoff sim`: signoff supplies the models, .temp, {vdd} and the cells culdi_amp (extracted
* from its layout, or its schematic with --schematic), culdi_bias and culdi_range (schematics, build/spice). It holds no
* model, library or cell of its own; spice/culdi_coil.spice is the bench-side coil model.
*
* Source: an ac current of 1 A in the coil's primary (10 kohm across the source); the secondary's ends coilp/coiln drive
*   inp/inn directly, with the amplifier's own Rd across them (as xdut in spice/culdi.spice sees them).
* Bias: culdi_bias from the bench's 50 uA (1 Mohm across it) as in spice/culdi_tb.spice; vcm and vb to the amplifier,
*   vr and vg2 to the range stage.
* Load: one culdi_range stage on a1p/a1n (its coupling capacitors, bias and drains), range from {rsel*vdd} through 1 kohm.
* Supply: {vdd} through 0.5 nH and 0.1 ohm, vss the same to bench ground, as in spice/culdi_tb.spice.
*
* Prints (name = number), for R in wide and fine (range = 0, 1):
*   a1_R        |V(a1p, a1n) / V(coilp, coiln)| at 20 MHz: the amplifier's differential gain into its real load
*   fa1_R_ghz   -3 dB frequency of that ratio (against its 20 MHz value)
* and from the operating point on the wide range: iamp_ma (the amplifier's vdd pin current), vout_v (a1p's DC level).
.global sub!
vsub sub! 0 0
.include spice/culdi_coil.spice
.param rsel=0

vsup vsup 0 {vdd}
lsup vsup vsup1 0.5n
rsup vsup1 vdd 0.1
rgnd vss vss1 0.1
lgnd vss1 0 0.5n

* bias: the bench current into culdi_bias
ibias vdd ibias dc 50u
ribias vdd ibias 1meg
xbias vdd vss ibias vcm vb vr vg2 vg3 culdi_bias

* source: the coil, its primary fed by an ac current
iprim 0 pa dc 0 ac 1
rprim pa 0 10k
xcoil pa 0 coilp coiln vss culdi_coil

* range select, as culdi_tb drives it
vrng rngsrc 0 {rsel*vdd}
rrng rngsrc range 1k

* the block (its vdd pin through a 0 V sensor) and its next stage
vamp vdd vdda 0
xdut vdda vss vcm vb range coilp coiln a1p a1n culdi_amp
xrga vdd vss vr vg2 range a1p a1n bp bn culdi_range

.control
op
let iamp_ma = 1e3*i(vamp)
let vout_v = v(a1p)
print iamp_ma vout_v
alterparam rsel=0
reset
ac dec 40 20meg 40g
let r_a1 = mag((v(a1p) - v(a1n))/(v(coilp) - v(coiln)))
let a1_wide = r_a1[0]
meas ac f3_wide_hz when r_a1=a1_wide/sqrt(2) fall=1
let fa1_wide_ghz = f3_wide_hz/1e9
print a1_wide fa1_wide_ghz
alterparam rsel=1
reset
ac dec 40 20meg 40g
let r_a1 = mag((v(a1p) - v(a1n))/(v(coilp) - v(coiln)))
let a1_fine = r_a1[0]
meas ac f3_fine_hz when r_a1=a1_fine/sqrt(2) fall=1
let fa1_fine_ghz = f3_fine_hz/1e9
print a1_fine fa1_fine_ghz
.endc
.end
