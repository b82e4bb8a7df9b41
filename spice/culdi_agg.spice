* culdi_agg: the CULDI bench aggressor, the load on the watched core rail vcore.
* Ports: vagg vssagg (aggressor rail, fed from vcore through the coil's primary),
* clk rst_n mode (to culdi_agg_ctrl), en0..en5 (chain enables), trig (clk/32).
* Needs: culdi_agg_ctrl (synthesised, build/spice/culdi_agg_ctrl.spice) and the
* sg13g2_stdcell SPICE cells.
*
* Chain k holds 2^k identical units; d[k] is gated by en[k] in an and2_2, then a
* fan-out buffer sized with the chain's load (buf_1 per two unit inputs, so every unit
* input sees about the same edge) drives the units in parallel, all on one clock edge.

* culdi_agg_unit: one aggressor unit.
*   Xt : sg13g2_inv_8 taper; its weak-ish edge into the 2 x inv_16 gates (about 60 fF)
*        stretches the driver's current rise to 100-200 ps, so the raw primary di/dt
*        stays near its 1.5 GHz band-limited value and the rail droop stays low.
*   Xd1, Xd2 : two sg13g2_inv_16 in parallel, the driver: at slow_hot 63 units in the
*        full bench reach about 440 mA/ns (one inv_16 per unit saturated near 5.5 mA/ns
*        per unit on a rail scaled for 63 units).
*   Xc : 24 um x 24 um cap_cmim (about 0.87 pF) to vssagg: large enough that the driver
*        stays current-limited through the peak (smaller loads cut the peak at slow_hot).
.subckt culdi_agg_unit a vagg vssagg
Xt n1 a vagg vssagg sg13g2_inv_8
Xd1 y n1 vagg vssagg sg13g2_inv_16
Xd2 y n1 vagg vssagg sg13g2_inv_16
Xc y vssagg cap_cmim w=24u l=24u
.ends culdi_agg_unit

