* culdi: the CULDI di/dt sensor, the level above the four xschem leaves.
* coilp is the secondary end that is positive while the watched current rises faster (di/dt > 0);
* the chain is amp (non-inverting, outp follows inp), range stage (outp in phase with inp), push-pull follower,
* so the pin rises with di/dt (design review D4).
* Wire loads: the cw_* capacitors are estimates of the inter-block wiring (and the bottom plates of the coupling
* capacitors) until the core is drawn; a drawn block drops its own. They are estimates, not components.
.subckt culdi vdd vss ibias coilp coiln range out
xbias vdd vss ibias vcm vb vg2 vg3 culdi_bias
xamp  vdd vss vcm vb coilp coiln a1p a1n culdi_amp
xrng  vdd vss vb vg2 range a1p a1n a2p a2n culdi_range
xdrv  vdd vss vg3 a2p a2n out culdi_drv
* vdd decoupling: 10.1 pF of cap_cmim in series with 5 ohm of rsil, so that the bench's 0.5 nH supply
* lead does not ring with it (Q near 1)
xcdec1 vdd cdec cap_cmim w=58e-6 l=58e-6 m=1
xcdec2 vdd cdec cap_cmim w=58e-6 l=58e-6 m=1
xrdec  cdec vss vss rsil w=4e-6 l=2.3e-6 m=1 b=0
* wire-load estimates (to vss): coil leads 100 um each, amp to range stage 60 um plus the 5 pF plates' bottom plate,
* range stage to driver 60 um, driver to pad 80 um of wide metal
cw_coilp coilp vss 15f
cw_coiln coiln vss 15f
cw_a1p a1p vss 40f
cw_a1n a1n vss 40f
cw_a2p a2p vss 15f
cw_a2n a2n vss 15f
cw_out out vss 25f
.ends culdi
