* culdi_drv block bench: the output driver between its source (the last range stage) and its load (pad, bond, DC block, 50 ohm)
* A plain ngspice deck for `signoff sim` and `signoff run`: signoff supplies the models, .temp, {vdd} and the corner's {viovdd},
* the cells culdi_drv (build/spice from xschem/culdi_drv.sch, or its extracted layout) and sg13g2_IOPadAnalog, and
* culdi_bias's schematic netlist (build/spice/culdi_bias.spice, through the configuration's [spice] include). It holds
* no model, library or cell of its own.
* It probes only the driver's ports and its labelled gate nets gf and gs, so it runs alike on the schematic and on the
* extracted layout.
*
* Source: two anti-phase EMFs, each through 42 um x 1 um of rsil (297 ohm at 27 C, 441 ohm at slow_hot: the range stage's
*   drain loads), with a 0 V sensor at each driver input for its input admittance.
* Bias: vg3 comes from culdi_bias itself (MNP3, MPD3, MP3 into the diode MR3, a 3.6 um slice of the sink at its current
*   density, whose Vds = Vgs sits near the output's DC level), fed as in spice/culdi_tb.spice: ibias 50 uA from vdd with
*   1 Mohm across it. Its other outputs are left open.
* Load: sg13g2_IOPadAnalog (iovdd {viovdd}), 1 nH bond wire, 1 uF DC block, 50 ohm (the instrument; noiseless here, so
*   the noise figures are the driver's, its bias's and its source's).
* Supply: {vdd} through 0.5 nH and 0.1 ohm, vss the same to bench ground, as in spice/culdi_tb.spice. 0 V sensors at the
*   driver's vdd and vss pins: the follower's current is the vdd pin's, the sink's the vss pin's (the gate-bias chains and
*   the bodies add nA at DC and uA of displacement current at 5 MHz).
* Headroom probes: a replica finger of each device (2 um x 0.13 um, the drawn finger; follow a resize) driven by ideal copies of the device's
*   terminal voltages (vdd pin, gf, out, vss pin for MF; out, gs, vss pin for MS), so its vds - vdss is the device's own
*   without loading the circuit, on either netlist.
*
* Prints (name = number):
*  op:    idd_ma (the driver's vdd pin), iref_ua (MR3's current in culdi_bias), vg3_v, vout_v, isink_ma (the vss pin),
*         isink_err_pct (the sink's current against MR3's times the width ratio MS / MR3 = 128 / 3.6, kratio in
*         the control part; follow a resize), if_idle_ma (the vdd pin), room_ref_mv (vds - vdss of MR3)
*  ac:    a3 (|pin / inp| at 20 MHz, inn driven anti-phase by its own source; inn_ratio = |inn / inp| there, about 1),
*         a3_1m, a3_200m (the same at 1 and 200 MHz: the coupling networks' mid-band slope),
*         cin_inp_ff, cin_inn_ff (Im(I)/(2 pi f V) at 1 GHz), bw_mhz (-3 dB of pin over the source EMF, against 20 MHz),
*         peak_db (its largest rise above the 20 MHz value), bwdrv_mhz (-3 dB of pin over v(inp): the driver and its load
*         without the source RC), rsrc_ohm, fsrc_p_mhz, fsrc_n_mhz (1/(2 pi Rsrc Cin) of each input: the source RC's pole),
*         fl_khz (low -3 dB corner of pin over inp, the coupling networks and the DC block)
*  tran:  a 5 MHz full-scale sine (100 mV at the 50 ohm); the last period is measured: lin_pct (largest deviation from the
*         best-fit linear response, fundamental and offset fitted, % of 100 mV), hd2_pct, hd3_pct, pin_pk_mv,
*         if_swing_ma, if_min_ma (follower current; D14), is_swing_ma (sink), room_f_mv, room_s_mv, room_mv (worst
*         vds - vdss of MF and MS over the period, both output peaks, from the replica fingers)
*  noise: en_pin_nv (output noise density at the 50 ohm at 100 MHz, nV/sqrt(Hz), source rsil included), en_src_nv (the two
*         source rsil's share, 4kTR through each source's own transfer), en_drv_nv (the driver and its bias: the rest)
.global sub!
vsub sub! 0 0

vsup vsup 0 {vdd}
lsup vsup vsup1 0.5n
rsup vsup1 vdd 0.1
rgnd vss vss1 0.1
lgnd vss1 0 0.5n
viov iovdd 0 {viovdd}

* vg3 from culdi_bias, fed as in spice/culdi_tb.spice
ibias vdd ibias dc 50u
ribias vdd ibias 1meg
xbias vdd vss ibias vcm vb vr vg2 g3 culdi_bias

* the range stage's drains: anti-phase EMFs through their rsil loads
vsp sp 0 dc {vdd-0.2} ac 1 sin({vdd-0.2} 0.13 5e6)
vsn sn 0 dc {vdd-0.2} ac 1 180 sin({vdd-0.2} -0.13 5e6)
xrp sp inp0 vss rsil w=1u l=42u b=0 m=1
xrn sn inn0 vss rsil w=1u l=42u b=0 m=1
vip inp0 inp 0
vin inn0 inn 0

vdp vdd vddd 0
vsp_ vssd vss 0
xdut vddd vssd g3 inp inn out culdi_drv

* replica fingers for the headroom figures: MF's and MS's terminal voltages copied by ideal sources
erfd rfd 0 vddd 0 1
erfg rfg 0 xdut.gf 0 1
erfs rfs 0 out 0 1
erfb rfb 0 vssd 0 1
xrf rfd rfg rfs rfb sg13_lv_nmos w=2u l=0.13u ng=1 m=1
ersd rsd 0 out 0 1
ersg rsg 0 xdut.gs 0 1
erss rss 0 vssd 0 1
xrs rsd rsg rss rss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

xpad vss vdd 0 iovdd out padres sg13g2_IOPadAnalog
lbw out nbond 1n
cdc nbond pin 1u
rl pin 0 50 noisy=0

.csparam vsdc = {vdd-0.2}
.control
op
let idd_ma = i(vdp)*1e3
let iref_ua = @n.xbias.xmr3.nsg13_lv_nmos[ids]*1e6
let vg3_v = v(g3)
let vout_v = v(out)
let isink_ma = i(vsp_)*1e3
* kratio: the sink MS over the reference diode MR3 (culdi_drv, culdi_bias), 128 um / 3.6 um
let kratio = 128/3.6
let isink_err_pct = (isink_ma/(iref_ua*1e-3*kratio) - 1)*100
let if_idle_ma = i(vdp)*1e3
let rmr = @n.xbias.xmr3.nsg13_lv_nmos[vds] - @n.xbias.xmr3.nsg13_lv_nmos[vdss]
let room_ref_mv = rmr*1e3
print idd_ma iref_ua vg3_v vout_v isink_ma isink_err_pct if_idle_ma room_ref_mv

ac dec 40 1e3 30e9
let h3 = v(pin)/v(inp)
let a3v = abs(h3)
let aev = abs(v(pin)/v(sp))
meas ac a3 find a3v at=20e6
meas ac a3_1m find a3v at=1e6
meas ac a3_200m find a3v at=200e6
let rnv = abs(v(inn)/v(inp))
meas ac inn_ratio find rnv at=20e6
meas ac ae20 find aev at=20e6
meas ac ae5 find aev at=5e6
let lim = ae20/sqrt(2)
meas ac bw when aev=lim fall=LAST
let bw_mhz = bw/1e6
let a3lim = a3/sqrt(2)
meas ac bwd when a3v=a3lim fall=LAST
let bwdrv_mhz = bwd/1e6
meas ac fl when a3v=a3lim rise=1
let fl_khz = fl/1e3
meas ac aemax max aev from=20e6 to=30e9
let peak_db = 20*log10(aemax/ae20)
let cinp = imag(i(vip)/v(inp))/(2*pi*frequency)*1e15
let cinn = imag(i(vin)/v(inn))/(2*pi*frequency)*1e15
meas ac cin_inp_ff find cinp at=1e9
meas ac cin_inn_ff find cinn at=1e9
let rsv = real((v(sp)-v(inp))/i(vip))
meas ac rsrc_ohm find rsv at=1e6
let fsrc_p_mhz = 1/(2*pi*rsrc_ohm*cin_inp_ff*1e-15)/1e6
let fsrc_n_mhz = 1/(2*pi*rsrc_ohm*cin_inn_ff*1e-15)/1e6
print bw_mhz peak_db bwdrv_mhz fl_khz fsrc_p_mhz fsrc_n_mhz
set rsrc = "$&rsrc_ohm"
set a20 = "$&ae20"
set a5 = "$&ae5"

* noise: the two sources' transfers alone at 100 MHz, then .noise of the whole bench
alter @vsn[acmag] = 0
ac lin 1 100e6 100e6
let hp = abs(v(pin))
set hps = "$&hp"
alter @vsn[acmag] = 1
alter @vsp[acmag] = 0
ac lin 1 100e6 100e6
let hn = abs(v(pin))
set hns = "$&hn"
alter @vsp[acmag] = 1
noise v(pin) vsp lin 1 100e6 100e6
let en_pin_nv = onoise_spectrum*1e9
let en_src_nv = sqrt(4*1.380649e-23*($temp+273.15)*$rsrc*($hps^2 + $hns^2))*1e9
let en_drv_nv = sqrt(en_pin_nv^2 - en_src_nv^2)
print en_pin_nv en_src_nv en_drv_nv

* full scale: the EMF amplitude that gives 100 mV at the 50 ohm at 5 MHz (above the 15 kHz coupling corners, far below the
* bandwidth; the bias chains' line loading still costs about 0.5 % there against 20 MHz, so the amplitude uses the 5 MHz gain)
let amp = 0.1/$a5
let namp = -amp
let vdc = vsdc
alter @vsp[sin] = [ $&vdc $&amp 5e6 ]
alter @vsn[sin] = [ $&vdc $&namp 5e6 ]
save v(pin) v(out) i(vdp) i(vsp_) @n.xrf.nsg13_lv_nmos[vds] @n.xrf.nsg13_lv_nmos[vdss] @n.xrs.nsg13_lv_nmos[vds] @n.xrs.nsg13_lv_nmos[vdss]
tran 0.1n 800n 400n
let idf = i(vdp)
let ids = i(vsp_)
meas tran ifmax max idf from=600n to=800n
meas tran ifmin min idf from=600n to=800n
meas tran ismax max ids from=600n to=800n
meas tran ismin min ids from=600n to=800n
let if_swing_ma = (ifmax-ifmin)*1e3
let if_min_ma = ifmin*1e3
let is_swing_ma = (ismax-ismin)*1e3
let rfv = @n.xrf.nsg13_lv_nmos[vds] - @n.xrf.nsg13_lv_nmos[vdss]
let rsw = @n.xrs.nsg13_lv_nmos[vds] - @n.xrs.nsg13_lv_nmos[vdss]
meas tran rfmin min rfv from=600n to=800n
meas tran rsmin min rsw from=600n to=800n
let room_f_mv = rfmin*1e3
let room_s_mv = rsmin*1e3
let room_mv = (rfmin*(rfmin lt rsmin) + rsmin*(rfmin ge rsmin))*1e3
print if_swing_ma if_min_ma is_swing_ma room_f_mv room_s_mv room_mv

* best-fit linear response: offset and fundamental by least squares over the last period (phase free, so the coupling
* and pole phase shifts are not counted as nonlinearity); deviation in % of the 100 mV full scale
set nolinwarn
linearize v(pin)
let t = time
let y = v(pin)
let wt = 2*pi*5e6*t
let msk = (t ge 600e-9)
let c0 = mean(y*msk)/mean(msk)
let a1 = 2*mean(y*sin(wt)*msk)/mean(msk)
let b1 = 2*mean(y*cos(wt)*msk)/mean(msk)
let a2 = 2*mean(y*sin(2*wt)*msk)/mean(msk)
let b2 = 2*mean(y*cos(2*wt)*msk)/mean(msk)
let a3h = 2*mean(y*sin(3*wt)*msk)/mean(msk)
let b3h = 2*mean(y*cos(3*wt)*msk)/mean(msk)
let dev = (y - c0 - a1*sin(wt) - b1*cos(wt))*msk
let lin_pct = vecmax(abs(dev))/0.1*100
let hd2_pct = sqrt(a2^2+b2^2)/0.1*100
let hd3_pct = sqrt(a3h^2+b3h^2)/0.1*100
let pin_pk_mv = sqrt(a1^2+b1^2)*1e3
print lin_pct hd2_pct hd3_pct pin_pk_mv
.endc
.end
