* CULDI model fit: each block of the chain between its own input and output in the whole sensor, for the real-number
* model's gains, poles and limits. Not a deck of its own: scripts/model_bench.tcl writes a run deck that includes the
* corner's header, the leaf netlist (culdi_bias, culdi_amp, culdi_range, culdi_drv) and this file.
* The sensor is wired here from the leaves as spice/culdi.spice wires it (mb_culdi below), not through that file, so
* that a slip in the level above the leaves stays out of the model's fit. Every block is driven by the output of the
* one before and loaded by the one after, as benches/blocks.sp measures them: the real coil into the amplifier, range
* stage A behind the amplifier, range stage B behind A, the driver behind B with the pad, bond wire, DC block and
* 50 ohm. The ratios multiply to the whole transfer V(pin) / EMF, so the model's gain and poles are the sensor's.
* (1) .ac, 1 kHz to 30 GHz, on each range: a 1 A ac current in the primary; the ratios' gain at 20 MHz, poles and
*     low corners.
* (2) A 50 MHz sine of di/dt whose amplitude rises linearly from 0 to 2 x the range's full scale over 60 ns, on each
*     range: each block's large-signal transfer, its input as the block before gives it, for its limits. The sine is
*     a time-only B source across the primary's ac current source, idle in .ac.
* Writes, for R in wide and fine: mb_ac_R.txt (complex: i(vsense), then the coil's V(coilp, coiln), V(a1p, a1n),
* V(bp, bn), V(a2p, a2n)/2 and V(pin)) and mb_tr_R.txt (real: the same five voltages).
* The bench environment is that of spice/culdi_tb.spice: 0.5 nH and 0.1 ohm supply and ground leads, 50 uA bias
* with 1 Mohm across it, range through 1 kohm; the primary fed by a current with 10 kohm across it.
.param rsel=0 fls=50meg tls=60n
* Ramp amplitude (peak primary current): 2 x the range's full scale of di/dt (500 or 100 mA/ns) at 50 MHz.
.param ip_pk={(rsel*200e6 + (1-rsel)*1000e6)/(6.283185307*fls)}
.include spice/culdi_coil.spice
vvdd vsup 0 {vdd}
vrng rngsrc 0 {rsel*vdd}
vio iovdd 0 {viovdd}

* the sensor, as spice/culdi.spice wires it: bias, amplifier, range stages A and B, driver, its decoupling and the
* coil leads' wire estimates
.subckt mb_culdi vdd vss ibias coilp coiln range out
xbias vdd vss ibias vcm vb vr vg2 vg3 culdi_bias
xamp  vdd vss vcm vb range coilp coiln a1p a1n culdi_amp
xrga  vdd vss vr vg2 range a1p a1n bp bn culdi_range
xrgb  vdd vss vr vg2 range bp bn a2p a2n culdi_range
xdrv  vdd vss vg3 a2p a2n out culdi_drv
xcdec1 vdd cdec cap_cmim w=58e-6 l=58e-6 m=1
xcdec2 vdd cdec cap_cmim w=58e-6 l=58e-6 m=1
xrdec  cdec vss vss rsil w=4e-6 l=2.3e-6 m=1 b=0
cw_coilp coilp vss 15f
cw_coiln coiln vss 15f
.ends mb_culdi

* the bench environment (spice/culdi_tb.spice): supply and ground leads, bias current, range resistor; the pad,
* bond wire, DC block and 50 ohm after the driver's output
lvdd vsup nvdd 0.5n
rvdd nvdd vdd 0.1
lvss vss nvss 0.5n
rvss nvss 0 0.1
ibias vdd ibias dc 50u
ribias vdd ibias 1meg
rrng rngsrc range 1k
xpad vss vdd 0 iovdd out padres sg13g2_IOPadAnalog
lbond out nbond 1n
cblock nbond pin 1u
rload pin 0 50

* the primary: ac current and the ramped sine, 10 kohm across them
iprim 0 pa dc 0 ac 1
bprim 0 pa i = {ip_pk/tls}*time*sin({6.283185307*fls}*time)
rprim pa 0 10k
vsense pa p1 0
xcoil p1 0 coilp coiln vss culdi_coil
xs vdd vss ibias coilp coiln range out mb_culdi

.control
foreach r 0 1
  alterparam rsel = $r
  reset
  if $r = 0
    set rn = wide
  else
    set rn = fine
  end
  ac dec 20 1k 30g
  let u1 = v(coilp) - v(coiln)
  let y1 = v(xs.a1p) - v(xs.a1n)
  let y2 = v(xs.bp) - v(xs.bn)
  let y3 = (v(xs.a2p) - v(xs.a2n))/2
  let y4 = v(pin)
  wrdata mb_ac_{$rn}.txt i(vsense) u1 y1 y2 y3 y4
  tran 50p 60n 0 100p
  linearize v(coilp) v(coiln) v(xs.a1p) v(xs.a1n) v(xs.bp) v(xs.bn) v(xs.a2p) v(xs.a2n) v(pin)
  let u1 = v(coilp) - v(coiln)
  let y1 = v(xs.a1p) - v(xs.a1n)
  let y2 = v(xs.bp) - v(xs.bn)
  let y3 = (v(xs.a2p) - v(xs.a2n))/2
  let y4 = v(pin)
  wrdata mb_tr_{$rn}.txt u1 y1 y2 y3 y4
end
.endc
