* CULDI model fit: each block of the chain on its own, for the real-number model's gains, poles and limits.
* Not a deck of its own: scripts/model_bench.tcl writes a run deck that includes the corner's header, the
* leaf netlist (culdi_bias, culdi_amp, culdi_range, culdi_drv) and this file. The blocks are wired here from the
* leaves, not through spice/culdi.spice, so a slip in the level above the leaves stays out of the model's fit.
* Four benches, each with its own supply lead, bias block and range input, each block loaded by its next stage
* (and that stage by the one after, where there is one):
*   1  the coil's secondary (culdi_coil, primary fed by a current) into the amplifier, loaded by range stage A
*      (loaded by range stage B): the coil ratio V(coilp,coiln)/EMF and the amplifier's V(a1)/V(coil)
*   2  range stage A from a differential source of 2 x 100 ohm, loaded by range stage B (loaded by the driver)
*   3  range stage B from the same kind of source, loaded by the driver with its pad, bond wire, DC block, 50 ohm
*   4  the driver from the same kind of source (anti-phase inputs), with its pad, bond wire, DC block and 50 ohm
* (1) .ac, 1 kHz to 30 GHz, on each range: ratios for the gain at 20 MHz, the poles and the low corners.
* (2) A 50 MHz sine whose amplitude rises linearly from 0 to 2 x the block's full-scale input (tt) over 60 ns,
*     on each range: the block's large-signal transfer for its limits. The sine is a time-only B source beside
*     each .ac source (in series with a voltage source, across the primary's current source), idle in .ac.
* Writes, for R in wide and fine: mb_ac_R.txt (complex: i(vsense1), v(coil), v(a1), then the input and output
* of benches 2 to 4) and mb_tr_R.txt (real: the input and output of each of the four blocks, differential).
* The bench environment is that of spice/culdi_tb.spice: 0.5 nH and 0.1 ohm supply and ground leads, 50 uA bias
* with 1 Mohm across it, range through 1 kohm; each bench's supply has 10 pF with 5 ohm across it, as the sensor.
.param rsel=0 fls=50meg tls=60n
* Ramp amplitudes (peak): 2 x each block's full-scale input at tt on the range (corner-by-block table).
.param ip_pk={(rsel*200e6 + (1-rsel)*1000e6)/(6.283185307*fls)}
.param ua_pk={rsel*0.14 + (1-rsel)*0.28}
.param ub_pk={rsel*0.28 + (1-rsel)*0.40}
.param ud_pk=0.60
.include spice/culdi_coil.spice
vvdd vsup 0 {vdd}
vrng rngsrc 0 {rsel*vdd}
vio iovdd 0 {viovdd}

.subckt mb_env vsup rngsrc vdd vss ibias range
lvdd vsup nvdd 0.5n
rvdd nvdd vdd 0.1
lvss vss nvss 0.5n
rvss nvss 0 0.1
ibias vdd ibias dc 50u
ribias vdd ibias 1meg
rrng rngsrc range 1k
cdec vdd ndec 10.1p
rdec ndec vss 5
.ends mb_env

* pad, bond wire, DC block and 50 ohm after the driver's output
.subckt mb_pin vdd vss out iovdd pin
xpad vss vdd 0 iovdd out padres sg13g2_IOPadAnalog
lbond out nbond 1n
cblock nbond pin 1u
rload pin 0 50
.ends mb_pin

* differential source: dc 0.6 V, ac +-0.5, the ramped sine +-u/2 in series, 100 ohm each side
.subckt mb_src inp inn upk=0.1
vsp sp0 0 dc 0.6 ac 0.5
vsn sn0 0 dc 0.6 ac 0.5 180
bsp sp1 sp0 v = {0.5*upk/tls}*time*sin({6.283185307*fls}*time)
bsn sn1 sn0 v = {-0.5*upk/tls}*time*sin({6.283185307*fls}*time)
rsp sp1 inp 100
rsn sn1 inn 100
.ends mb_src

* 1: coil and amplifier
iprim 0 pa1 dc 0 ac 1
bprim 0 pa1 i = {ip_pk/tls}*time*sin({6.283185307*fls}*time)
rprim pa1 0 10k
vsense1 pa1 p1 0
xe1 vsup rngsrc vdd1 vss1 ib1 rg1 mb_env
xb1 vdd1 vss1 ib1 vcm1 vb1 vr1 vg21 vg31 culdi_bias
xcoil1 p1 0 coilp1 coiln1 vss1 culdi_coil
cwp1 coilp1 vss1 15f
cwn1 coiln1 vss1 15f
xamp1 vdd1 vss1 vcm1 vb1 rg1 coilp1 coiln1 a1p1 a1n1 culdi_amp
xla1 vdd1 vss1 vr1 vg21 rg1 a1p1 a1n1 bp1 bn1 culdi_range
xlb1 vdd1 vss1 vr1 vg21 rg1 bp1 bn1 a2p1 a2n1 culdi_range

* 2: range stage A
xs2 ip2 in2 mb_src upk={ua_pk}
xe2 vsup rngsrc vdd2 vss2 ib2 rg2 mb_env
xb2 vdd2 vss2 ib2 vcm2 vb2 vr2 vg22 vg32 culdi_bias
xga2 vdd2 vss2 vr2 vg22 rg2 ip2 in2 bp2 bn2 culdi_range
xlb2 vdd2 vss2 vr2 vg22 rg2 bp2 bn2 a2p2 a2n2 culdi_range
xld2 vdd2 vss2 vg32 a2p2 a2n2 out2 culdi_drv
xpin2 vdd2 vss2 out2 iovdd pin2 mb_pin

* 3: range stage B
xs3 ip3 in3 mb_src upk={ub_pk}
xe3 vsup rngsrc vdd3 vss3 ib3 rg3 mb_env
xb3 vdd3 vss3 ib3 vcm3 vb3 vr3 vg23 vg33 culdi_bias
xgb3 vdd3 vss3 vr3 vg23 rg3 ip3 in3 a2p3 a2n3 culdi_range
xld3 vdd3 vss3 vg33 a2p3 a2n3 out3 culdi_drv
xpin3 vdd3 vss3 out3 iovdd pin3 mb_pin

* 4: driver
xs4 ip4 in4 mb_src upk={ud_pk}
xe4 vsup rngsrc vdd4 vss4 ib4 rg4 mb_env
xb4 vdd4 vss4 ib4 vcm4 vb4 vr4 vg24 vg34 culdi_bias
xdrv4 vdd4 vss4 vg34 ip4 in4 out4 culdi_drv
xpin4 vdd4 vss4 out4 iovdd pin4 mb_pin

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
  let u1 = v(coilp1) - v(coiln1)
  let y1 = v(a1p1) - v(a1n1)
  let u2 = v(ip2) - v(in2)
  let y2 = v(bp2) - v(bn2)
  let u3 = v(ip3) - v(in3)
  let y3 = v(a2p3) - v(a2n3)
  let u4 = (v(ip4) - v(in4))/2
  let y4 = v(pin4)
  wrdata mb_ac_{$rn}.txt i(vsense1) u1 y1 u2 y2 u3 y3 u4 y4
  tran 50p 60n 0 100p
  linearize v(coilp1) v(coiln1) v(a1p1) v(a1n1) v(ip2) v(in2) v(bp2) v(bn2) v(ip3) v(in3) v(a2p3) v(a2n3) v(ip4) v(in4) v(pin4)
  let u1 = v(coilp1) - v(coiln1)
  let y1 = v(a1p1) - v(a1n1)
  let u2 = v(ip2) - v(in2)
  let y2 = v(bp2) - v(bn2)
  let u3 = v(ip3) - v(in3)
  let y3 = v(a2p3) - v(a2n3)
  let u4 = (v(ip4) - v(in4))/2
  let y4 = v(pin4)
  wrdata mb_tr_{$rn}.txt u1 y1 u2 y2 u3 y3 u4 y4
end
.endc
