* culdi_range block bench: range stage A between its real source and its real next stage
* A plain ngspice deck for `signoff sim`: signoff supplies the models, .temp, {vdd} and the cell under test,
* culdi_range (drawn: the extracted netlist on an extracted run). The neighbours come in as their schematic netlists
* (make netlist writes them from xschem/).
*
* Source: the amplifier's two anti-phase outputs, each an EMF at the amplifier's output DC level (0.5 V) behind kit
*   resistors equal to its load RL (xschem/culdi_amp.sch: rsil 1 um x 58.3 um in series with rppd 4 um x 4.18 um).
* Load: a second culdi_range (stage B, as in the sensor), its outputs into culdi_drv's inputs, the driver into a 1 nH
*   bond wire, 1 uF DC block and 50 ohm (the pad cell is left out: stage A's gain does not see it through stage B).
* Bias: culdi_bias from 50 uA (1 Mohm across it), as in spice/culdi_tb.spice; it gives vr, vg2 and vg3.
* Supply: {vdd} through 0.5 nH and 0.1 ohm, vss the same to bench ground.
* When culdi_range is drawn, both stages are the extracted cell (as in the sensor).
*
* Prints (name = number):
*   op:  ia_ma (stage A's supply current, from its vdd pin), vout_dc (stage A's output common mode)
*   ac:  ga_wide, ga_fine: |V(outp, outn) / V(inp, inn)| of stage A at 20 MHz, range low (wide) and high (fine);
*        fa_wide_ghz, fa_fine_ghz: the -3 dB frequency of that ratio (sweep 20 MHz to 20 GHz)
.include build/spice/culdi_bias.spice
.include build/spice/culdi_drv.spice
.global sub!
vsub sub! 0 0

vsup vsup 0 {vdd}
lsup vsup vsup1 0.5n
rsup vsup1 vdd 0.1
rgnd vss vss1 0.1
lgnd vss1 0 0.5n

* bias
ibias vdd ibias dc 50u
ribias vdd ibias 1meg
xbias vdd vss ibias vcm vb vr vg2 vg3 culdi_bias

* range select (0 wide, 1 fine)
.param rsel=0
vrng range 0 {rsel*vdd}

* source: the amplifier's outputs (EMF at 0.5 V, anti-phase) behind its load resistance
vsp sp 0 dc 0.5 ac 0.5
vsn sn 0 dc 0.5 ac 0.5 180
xrlp sp qp vss rsil w=1e-6 l=58.3e-6 m=1 b=0
xrpp qp a1p vss rppd w=4e-6 l=4.18e-6 m=1 b=0
xrln sn qn vss rsil w=1e-6 l=58.3e-6 m=1 b=0
xrpn qn a1n vss rppd w=4e-6 l=4.18e-6 m=1 b=0

* stage A (measured), its supply current sensed
vda vdd vdda 0
xrga vdda vss vr vg2 range a1p a1n bp bn culdi_range
* stage B and the driver
xrgb vdd vss vr vg2 range bp bn a2p a2n culdi_range
xdrv vdd vss vg3 a2p a2n out culdi_drv
lbw out nbond 1n
cdc nbond pin 1u
rl pin 0 50

.control
op
let ia_ma = i(vda)*1e3
let vout_dc = (v(bp) + v(bn))/2
print ia_ma vout_dc
ac dec 40 20meg 20g
let ga = abs((v(bp) - v(bn)) / (v(a1p) - v(a1n)))
let ga_wide = ga[0]
meas ac fw when ga=ga_wide/sqrt(2) fall=1
let fa_wide_ghz = fw/1e9
print ga_wide fa_wide_ghz
alterparam rsel=1
reset
ac dec 40 20meg 20g
let ga = abs((v(bp) - v(bn)) / (v(a1p) - v(a1n)))
let ga_fine = ga[0]
meas ac ff when ga=ga_fine/sqrt(2) fall=1
let fa_fine_ghz = ff/1e9
print ga_fine fa_fine_ghz
.endc
.end
