* CULDI datasheet bench (stated, not gated): the output noise density at the 50 ohm pin from .noise, 1 MHz to
* 10 GHz, and the transfer on the same frequencies, on each range: an estimate from .noise (ngspice has no periodic
* noise analysis and its devices are silent in transient). The same deck as benches/noise.sp, with the density
* written: ds_ac_R.txt (f, v(pin), f, i(vsense), complex) and ds_onoise_R.txt (f, onoise_spectrum in V/sqrt(Hz)).
* scripts/datasheet.tcl refers the density to the primary's di/dt by |H(f)| at each frequency.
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
foreach rr 1 2
  set r = wide
  if $rr = 2
    set r = fine
    alterparam rsel=1
    reset
  end
  set facf = ds_ac_{$r}.txt
  set fnzf = ds_onoise_{$r}.txt
  ac dec 20 1meg 10g
  wrdata $facf v(pin) i(vsense)
  noise v(pin) iprim dec 20 1meg 10g 1
  * each noise analysis makes two plots: noise1 and noise2 for the wide range, noise3 and noise4 for the fine
  if $rr = 1
    setplot noise1
  else
    setplot noise3
  end
  wrdata $fnzf onoise_spectrum
  if $rr = 1
    setplot noise2
  else
    setplot noise4
  end
  let onoise_tot = onoise_total
  if $rr = 1
    let onoise_wide_uv = onoise_tot*1e6
    print onoise_wide_uv
  else
    let onoise_fine_uv = onoise_tot*1e6
    print onoise_fine_uv
  end
end
.endc
.end
