* CULDI noise bench (wide range): output noise at the 50 ohm pin from .noise, 1 MHz to 10 GHz, referred to the
* primary's di/dt by |H(20 MHz)| from the .ac of the same deck. An estimate from .noise: ngspice has no periodic
* noise analysis and its devices are silent in transient. No KLU here (it breaks .noise).
* Post: scripts/post_noise.tcl (in_wide and its five largest contributors).
.include spice/culdi.spice
.include spice/culdi_coil.spice
.include spice/culdi_tb.spice
vvdd vsup 0 {vdd}
vrng rngsrc 0 0
iprim 0 pa dc 0 ac 1
rprim pa 0 10k
vsense pa p1 0
xtb vsup p1 0 rngsrc pin culdi_tb
.control
ac dec 40 20meg 20g
wrdata ac_wide.txt v(pin) i(vsense)
noise v(pin) iprim dec 20 1meg 10g 1
setplot noise2
print all > noise_totals.txt
.endc
.end
