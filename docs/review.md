# Design review of the plan: where each fault stands

The plan was reviewed before the first circuit (faults D1 to D15). For each: the fix in the circuit or bench, the
test or run that shows it, and what that run showed. Runs are schematic-level ngspice runs through `signoff sim`
(corner runs: `signoff sim signoff/culdi.toml transfer ac noise power --corner tt,slow_cold,slow_hot,fast_cold
--samples 0`); tests are `make test` (tcltest). A fault whose showing run is missing or failed stays **open**.

| # | fault | fix in the design | shown by | what it showed |
|---|---|---|---|---|
| D1 | signal current into shared bias nodes | every culdi_bias output drives gates only; loads return to vss or vdd of their own block (amp RL to vss, range RD to vdd) | transfer bench prints ripple_vcm_pct, ripple_vb_pct, ripple_vg2_pct, ripple_vg3_pct over the wide staircase (bias node against the sensor's vss, as % of the swing of the stage it feeds) | at most 0.45 % at every corner (vb at fast_cold), within 1 % |
| D2 | bandwidth from V/I, a differentiator | H(f) = V(pin) / (j 2 pi f I(L1)), -3 dB from H(20 MHz), no crossing is an error (scripts/measure.tcl) | tests/ac.test: one-pole, two-pole and peaked data with known answers; data with no crossing must fail | all pass (`make test`) |
| D3 | undamped secondary | Rd = 40 ohm rsil across the amplifier's inputs (A_in = 0.93) | ac bench peaking_db at every corner | 0.04 to 0.09 dB; the input pole itself is not printed yet (**open** for that figure) |
| D4 | no sign chain | coilp is the end positive for di/dt > 0; amp and range stage both keep phase (outp in phase with inp), follower non-inverting | transfer sign at every corner; tests/transfer.test (inverted input gives a negative gain); the planted fault tests/faults/coil_swapped.patch | gain_wide +0.168 to +0.198 at the four corners; the inverted-input tests pass; the fault is run by `signoff run` (faults check) |
| D5 | bench loop needs 32 % droop | bench loop 0.05 nH + primary + 0.05 nH, 5 pF + 8 ohm decoupling | system bench droop_pct | 19.9 % at tt, 16.8 % slow_cold, 16.5 % slow_hot, 18.1 % fast_cold (run F of the README): within 20 %, at its edge at tt |
| D6 | DC-coupled stacks do not fit 1.08 V | amp to range stage and range stage to driver through cap_cmim with rhigh to each gate's own bias (tau 10 us or more) | headroom ledger in README; transfer at slow_cold | ledger closes at slow_cold and slow_hot (README); wide rows met at slow_cold |
| D7 | R-set poles fall x0.67 at slow_hot | poles to be budgeted at slow_hot | bandwidth rows at slow_hot | bw_wide_mhz 777 at slow_hot: **open** (signoff/pending) |
| D8 | en fixed at typical | the system deck chooses en per corner and range from short repeat records, 80 +- 10 % of full scale; outside it no tracking figure | system bench prints en_wide, en_fine, peak_pct, peak_pct_fine | wide: en 23 / 38 / 50 / 9 at tt / slow_cold / slow_hot / fast_cold, peaks 72 to 87 %, all in the window; fine: in the window at slow_cold and slow_hot, not at tt (68.7 % at en 3, 105.3 % at en 4) and fast_cold (62.6 % at en 1, 121.7 % at en 2), where no fine tracking figure is printed (the aggressor's unit is too coarse, docs/failures.md 13; **open** for the fine range) |
| D9 | one-signed staircase droops into the fit | zero-mean alternating staircase; D1's fix | tests/transfer.test: drooping staircase keeps the slope within 1 % | passes; the same droop raises lin_*_pct to 8 %, so the alternating order protects the slope, not the linearity (noted by the test) |
| D10 | LFSR locks up at reset | XNOR LFSR reset to all zeros (lock-up all ones); rst_n low for 8 clocks in the system bench | a throw-away Icarus bench printed a full period of 127; the committed logic bench is not built | **open** until tb/culdi_agg_tb.sv checks the full period (signoff/pending: logic/bench) |
| D11 | range pole with the driver's load | C at the range stage's drains includes the follower; RD 400 ohm | ac bench on the whole chain | dominant pole near 1.07 GHz at tt; a block bench of culdi_range loaded by culdi_drv is not built (**open**) |
| D12 | bench rail rings | 5 pF cap_cmim + 8 ohm rsil on vagg (culdi_agg); vdd decoupling with 5 ohm in series (culdi) | system bench track_wide at every corner | 2.84 (tt), 2.07 (slow_cold), 2.09 (slow_hot), 4.15 (fast_cold) mA/ns rms, limit 6 (run F) |
| D13 | as D6, from the budgets | as D6 | as D6 | as D6 |
| D14 | plain follower's current swing | push-pull follower: the sink's gate follows the anti-phase output | benches/drv_block.sp (block bench) | follower current swings 0.7 to 1.7 mA pp over the corners for +-2 mA into the load (a plain follower: about 4 mA); driver linearity 0.70 to 1.17 %, over its 1.0 % share at fast_cold |
| D15 | wide noise from current sources at the range stage | RD of rsil to vdd, degenerated sinks, no PMOS current-source loads | noise bench at every corner, with its five largest contributors | in_wide 1.25 to 1.43 mA/ns rms (limit 3), worst at slow_hot |
