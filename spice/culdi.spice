* culdi: the CULDI di/dt sensor, the level above the four xschem leaves.
* coilp is the secondary end that is positive while the watched current rises faster (di/dt > 0);
* every stage keeps phase: amplifier (outp follows inp), range stage A, range stage B (outp in phase with inp),
* push-pull follower, so the pin rises with di/dt (design review D4).
* Gain from the coil's EMF to the pin: 0.93 (Rd divider) x A1 x GA x GB / 2 x A3; culdi_range is placed twice.
* Wire loads: the cw_* capacitors are estimates of wiring that is not drawn: the coil leads (100 um each). The
* amplifier, the range stage and the driver are drawn (layout/); their extracted netlists carry their own wiring up to
* their ports, and the blocks abut, so the estimates that stood for the inter-block wires and the coupling capacitors'
* bottom plates before the core was drawn are dropped.
.subckt culdi vdd vss ibias coilp coiln range out
xbias vdd vss ibias vcm vb vr vg2 vg3 culdi_bias
xamp  vdd vss vcm vb range coilp coiln a1p a1n culdi_amp
xrga  vdd vss vr vg2 range a1p a1n bp bn culdi_range
xrgb  vdd vss vr vg2 range bp bn a2p a2n culdi_range
xdrv  vdd vss vg3 a2p a2n out culdi_drv
* vdd decoupling: 10.1 pF of cap_cmim in series with 5 ohm of rsil, so that the bench's 0.5 nH supply
* lead does not ring with it (Q near 1)
xcdec1 vdd cdec cap_cmim w=58e-6 l=58e-6 m=1
xcdec2 vdd cdec cap_cmim w=58e-6 l=58e-6 m=1
xrdec  cdec vss vss rsil w=4e-6 l=2.3e-6 m=1 b=0
* wire-load estimates (to vss): the coil leads, 100 um each
cw_coilp coilp vss 15f
cw_coiln coiln vss 15f
.ends culdi
