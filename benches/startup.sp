* CULDI start-up bench: the whole sensor in its bench environment while its supply ramps from 0 to {vdd}, once in
* 1 us and once in 1 ms (the supply lead's 0.5 nH and 0.1 ohm as in every bench; ibias from vdd as in every bench).
* culdi_bias holds two loops, each with a state of zero current: the replica loop (vcm, which sets the amplifier pair's
* current) and the constant-gm reference (vr, vg2, which set the range stages' current). After each ramp, the amplifier's
* output level v(a1p) (set by its pair's current; a port net, so the bench runs alike on the schematic and on the
* extracted amplifier), and the currents of the constant-gm diode (xbias.xmn1) and of the range sinks' reference
* diode (xbias.xmv) in culdi_bias (not drawn) must reach, and stay within 1 %, of their operating-point values. (The range stages' gates follow vg2 through their
* 10 us coupling networks (design review D6): their settling is that of the coupling, not of a start-up, and is not
* judged here; the range sinks' reference diode xbias.xmv is.)
* Prints: settle_fast_us, settle_slow_us (time after the ramp's end until all three stay within 1 %; the record's
* length if they never do); err_fast_pct, err_slow_pct (the worst of the three at the record's end against the .op).
.include spice/culdi.spice
.include spice/culdi_coil.spice
.param tr=1u vop=1
* The bench environment of spice/culdi_tb.spice, but for the pad cell: its protection diodes stall ngspice's time
* step mid-ramp at 125 C, so the driver's output sees the pad's capacitance (about 1 pF, here cap_cmim 26 um square),
* then the bond wire, the DC block and the 50 ohm as in every bench.
* The operating point before each ramp is that of a supply at 0 V (vop = 0); the reference .op is at {vdd}.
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
.control
* the operating point at the full supply: the reference values
reset
op
let ref1 = v(xdut.a1p) - v(vss)
let ref2 = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let ref3 = @n.xdut.xbias.xmv.nsg13_lv_nmos[ids]
set r1 = "$&ref1"
set r2 = "$&ref2"
set r3 = "$&ref3"
echo "references: amplifier output $r1 V, constant-gm $r2 A, range sinks' reference $r3 A"
foreach ramp 1 2
  if $ramp = 1
    alterparam tr=1u
    set tend = 21u
    set tstart = 1u
    set tmax = 5n
  else
    alterparam tr=1m
    set tend = 1.02m
    set tstart = 1m
    set tmax = 500n
  end
  alterparam vop=0
  reset
  save xdut.a1p vss @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmv.nsg13_lv_nmos[ids]
  tran 2n $tend 0 $tmax
  let e1 = abs((v(xdut.a1p) - v(vss))/$r1 - 1)
  let e2 = abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]/$r2 - 1)
  let e3 = abs(@n.xdut.xbias.xmv.nsg13_lv_nmos[ids]/$r3 - 1)
  let e = (e1 gt e2)*e1 + (e1 le e2)*e2
  let e = (e gt e3)*e + (e le e3)*e3
  let last = time ge ($tend - 0.1u)
  let errend = 100*vecmax(e*last)
  * the last sample outside 1 %: its time, less the ramp's end
  let out = e gt 0.01
  let tt = time*out
  let tlast = vecmax(tt)
  let settle = (tlast - $tstart)*1e6
  let settle = (settle gt 0)*settle + 0
  if $ramp = 1
    let settle_fast_us = settle
    let err_fast_pct = errend
    print settle_fast_us err_fast_pct
  else
    let settle_slow_us = settle
    let err_slow_pct = errend
    print settle_slow_us err_slow_pct
  end
end
.endc
.end
