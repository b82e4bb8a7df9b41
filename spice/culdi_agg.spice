* culdi_agg, culdi_agg_fine: the CULDI bench aggressors, the load on the watched core rail vcore (wide and fine range).
* Ports: vagg vssagg (aggressor rail, fed from vcore through the coil's primary),
* clk rst_n mode (to culdi_agg_ctrl), en0..en7 (chain enables), trig (clk/32).
* Needs: culdi_agg_ctrl (synthesised, build/spice/culdi_agg_ctrl.spice), the
* sg13g2_stdcell SPICE cells and the kit's device models.
*
* Chain k (k = 0..7) has the weight 2^k least units, so the enable word en7..en0 sets the
* load in steps of one least unit (0 to 255). One bit of the pattern d (below: which one) is
* gated by en[k] in an and2_2, then a fan-out buffer sized with the chain's load drives the
* chain's taper and driver, all on one clock edge.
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

.subckt culdi_agg_core vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 en6 en7 trig g0 g1 g2 g3 g4 g5 g6 g7
* pattern generator, supplied from the aggressor rail
Xctrl vagg vssagg clk rst_n mode d0 d1 d2 d3 d4 d5 d6 d7 trig culdi_agg_ctrl
* enable gates: and2_2 so that the buf_16 fan-out input (about 20 fF) is driven in ~50 ps.
* Which pattern bit drives which chain: in random mode d is a shift register, so two neighbouring stages d[j] and
* d[j+1] never rise on the same clock (d[j+1] rises only where d[j] was 1 the clock before). The four heavy chains
* (4 to 7) take the even stages d0, d2, d4, d6, none of them neighbours, so any set of them can rise together; the
* four light chains (0 to 3) take the odd stages d1, d5, d3, d7, which fill in between. With chain k on d[k] the
* chains that can rise together left the judged record's band-limited peak with steps of 1.52 times from one
* reachable setting to the next (a setting of 2^k - 1 reached about two thirds of its weight, 2^k all of it), more
* than the 80 +- 10 % window spans; with this order the largest step over the settings in use is 1.21 (the
* aggressor's model, scripts/en_model.tcl, which takes the same order: model/culdi_agg_model.sv).
Xg0 g0 d1 en0 vagg vssagg sg13g2_and2_2
Xg1 g1 d5 en1 vagg vssagg sg13g2_and2_2
Xg2 g2 d3 en2 vagg vssagg sg13g2_and2_2
Xg3 g3 d7 en3 vagg vssagg sg13g2_and2_2
Xg4 g4 d0 en4 vagg vssagg sg13g2_and2_2
Xg5 g5 d2 en5 vagg vssagg sg13g2_and2_2
Xg6 g6 d4 en6 vagg vssagg sg13g2_and2_2
Xg7 g7 d6 en7 vagg vssagg sg13g2_and2_2
* rail decoupling: 5 pF cap_cmim (57.7 um square at 1.5 fF/um^2) in series with
* 8 ohm of rsil (10 um x 10.2 um: 7 ohm/sq plus heads, about 8.0 ohm typical, 7.0 to 9.0 ohm at bcs and wcs);
* sqrt(0.36 nH / 5 pF) = 8.5 ohm, so Q is about 1 with the rail's inductance
Xcdec vagg ndec cap_cmim w=57.7u l=57.7u
Xrdec ndec vssagg vssagg rsil w=10u l=10.2u b=0
.ends culdi_agg_core

* The wide range's aggressor: least unit a quarter of the unit, 63.75 units at en = 255.
.subckt culdi_agg vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 en6 en7 trig
Xcore vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 en6 en7 trig g0 g1 g2 g3 g4 g5 g6 g7 culdi_agg_core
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
.ends culdi_agg

* The fine range's aggressor: the same logic, gates and rail decoupling (culdi_agg_core), and chains of a quarter
* of the wide aggressor's, so that its least unit is a sixteenth of the unit (15.94 units at en = 255). The fine
* range's full scale is a fifth of the wide range's, so with the wide aggressor its settings were 6 to 29, where
* the judged random-mode record's band-limited peak moves in steps of up to 1.45 times from one reachable setting
* to the next (the binary weights and the pattern: a setting's peak is that of the chains that rise together, and
* chain k toggles one clock after chain k - 1): at tt and fast_cold no setting put it within 80 +- 10 % (the
* aggressor's model, scripts/en_model.tcl). At four times the settings the steps are fine enough.
* Chain k of this aggressor is chain k - 2 of the wide one (k = 2..7: a quarter unit to 8 units, the same devices
* and caps); chains 0 and 1 are a sixteenth and an eighth of the unit: an inv_1 taper into the devices of an inv_2
* (6 um x 6 um of cap_cmim) and an inv_1 taper into those of an inv_4 (8.5 um x 8.5 um). The fan-out buffers follow
* the wide aggressor's rule: one buf_1 of drive per two inv_8 tapers, and below that a buf_1 with dummy inverters
* that make up the load of two inv_8 tapers (eight inv_2), so that every chain's current peaks together.
.subckt culdi_agg_fine vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 en6 en7 trig
Xcore vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 en6 en7 trig g0 g1 g2 g3 g4 g5 g6 g7 culdi_agg_core
Xp0 h0 g0 vagg vssagg sg13g2_buf_1
Xp1 h1 g1 vagg vssagg sg13g2_buf_1
Xp2 h2 g2 vagg vssagg sg13g2_buf_1
Xp3 h3 g3 vagg vssagg sg13g2_buf_1
Xp4 h4 g4 vagg vssagg sg13g2_buf_1
Xp5 h5 g5 vagg vssagg sg13g2_buf_1
Xp6 h6 g6 vagg vssagg sg13g2_buf_2
Xp7 h7 g7 vagg vssagg sg13g2_buf_4
* chain 0, weight 1 (a sixteenth unit): inv_1 taper, inv_2 driver, 6 um x 6 um
XNt0 n0 h0 vssagg vssagg sg13_lv_nmos w=740n l=130n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XPt0 n0 h0 vagg vagg sg13_lv_pmos w=1.12u l=130n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XNd0 y0 n0 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XPd0 y0 n0 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
Xc0 y0 vssagg cap_cmim w=6u l=6u
* load dummy on h0: 7 x inv_2 and 1 x inv_1 (with the taper, eight inv_2), outputs l0 open
XNl0 l0 h0 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=7
XPl0 l0 h0 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=7
XNm0 l0 h0 vssagg vssagg sg13_lv_nmos w=740n l=130n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XPm0 l0 h0 vagg vagg sg13_lv_pmos w=1.12u l=130n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
* chain 1, weight 2 (an eighth unit): inv_1 taper, inv_4 driver, 8.5 um x 8.5 um
XNt1 n1 h1 vssagg vssagg sg13_lv_nmos w=740n l=130n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XPt1 n1 h1 vagg vagg sg13_lv_pmos w=1.12u l=130n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XNd1 y1 n1 vssagg vssagg sg13_lv_nmos w=2.96u l=130n ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 m=1
XPd1 y1 n1 vagg vagg sg13_lv_pmos w=4.48u l=130n ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06 ps=8.84e-06 m=1
Xc1 y1 vssagg cap_cmim w=8.5u l=8.5u
* load dummy on h1: as on h0
XNl1 l1 h1 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=7
XPl1 l1 h1 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=7
XNm1 l1 h1 vssagg vssagg sg13_lv_nmos w=740n l=130n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XPm1 l1 h1 vagg vagg sg13_lv_pmos w=1.12u l=130n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
* chain 2, weight 4 (a quarter unit): inv_2 taper, inv_8 driver, 12 um x 12 um
XNt2 n2 h2 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=1
XPt2 n2 h2 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1
XNd2 y2 n2 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=1
XPd2 y2 n2 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1
Xc2 y2 vssagg cap_cmim w=12u l=12u
* load dummy on h2: 7 x inv_2
XNl2 l2 h2 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=7
XPl2 l2 h2 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=7
* chain 3, weight 8 (a half unit): inv_4 taper, inv_16 driver, 17 um x 17 um
XNt3 n3 h3 vssagg vssagg sg13_lv_nmos w=2.96u l=130n ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 m=1
XPt3 n3 h3 vagg vagg sg13_lv_pmos w=4.48u l=130n ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06 ps=8.84e-06 m=1
XNd3 y3 n3 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=1
XPd3 y3 n3 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=1
Xc3 y3 vssagg cap_cmim w=17u l=17u
* load dummy on h3: 6 x inv_2
XNl3 l3 h3 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=6
XPl3 l3 h3 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=6
* chain 4, weight 16: 1 unit
XNt4 n4 h4 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=1
XPt4 n4 h4 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1
XNd4 y4 n4 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=2
XPd4 y4 n4 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=2
Xc4 y4 vssagg cap_cmim w=24u l=24u m=1
* load dummy on h4: 4 x inv_2 (1 inv_8), output l4 open
XNl4 l4 h4 vssagg vssagg sg13_lv_nmos w=1.48u l=130n ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 m=4
XPl4 l4 h4 vagg vagg sg13_lv_pmos w=2.24u l=130n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=4
* chain 5, weight 32: 2 units
XNt5 n5 h5 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=2
XPt5 n5 h5 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=2
XNd5 y5 n5 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=4
XPd5 y5 n5 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=4
Xc5 y5 vssagg cap_cmim w=24u l=24u m=2
* chain 6, weight 64: 4 units
XNt6 n6 h6 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=4
XPt6 n6 h6 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=4
XNd6 y6 n6 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=8
XPd6 y6 n6 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=8
Xc6 y6 vssagg cap_cmim w=24u l=24u m=4
* chain 7, weight 128: 8 units
XNt7 n7 h7 vssagg vssagg sg13_lv_nmos w=5.92u l=130n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=8
XPt7 n7 h7 vagg vagg sg13_lv_pmos w=8.96u l=130n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=8
XNd7 y7 n7 vssagg vssagg sg13_lv_nmos w=11.84u l=130n ng=16 ad=2.25e-12 as=2.472e-12 pd=1.792e-05 ps=2e-05 m=16
XPd7 y7 n7 vagg vagg sg13_lv_pmos w=17.92u l=130n ng=16 ad=3.405e-12 as=3.741e-12 pd=2.4e-05 ps=2.684e-05 m=16
Xc7 y7 vssagg cap_cmim w=24u l=24u m=8
.ends culdi_agg_fine
