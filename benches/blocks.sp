* CULDI block bench: each block of the chain measured between its own input and output in the whole sensor, so that
* every block is driven through the output of the one before and loaded by the one after (the bench environment of
* every bench: supply leads, bench bias current, coil, pad, bond wire, DC block, 50 ohm). An ac current in the primary;
* each block's gain at 20 MHz and the -3 dB frequency of its own ratio; the supply current of each block from an
* operating point. These are the figures of the corner-by-block table (doc/corner_table.md).
* Prints, for R in wide and fine (range = 0, 1):
*   ain_R   EMF-to-input divider: V(coilp, coiln) / (2 pi f M I(L1)), M = 0.1 nH (the coil with Rd across the pair)
*   a1_R    amplifier: V(a1p, a1n) / V(coilp, coiln);   ga_R, gb_R: range stages A and B, diff to diff
*   a3_R    driver: V(pin) / V(a2p) (the follower's input against the 50 ohm, the anti-phase a2n driving the sink)
*   prod_R  ain x a1 x ga x gb / 2 x a3 / 10 (mV at the pin per mA/ns: EMF = 0.1 mV per mA/ns), and h_R, the same
*           transfer measured directly; they agree when the blocks' figures are complete
*   fin_R_ghz, fa1_R_ghz, fga_R_ghz, fgb_R_ghz, fa3_R_ghz: the -3 dB frequency of each ratio above
* and, from the operating point on the wide range: iamp_ma (mirror inputs and outputs), irng_ma (the four range sinks),
* idrv_ma (the follower), ibias_ma (the rest of the sensor's supply current), idd_ma (all of it).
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
op
let iamp_ma = 1e3*(abs(@n.xtb.xdut.xamp.xm3.nsg13_lv_pmos[ids]) + abs(@n.xtb.xdut.xamp.xm4.nsg13_lv_pmos[ids]) + abs(@n.xtb.xdut.xamp.xm5.nsg13_lv_pmos[ids]) + abs(@n.xtb.xdut.xamp.xm6.nsg13_lv_pmos[ids]))
let irng_ma = 1e3*(@n.xtb.xdut.xrga.xm7.nsg13_lv_nmos[ids] + @n.xtb.xdut.xrga.xm8.nsg13_lv_nmos[ids] + @n.xtb.xdut.xrgb.xm7.nsg13_lv_nmos[ids] + @n.xtb.xdut.xrgb.xm8.nsg13_lv_nmos[ids])
let idrv_ma = 1e3*@n.xtb.xdut.xdrv.xmf.nsg13_lv_nmos[ids]
let idd_ma = -1e3*i(vvdd)
let ibias_ma = idd_ma - iamp_ma - irng_ma - idrv_ma
print iamp_ma irng_ma idrv_ma ibias_ma idd_ma
alterparam rsel=0
reset
ac dec 40 20meg 20g
let emf = 2*pi*frequency*0.1e-9*i(vsense)
let vin = v(xtb.coilp) - v(xtb.coiln)
let va1 = v(xtb.xdut.a1p) - v(xtb.xdut.a1n)
let vb = v(xtb.xdut.bp) - v(xtb.xdut.bn)
let va2 = v(xtb.xdut.a2p) - v(xtb.xdut.a2n)
let r_in = mag(vin/emf)
let r_a1 = mag(va1/vin)
let r_ga = mag(vb/va1)
let r_gb = mag(va2/vb)
let r_a3 = mag(v(pin)/v(xtb.xdut.a2p))
let r_h = 1e9*mag(v(pin)/(2*pi*frequency*i(vsense)))
let ain_wide = r_in[0]
let a1_wide = r_a1[0]
let ga_wide = r_ga[0]
let gb_wide = r_gb[0]
let a3_wide = r_a3[0]
let h_wide = r_h[0]
let prod_wide = ain_wide*a1_wide*ga_wide*gb_wide/2*a3_wide/10
meas ac f1 when r_in=ain_wide/sqrt(2) fall=1
meas ac f2 when r_a1=a1_wide/sqrt(2) fall=1
meas ac f3 when r_ga=ga_wide/sqrt(2) fall=1
meas ac f4 when r_gb=gb_wide/sqrt(2) fall=1
meas ac f5 when r_a3=a3_wide/sqrt(2) fall=1
let fin_wide_ghz = f1/1e9
let fa1_wide_ghz = f2/1e9
let fga_wide_ghz = f3/1e9
let fgb_wide_ghz = f4/1e9
let fa3_wide_ghz = f5/1e9
print ain_wide a1_wide ga_wide gb_wide a3_wide prod_wide h_wide fin_wide_ghz fa1_wide_ghz fga_wide_ghz fgb_wide_ghz fa3_wide_ghz
alterparam rsel=1
reset
ac dec 40 20meg 20g
let emf = 2*pi*frequency*0.1e-9*i(vsense)
let vin = v(xtb.coilp) - v(xtb.coiln)
let va1 = v(xtb.xdut.a1p) - v(xtb.xdut.a1n)
let vb = v(xtb.xdut.bp) - v(xtb.xdut.bn)
let va2 = v(xtb.xdut.a2p) - v(xtb.xdut.a2n)
let r_in = mag(vin/emf)
let r_a1 = mag(va1/vin)
let r_ga = mag(vb/va1)
let r_gb = mag(va2/vb)
let r_a3 = mag(v(pin)/v(xtb.xdut.a2p))
let r_h = 1e9*mag(v(pin)/(2*pi*frequency*i(vsense)))
let ain_fine = r_in[0]
let a1_fine = r_a1[0]
let ga_fine = r_ga[0]
let gb_fine = r_gb[0]
let a3_fine = r_a3[0]
let h_fine = r_h[0]
let prod_fine = ain_fine*a1_fine*ga_fine*gb_fine/2*a3_fine/10
meas ac f1 when r_in=ain_fine/sqrt(2) fall=1
meas ac f2 when r_a1=a1_fine/sqrt(2) fall=1
meas ac f3 when r_ga=ga_fine/sqrt(2) fall=1
meas ac f4 when r_gb=gb_fine/sqrt(2) fall=1
meas ac f5 when r_a3=a3_fine/sqrt(2) fall=1
let fin_fine_ghz = f1/1e9
let fa1_fine_ghz = f2/1e9
let fga_fine_ghz = f3/1e9
let fgb_fine_ghz = f4/1e9
let fa3_fine_ghz = f5/1e9
print ain_fine a1_fine ga_fine gb_fine a3_fine prod_fine h_fine fin_fine_ghz fa1_fine_ghz fga_fine_ghz fgb_fine_ghz fa3_fine_ghz
.endc
.end
