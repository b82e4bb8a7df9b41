* culdi_drv block bench: output driver into pad, bond wire, DC block and 50 ohm.
* Needs the netlist of xschem/culdi_drv.sch in build/spice/ (from the repository root:
*   xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
*          --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice xschem/culdi_drv.sch)
* Run from benches/: ngspice -b drv_block.sp
* Corners: edit the five .lib lines and the vdd/viovdd/temp lines together:
*   tt        mos_tt dio_tt res_typ cap_typ  vdd=1.20 viovdd=3.3 temp=27
*   slow_cold mos_ss dio_ss res_wcs cap_wcs  vdd=1.08 viovdd=3.0 temp=-40
*   slow_hot  mos_ss dio_ss res_wcs cap_wcs  vdd=1.08 viovdd=3.0 temp=125
*   fast_cold mos_ff dio_ff res_bcs cap_bcs  vdd=1.32 viovdd=3.6 temp=-40
* Prints: vout_dc, idd_ma, if_idle_ma (follower drain current), a3 (pin / inp at 20 MHz),
*   bw_mhz (-3 dB of pin / source EMF, 600 ohm source included), if_swing_ma (max-min of the
*   follower current over a full-scale sine), lin_pct (largest deviation from the best-fit
*   linear response, % of 100 mV), vout_min and the sink's saturation voltage (headroom).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 viovdd=3.3
.temp 27
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
.include ../build/spice/culdi_drv.spice
.options method=gear reltol=1e-4

* supplies: 0.5 nH and 0.1 ohm in each rail; the pad cell's substrate node is vss
vsup vsup 0 {vdd}
lsup vsup vsup1 0.5n
rsup vsup1 vdd 0.1
rgnd vss vss1 0.1
lgnd vss1 0 0.5n
viov iovdd 0 {viovdd}
.global sub!
vsub sub! vss 0

* vg3: the bias block's unit diode (w=1u l=0.5u) fed 25 uA, 1 Mohm across the source, MIM decoupling
iref vdd g3 25u
rref vdd g3 1meg
xdb g3 g3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xcb g3 vss cap_cmim w=20u l=20u m=1

* range stage stand-in: anti-phase EMFs at 0.6 V through 600 ohm of rsil (its RD)
vsp sp 0 dc 0.6 ac 1 sin(0.6 0.128 5e6)
vsn sn 0 dc 0.6 ac 1 180 sin(0.6 -0.128 5e6)
xrp sp inp vss rsil w=1u l=85u b=0 m=1
xrn sn inn vss rsil w=1u l=85u b=0 m=1

xdut vdd vss g3 inp inn out culdi_drv

* load: analog pad cell, 1 nH bond wire, 1 uF DC block, 50 ohm
xpad vss vdd vss iovdd out padres sg13g2_IOPadAnalog
lbw out pin 1n
cdc pin pinl 1u
rl pinl 0 50

.control
op
let vout_dc = v(out)
let idd_ma = -i(vsup)*1e3
let if_idle_ma = @n.xdut.xmf.nsg13_lv_nmos[ids]*1e3
let vdsat_sink = @n.xdut.xms.nsg13_lv_nmos[vdss]
print vout_dc idd_ma if_idle_ma vdsat_sink

ac dec 40 1e5 20e9
let a3v = abs(v(pinl)/v(inp))
let aev = abs(v(pinl)/v(sp))
meas ac a3 find a3v at=20e6
meas ac ae20 find aev at=20e6
let lim = ae20/sqrt(2)
meas ac bw when aev=lim fall=LAST
let bw_mhz = bw/1e6
print a3 ae20 bw_mhz

* full scale: EMF amplitude that gives 100 mV at the 50 ohm, 5 MHz sine (far above the
* 10 us coupling corners, far below the bandwidth); the last period is measured
let amp = 0.1/ae20
let namp = -amp
alter @vsp[sin] = [ 0.6 $&amp 5e6 ]
alter @vsn[sin] = [ 0.6 $&namp 5e6 ]
save v(pinl) v(inp) v(out) @n.xdut.xmf.nsg13_lv_nmos[ids]
tran 0.1n 800n 400n
let idf = @n.xdut.xmf.nsg13_lv_nmos[ids]
meas tran ifmax max idf from=600n to=800n
meas tran ifmin min idf from=600n to=800n
meas tran vout_min min v(out) from=600n to=800n
let if_swing_ma = (ifmax-ifmin)*1e3
print if_swing_ma vout_min

* best-fit linear response = fundamental of v(pin) (least squares in amplitude and phase,
* so the coupling and pole phase shifts are not counted as nonlinearity)
set nolinwarn
linearize v(pinl)
let t = time
let y = v(pinl)
let wt = 2*pi*5e6*t
let msk = (t ge 600e-9)
let c0 = mean(y*msk)/mean(msk)
let a1 = 2*mean(y*sin(wt)*msk)/mean(msk)
let b1 = 2*mean(y*cos(wt)*msk)/mean(msk)
let dev = (y - c0 - a1*sin(wt) - b1*cos(wt))*msk
let lin_pct = vecmax(abs(dev))/0.1*100
let pin_pk_mv = sqrt(a1^2+b1^2)*1e3
print lin_pct pin_pk_mv
.endc
.end
