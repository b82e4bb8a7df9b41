* culdi_agg: the CULDI bench aggressor, the load on the watched core rail vcore.
* Ports: vagg vssagg (aggressor rail, fed from vcore through the coil's primary),
* clk rst_n mode (to culdi_agg_ctrl), en0..en7 (chain enables), trig (clk/32).
* Needs: culdi_agg_ctrl (synthesised, build/spice/culdi_agg_ctrl.spice), the
* sg13g2_stdcell SPICE cells and the kit's device models.
*
* Chain k (k = 0..7) has the weight 2^k least units, so the enable word en7..en0 sets the
* load in steps of one least unit (0 to 255). d[k] is gated by en[k] in an and2_2, then a
* fan-out buffer sized with the chain's load drives the chain's taper and driver, all on
* one clock edge.
*
* The unit of weight 4 (the aggressor's unit before the least unit was made a quarter of it):
*   taper  : the devices of sg13g2_inv_8; its weak-ish edge into the driver's gates (about
*            60 fF) stretches the driver's current rise to 100-200 ps, so the raw primary
*            di/dt stays near its band-limited value and the rail droop stays low.
*   driver : the devices of two sg13g2_inv_16 in parallel: at slow_hot 63 units in the full
*            bench reach about 440 mA/ns (one inv_16 a unit saturated near 5.5 mA/ns a unit on
*            a rail scaled for 63 units).
*   load   : 24 um x 24 um cap_cmim (about 0.87 pF) to vssagg: large enough that the driver
*            stays current-limited through the peak (smaller loads cut the peak at slow_hot).
* Chains 0 and 1 are that unit at a quarter and a half: inv_2 into inv_8 on 12 um x 12 um,
* inv_4 into inv_16 on 17 um x 17 um; every taper drives the same gate load per width.
* Chains 2..7 are 1 to 32 such units in parallel, written as one device each with
* m = units (taper) or 2 x units (driver); the parallel copies share their input and output
* nodes, so one device with m draws exactly the current of the copies, with 4 devices a
* chain in the run instead of 6 a unit. The devices and their diffusion areas are those of
* the kit's stdcell inverters (sg13g2_stdcell.spice), placed here because the stdcells are
* read twice in a sign-off run and ngspice then takes no m on them.

.subckt culdi_agg vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 en6 en7 trig
* pattern generator, supplied from the aggressor rail
Xctrl vagg vssagg clk rst_n mode d0 d1 d2 d3 d4 d5 d6 d7 trig culdi_agg_ctrl
* enable gates: and2_2 so that the buf_16 fan-out input (about 20 fF) is driven in ~50 ps
Xg0 g0 d0 en0 vagg vssagg sg13g2_and2_2
Xg1 g1 d1 en1 vagg vssagg sg13g2_and2_2
Xg2 g2 d2 en2 vagg vssagg sg13g2_and2_2
Xg3 g3 d3 en3 vagg vssagg sg13g2_and2_2
Xg4 g4 d4 en4 vagg vssagg sg13g2_and2_2
Xg5 g5 d5 en5 vagg vssagg sg13g2_and2_2
Xg6 g6 d6 en6 vagg vssagg sg13g2_and2_2
Xg7 g7 d7 en7 vagg vssagg sg13g2_and2_2
* fan-out buffers: one buf_1 of drive per two inv_8 tapers (about 25 fF each). Chains 0 to 2 get a buf_1 each and
* dummy inverters (outputs open) that make up the load of two inv_8 tapers, so that their tapers get the edge of
* chain 3 and their currents peak with the other chains' (without them chains 1 and 2 peaked 150 and 100 ps
* before chain 3, and a setting spread over several chains lost a third of its peak).
Xp0 h0 g0 vagg vssagg sg13g2_buf_1
Xp1 h1 g1 vagg vssagg sg13g2_buf_1
Xp2 h2 g2 vagg vssagg sg13g2_buf_1
Xp3 h3 g3 vagg vssagg sg13g2_buf_1
Xp4 h4 g4 vagg vssagg sg13g2_buf_2
Xp5 h5 g5 vagg vssagg sg13g2_buf_4
Xp6 h6 g6 vagg vssagg sg13g2_buf_8
Xp7 h7 g7 vagg vssagg sg13g2_buf_16
* chain 0, weight 1 (a quarter unit): inv_2 taper, inv_8 driver, 12 um x 12 um (a quarter of the unit's area)
XNt0 n0 h0 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XPt0 n0 h0 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
XNd0 y0 n0 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=1
XPd0 y0 n0 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1
Xc0 y0 vssagg cap_cmim w=12u l=12u
* load dummy on h0: 7 x inv_2 (1.75 inv_8), output l0 open
XNl0 l0 h0 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=7
XPl0 l0 h0 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=7
* chain 1, weight 2 (a half unit): inv_4 taper, inv_16 driver, 17 um x 17 um
XNt1 n1 h1 vssagg vssagg sg13_lv_nmos w=2.96u l=130n ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 m=1
XPt1 n1 h1 vagg vagg sg13_lv_pmos w=4.48u l=130n ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06 ps=8.84e-06 m=1
XNd1 y1 n1 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=1
XPd1 y1 n1 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=1
Xc1 y1 vssagg cap_cmim w=17u l=17u
* load dummy on h1: 6 x inv_2 (1.5 inv_8), output l1 open
XNl1 l1 h1 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=6
XPl1 l1 h1 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=6
* chain 2, weight 4: 1 unit (inv_8 taper, 2 x inv_16 driver, 24 um x 24 um)
XNt2 n2 h2 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=1
XPt2 n2 h2 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1
XNd2 y2 n2 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=2
XPd2 y2 n2 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=2
Xc2 y2 vssagg cap_cmim w=24u l=24u m=1
* load dummy on h2: 4 x inv_2 (1 inv_8), output l2 open
XNl2 l2 h2 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=4
XPl2 l2 h2 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=4
* chain 3, weight 8: 2 units
XNt3 n3 h3 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=2
XPt3 n3 h3 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=2
XNd3 y3 n3 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=4
XPd3 y3 n3 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=4
Xc3 y3 vssagg cap_cmim w=24u l=24u m=2
* chain 4, weight 16: 4 units
XNt4 n4 h4 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=4
XPt4 n4 h4 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=4
XNd4 y4 n4 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=8
XPd4 y4 n4 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=8
Xc4 y4 vssagg cap_cmim w=24u l=24u m=4
* chain 5, weight 32: 8 units
XNt5 n5 h5 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=8
XPt5 n5 h5 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=8
XNd5 y5 n5 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=16
XPd5 y5 n5 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=16
Xc5 y5 vssagg cap_cmim w=24u l=24u m=8
* chain 6, weight 64: 16 units
XNt6 n6 h6 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=16
XPt6 n6 h6 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=16
XNd6 y6 n6 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=32
XPd6 y6 n6 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=32
Xc6 y6 vssagg cap_cmim w=24u l=24u m=16
* chain 7, weight 128: 32 units
XNt7 n7 h7 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=32
XPt7 n7 h7 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=32
XNd7 y7 n7 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=64
XPd7 y7 n7 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=64
Xc7 y7 vssagg cap_cmim w=24u l=24u m=32
* rail decoupling: 5 pF cap_cmim (57.7 um square at 1.5 fF/um^2) in series with
* 8 ohm of rsil (10 um x 10.2 um: 7 ohm/sq plus heads, about 8.0 ohm typical, 7.0 to 9.0 ohm at bcs and wcs);
* sqrt(0.36 nH / 5 pF) = 8.5 ohm, so Q is about 1 with the rail's inductance
Xcdec vagg ndec cap_cmim w=57.7u l=57.7u
Xrdec ndec vssagg vssagg rsil w=10u l=10.2u b=0
.ends culdi_agg