.subckt culdi_agg vagg vssagg clk rst_n mode en0 en1 en2 en3 en4 en5 trig
* pattern generator, supplied from the aggressor rail
Xctrl vagg vssagg clk rst_n mode d0 d1 d2 d3 d4 d5 trig culdi_agg_ctrl
* enable gates: and2_2 so that the buf_16 fan-out input (about 20 fF) is driven in ~50 ps
Xg0 g0 d0 en0 vagg vssagg sg13g2_and2_2
Xg1 g1 d1 en1 vagg vssagg sg13g2_and2_2
Xg2 g2 d2 en2 vagg vssagg sg13g2_and2_2
Xg3 g3 d3 en3 vagg vssagg sg13g2_and2_2
Xg4 g4 d4 en4 vagg vssagg sg13g2_and2_2
Xg5 g5 d5 en5 vagg vssagg sg13g2_and2_2
* fan-out buffers: one buf_1 of drive per two unit inputs (inv_8, about 25 fF each)
Xp0 h0 g0 vagg vssagg sg13g2_buf_1
Xp1 h1 g1 vagg vssagg sg13g2_buf_1
Xp2 h2 g2 vagg vssagg sg13g2_buf_2
Xp3 h3 g3 vagg vssagg sg13g2_buf_4
Xp4 h4 g4 vagg vssagg sg13g2_buf_8
Xp5 h5 g5 vagg vssagg sg13g2_buf_16
* chain 0: 1 unit
Xu0_0 h0 vagg vssagg culdi_agg_unit
* chain 1: 2 units
Xu1_0 h1 vagg vssagg culdi_agg_unit
Xu1_1 h1 vagg vssagg culdi_agg_unit
* chain 2: 4 units
Xu2_0 h2 vagg vssagg culdi_agg_unit
Xu2_1 h2 vagg vssagg culdi_agg_unit
Xu2_2 h2 vagg vssagg culdi_agg_unit
Xu2_3 h2 vagg vssagg culdi_agg_unit
* chain 3: 8 units
Xu3_0 h3 vagg vssagg culdi_agg_unit
Xu3_1 h3 vagg vssagg culdi_agg_unit
Xu3_2 h3 vagg vssagg culdi_agg_unit
Xu3_3 h3 vagg vssagg culdi_agg_unit
Xu3_4 h3 vagg vssagg culdi_agg_unit
Xu3_5 h3 vagg vssagg culdi_agg_unit
Xu3_6 h3 vagg vssagg culdi_agg_unit
Xu3_7 h3 vagg vssagg culdi_agg_unit
* chain 4: 16 units
Xu4_0 h4 vagg vssagg culdi_agg_unit
Xu4_1 h4 vagg vssagg culdi_agg_unit
Xu4_2 h4 vagg vssagg culdi_agg_unit
Xu4_3 h4 vagg vssagg culdi_agg_unit
Xu4_4 h4 vagg vssagg culdi_agg_unit
Xu4_5 h4 vagg vssagg culdi_agg_unit
Xu4_6 h4 vagg vssagg culdi_agg_unit
Xu4_7 h4 vagg vssagg culdi_agg_unit
Xu4_8 h4 vagg vssagg culdi_agg_unit
Xu4_9 h4 vagg vssagg culdi_agg_unit
Xu4_10 h4 vagg vssagg culdi_agg_unit
Xu4_11 h4 vagg vssagg culdi_agg_unit
Xu4_12 h4 vagg vssagg culdi_agg_unit
Xu4_13 h4 vagg vssagg culdi_agg_unit
Xu4_14 h4 vagg vssagg culdi_agg_unit
Xu4_15 h4 vagg vssagg culdi_agg_unit
* chain 5: 32 units
Xu5_0 h5 vagg vssagg culdi_agg_unit
Xu5_1 h5 vagg vssagg culdi_agg_unit
Xu5_2 h5 vagg vssagg culdi_agg_unit
Xu5_3 h5 vagg vssagg culdi_agg_unit
Xu5_4 h5 vagg vssagg culdi_agg_unit
Xu5_5 h5 vagg vssagg culdi_agg_unit
Xu5_6 h5 vagg vssagg culdi_agg_unit
Xu5_7 h5 vagg vssagg culdi_agg_unit
Xu5_8 h5 vagg vssagg culdi_agg_unit
Xu5_9 h5 vagg vssagg culdi_agg_unit
Xu5_10 h5 vagg vssagg culdi_agg_unit
Xu5_11 h5 vagg vssagg culdi_agg_unit
Xu5_12 h5 vagg vssagg culdi_agg_unit
Xu5_13 h5 vagg vssagg culdi_agg_unit
Xu5_14 h5 vagg vssagg culdi_agg_unit
Xu5_15 h5 vagg vssagg culdi_agg_unit
Xu5_16 h5 vagg vssagg culdi_agg_unit
Xu5_17 h5 vagg vssagg culdi_agg_unit
Xu5_18 h5 vagg vssagg culdi_agg_unit
Xu5_19 h5 vagg vssagg culdi_agg_unit
Xu5_20 h5 vagg vssagg culdi_agg_unit
Xu5_21 h5 vagg vssagg culdi_agg_unit
Xu5_22 h5 vagg vssagg culdi_agg_unit
Xu5_23 h5 vagg vssagg culdi_agg_unit
Xu5_24 h5 vagg vssagg culdi_agg_unit
Xu5_25 h5 vagg vssagg culdi_agg_unit
Xu5_26 h5 vagg vssagg culdi_agg_unit
Xu5_27 h5 vagg vssagg culdi_agg_unit
Xu5_28 h5 vagg vssagg culdi_agg_unit
Xu5_29 h5 vagg vssagg culdi_agg_unit
Xu5_30 h5 vagg vssagg culdi_agg_unit
Xu5_31 h5 vagg vssagg culdi_agg_unit
* rail decoupling: 5 pF cap_cmim (57.7 um square at 1.5 fF/um^2) in series with
* 8 ohm of rsil (10 um x 10.2 um: 7 ohm/sq plus heads, about 8.0 ohm typical, 7.0 to 9.0 ohm at bcs and wcs);
* sqrt(0.36 nH / 5 pF) = 8.5 ohm, so Q is about 1 with the rail's inductance
Xcdec vagg ndec cap_cmim w=57.7u l=57.7u
Xrdec ndec vssagg vssagg rsil w=10u l=10.2u b=0
.ends culdi_agg
