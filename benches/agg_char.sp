* agg_char: characterisation of the CULDI aggressor (culdi_agg) on its bench rail.
*
* Run from the project root after the synthesis script:
*   ngspice -b benches/agg_char.sp
* Corner: the four lines below (.param vcore, .temp and the three .lib lines).
*   tt        : vcore=1.2,  27 C,  mos_tt, res_typ, cap_typ
*   slow_cold : vcore=1.08, -40 C, mos_ss, res_wcs, cap_wcs
*   slow_hot  : vcore=1.08, 125 C, mos_ss, res_wcs, cap_wcs
*   fast_cold : vcore=1.32, -40 C, mos_ff, res_bcs, cap_bcs
* Prints, per en (the enable word, in least units: a quarter of the former unit), the
* band-limited peak di/dt of the primary current (mA/ns, rising and falling), and the
* largest rail droop vcore - V(vagg, vssagg) in volts and % of vcore, for repeat-mode
* records; then one random-mode record (en = 255, 300 ns).

.param vcore=1.2
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/spice/culdi_agg_ctrl.spice
.include ../spice/culdi_agg.spice

.options method=gear reltol=1e-4

* Enable word and mode (changed by the control block with alterparam).
.param en=255 mode=0
.param en0={en-2*floor(en/2)}
.param en1={floor(en/2)-2*floor(en/4)}
.param en2={floor(en/4)-2*floor(en/8)}
.param en3={floor(en/8)-2*floor(en/16)}
.param en4={floor(en/16)-2*floor(en/32)}
.param en5={floor(en/32)-2*floor(en/64)}
.param en6={floor(en/64)-2*floor(en/128)}
.param en7={floor(en/128)-2*floor(en/256)}

* Rail: source, package (0.05 nH, 0.05 ohm), primary of the coil (0.26 nH, 0.14 ohm).
Vcore vc 0 {vcore}
Rpkg vc n1 0.05
Lpkg n1 n2 0.05n
Vprim n2 n3 0
L1 n3 n4 0.26n
R1 n4 vagg 0.14
* Aggressor ground on its own package path.
Rgnd vssagg n5 0.05
Lgnd n5 0 0.05n

* Clock 250 MHz, 50 ps edges, 50 ohm source; reset low for 8 clocks from 1 kohm.
Vclk clks 0 pulse(0 {vcore} 2n 50p 50p 1.95n 4n)
Rclk clks clk 50
Vrst rsts 0 pwl(0 0 32n 0 32.05n {vcore})
Rrst rsts rst_n 1k
Vmode modes 0 {vcore*mode}
Rmode modes mode 1k
Ven0 e0s 0 {vcore*en0}
Ven1 e1s 0 {vcore*en1}
Ven2 e2s 0 {vcore*en2}
Ven3 e3s 0 {vcore*en3}
Ven4 e4s 0 {vcore*en4}
Ven5 e5s 0 {vcore*en5}
Ven6 e6s 0 {vcore*en6}
Ven7 e7s 0 {vcore*en7}
Ren0 e0s en0 1k
Ren1 e1s en1 1k
Ren2 e2s en2 1k
Ren3 e3s en3 1k
Ren4 e4s en4 1k
Ren5 e5s en5 1k
Ren6 e6s en6 1k
Ren7 e7s en7 1k

Xagg vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 en6 en7 trig culdi_agg
* trig drives a bench input (a stdcell buffer on the aggressor rails).
Xtl trigb trig vagg vssagg sg13g2_buf_1

* Instrument: di/dt of the primary through a one-pole low-pass at 1.5 GHz.
* The primary current, copied into L||R: V = Lf di/dt / (1 + s Lf/Rf), Lf = 1 nH,
* so 1 mV is 1 mA/ns; Rf = 2 pi 1.5 GHz Lf.
Fdi 0 ndi Vprim 1
Lf ndi 0 1n
Rf ndi 0 9.4248

.control
* the kit's Verilog-A devices (what the sign-off runs load from their .spiceinit)
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
let vc_ = 0
foreach e 0 1 4 16 64 128 216 255
  alterparam en = $e
  alterparam mode = 0
  reset
  tran 20p 48n
  let vc_ = v(vc)[0]
  let droop = v(vc) - v(vagg) + v(vssagg)
  meas tran pkp max v(ndi) from=33n to=48n
  meas tran pkn min v(ndi) from=33n to=48n
  meas tran drp max droop from=33n to=48n
  let pkp_ = pkp*1000
  let pkn_ = pkn*1000
  let drpc = 100*drp/vc_
  echo "RESULT repeat en=$e peak_rise=$&pkp_ mA/ns peak_fall=$&pkn_ mA/ns droop=$&drp V ($&drpc %)"
  destroy all
end
alterparam en = 255
alterparam mode = 1
reset
rusage time
tran 20p 300n
rusage time
let vc_ = v(vc)[0]
let droop = v(vc) - v(vagg) + v(vssagg)
meas tran pkp max v(ndi) from=38n to=300n
meas tran pkn min v(ndi) from=38n to=300n
meas tran drp max droop from=38n to=300n
let pkp_ = pkp*1000
let pkn_ = pkn*1000
let drpc = 100*drp/vc_

meas tran tr1 when v(trig)=0.5 rise=1
meas tran tr2 when v(trig)=0.5 rise=2
let trp = (tr2-tr1)*1e9
echo "RESULT trig period $&trp ns (32 clocks = 128 ns)"
echo "RESULT random en=255 peak_rise=$&pkp_ mA/ns peak_fall=$&pkn_ mA/ns droop=$&drp V ($&drpc %)"
.endc
.end
