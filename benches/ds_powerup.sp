* CULDI datasheet bench (stated, not gated): the pin after power-up. The sensor's supply ramps from 0 to {vdd} in
* 1 us (the fast ramp of benches/startup.sp) through the bench's supply lead; range pin low (wide), no primary
* current. The pin sits behind the bench's 1 uF DC block into 50 ohm, so the driver's output level rising from 0
* reaches the pin as a step that decays with 50 us, beside the chain's own 10 us coupling networks.
* The bench environment of benches/startup.sp: as spice/culdi_tb.spice, but the kit's pad is replaced by its
* capacitance (about 1 pF, cap_cmim 26 um square). With the pad cell in place ngspice's time step stalls after the
* ramp (an 800 us record of this deck with the pad cell did not finish within signoff's 30 minutes at tt; with the
* capacitance, 500 us take 3 s), as benches/startup.sp found at 125 C.
* The operating point before the ramp is that of a supply at 0 V (vop = 0).
* Prints: pinpk_mv (the largest |v(pin)| after the ramp's start), settle_pu_us (time after the ramp's end until the
* pin stays within 1 % of full scale, 1 mV, of 0 V, over the record of 500 us), pinend_mv (|v(pin)| at the end),
* out_dc_v (the driver's output level at the end, against the sensor's vss).
.include spice/culdi.spice
.include spice/culdi_coil.spice
.param tr=1u vop=0
vvdd vsup 0 dc {vop*vdd} pwl(0 0 {tr} {vdd})
lvdd vsup nvdd 0.5n
rvdd nvdd vdd 0.1
lvss vss nvss 0.5n
rvss nvss 0 0.1
ibias vdd ibias dc 50u
ribias vdd ibias 1meg
rrng 0 range 1k
rprim p1 0 10k
xcoil p1 0 coilp coiln vss culdi_coil
xdut vdd vss ibias coilp coiln range out culdi
xcpad out vss cap_cmim w=26u l=26u
lbond out nbond 1n
cblock nbond pin 1u
rload pin 0 50
.save v(pin) v(out) v(vss)
.control
tran 2n 501u 0 200n
let dev = abs(v(pin))
let pinpk_mv = 1000*vecmax(dev)
let over = dev gt 1m
let tlast = vecmax(time*over)
let settle_pu_us = (tlast gt 1u)*(tlast - 1u)*1e6
let pinend_mv = 1000*dev[length(dev)-1]
let vo = v(out) - v(vss)
let out_dc_v = vo[length(vo)-1]
print pinpk_mv settle_pu_us pinend_mv out_dc_v
.endc
.end
