* CULDI datasheet bench (stated, not gated): recovery from overload on each range. The primary's di/dt is held at
* 150 % of the range's full scale for 2 ns (from 2 ns to 4 ns; the current then stays at its new level), and, in a
* second transient of the same deck, at 10 % of full scale: the linear response. Each range is driven both ways
* (S = pos: +150 % and +10 %; S = neg: -150 % and -10 %). The records are written on one 5 ps grid (ovl_R_S_big.txt,
* ovl_R_S_lin.txt: t, v(pin), t, i_prim); the post scripts/datasheet.tcl recovery compares the overloaded pin with
* the linear response scaled by 15 and prints rec_R_S_ns, the time after the pulse's end until they stay within
* 1 % of full scale (1 mV at the pin), and pinpk_R_S_mv, the pin's largest excursion.
* The primary is fed by a current source with 10 kohm across it (as in benches/transfer.sp); vsense records it.
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
.param fs=5e8 rsel=0 k=1.5 sg=1
vvdd vsup 0 {vdd}
vrng rngsrc 0 {rsel*vdd}
iprim 0 pa pwl(0 0 2n 0 4n {sg*k*fs*2n} 60n {sg*k*fs*2n})
rprim pa 0 10k
vsense pa p1 0
xtb vsup p1 0 rngsrc pin culdi_tb
.save v(pin) i(vsense)
.control
foreach rr 1 2
  set r = wide
  if $rr = 2
    set r = fine
    alterparam fs=1e8
    alterparam rsel=1
  end
  foreach ss 1 2
    set s = pos
    alterparam sg=1
    if $ss = 2
      set s = neg
      alterparam sg=-1
    end
    set fbig = ovl_{$r}_{$s}_big.txt
    set flin = ovl_{$r}_{$s}_lin.txt
    alterparam k=1.5
    reset
    tran 5p 60n 0 20p
    linearize v(pin) i(vsense)
    wrdata $fbig v(pin) i(vsense)
    alterparam k=0.1
    reset
    tran 5p 60n 0 20p
    linearize v(pin) i(vsense)
    wrdata $flin v(pin) i(vsense)
  end
end
.endc
.end
