Design review: every finding and what shows it
===============================================

This is the project's one table of review findings: the faults D1 to D15 found in the plan before the first
circuit, the two cases of the second review of the plan, R1 to R5 found in the first circuit's runs, V1 to V5
found in a review of the revised plan, R6 to R10 found in the landed core, R11 found in its datasheet and W5 of the
review of plan revision 3 (W1 to W4, the candidates that review struck for the crossings, belong to the next
revision's work and are not in this table yet). Each row gives the case, its severity, the fix (or the reason for none), the
run or test that shows it, and what that run showed. A finding whose showing run is missing, failed or only partly
done stays **open**.

Severity: **high**, a binding row of the specification fails or passes falsely; **medium**, a figure of the plan
(a margin, a bench's validity or CI's cost) is missed; **low**, a weakness with no row at stake.

Runs (all ngspice through ``signoff``; "schematic" means the xschem netlists, "extracted" the drawn blocks'
netlists extracted by Magic with capacitance, fingers merged per device; the corners are the locked ones):

- **C**: ``signoff sim signoff/culdi.toml transfer ac ledger noise power startup stability rangestep --corner
  tt,slow_cold,slow_hot,fast_cold --samples 0 --schematic``; schematic.
- **MC**: ``signoff sim signoff/culdi.toml transfer --corner slow_cold --samples 40 --schematic``, fixed seeds,
  schematic.
- **SYS**: ``signoff sim signoff/culdi.toml system_wide system_fine --corner tt,slow_cold,slow_hot,fast_cold
  --samples 0 --schematic``; schematic.
- **G**: ``tclsh scripts/mc_groups.tcl``: mismatch on one device group at a time, 40 samples at slow_cold,
  transfer bench, outside CI; schematic (the table below).
- **T**: ``make table`` (doc/corner_table.md, the corner-by-block table) and ``make crossings`` (doc/crossings.md);
  schematic.
- **E**: the whole ``make check`` (the three blocks' own ``signoff run`` and ``signoff run signoff/culdi.toml``) on
  the extracted core, as ``.ci/run`` runs it (README, section Results). Runs C, MC, SYS and T are of the circuit
  that run E judged; run G is of the circuit before its last two resistor changes (see its table).
- **E2**: the clean-clone ``.ci/run`` of commit 68eb0fa (``make check``): every row on the extracted core of this
  revision, the four main corners and the six crossings, with the drawn blocks' reduction of Magic's extraction (one
  finger with m = the count a finger set; graded rhigh chains) and its equiv rows (README, section Results).
- **B**: single benches at one corner, ``signoff sim signoff/culdi.toml BENCH --corner C --samples 0 -j 1`` (extracted
  unless marked schematic), run while this revision was built; each row below names its bench and corner.
- **tests**: ``make test`` (tcltest on the measurement scripts).

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 25 6

   * - #
     - case
     - severity
     - fix, or reason for none
     - shown by
     - what it showed
     - status
   * - D1
     - signal current into shared bias nodes moves the reference; gain and DC drift
     - high
     - every culdi_bias output drives gates only; loads return to vss (amplifier RL) or vdd (range stage RD) of
       their own block
     - transfer bench: ripple_vcm_pct, ripple_vb_pct, ripple_vr_pct, ripple_vg2_pct, ripple_vg3_pct over the wide
       staircase, % of the swing of the stage each feeds (run C)
     - at most 0.72 % (vr, slow_cold); vcm, vb, vg2, vg3 at most 0.21 %
     - closed
   * - D2
     - bandwidth from V/I, a differentiator, never falls 3 dB: bandwidth rows pass falsely
     - high
     - H(f) = V(pin) / (j 2 pi f I(L1)), -3 dB from H(20 MHz), no crossing is an error (scripts/post_ac.tcl)
     - tests/ac.test: one-pole, two-pole and peaked data with known answers; data with no crossing must fail
     - all pass (tests)
     - closed
   * - D3
     - undamped coil secondary rings (Q 12 to 27)
     - high
     - Rd = 40 ohm rsil across the amplifier's inputs (A_in 0.90 to 0.95)
     - ac bench peaking_db (run C); the input's own pole in the corner-by-block table (run T)
     - peaking 0.026 to 0.035 dB; the coil-and-Rd pole 4.4 to 10.1 GHz over the corners
     - closed
   * - D4
     - no sign chain: the pin could read -EMF while the fits take a negative gain and pass
     - high
     - coilp is the end positive for di/dt > 0; the amplifier and both range stages keep phase, the follower is
       non-inverting
     - signed transfer at every corner (run C, E); tests/transfer.test (inverted input gives a negative gain); the
       planted fault tests/faults/coil_swapped.patch (run E, faults check)
     - wide +0.184 to +0.196, fine +0.909 to +1.047 (run C); the tests pass; the coil-swap fault is caught in run E
     - closed
   * - D5
     - 80 % of full scale on the bench loop needs 32 % rail droop
     - medium
     - bench loop 0.05 nH + primary + 0.05 nH, 5 pF + 8 ohm decoupling on the aggressor's rail
     - system benches print droop_pct (run SYS)
     - at most 17.8 % of vcore (plan 20 %)
     - closed
   * - D6
     - DC-coupled stacks do not fit 1.08 V
     - high
     - every stage coupled to the next through cap_cmim with rhigh to the next gate's bias (tau 10 us or more); a
       headroom ledger
     - ledger bench, row headroom at slow_cold and slow_hot (run C); the crossing x_ss_bcs_hot (run T)
     - least Vds - Vdsat 59.5 mV (slow_cold), 52.5 mV (slow_hot, range stage B) on the schematic; extracted in
       the extracted core 69.0 mV and 51.6 mV (run E; scripts/ledger.tcl finds the extracted devices); 18 mV at the
       crossing ss, rsil and cap bcs, 125 C
     - closed at the locked corners; **open** at the crossing (signoff/pending)
   * - D7
     - R-set poles fall x0.67 at slow_hot
     - high
     - every pole budgeted at slow_hot (corner-by-block table); amplifier wide load lowered, range devices narrowed
     - bandwidth rows at slow_hot (run C, E)
     - wide 1305 MHz, fine 780 MHz at slow_hot (schematic); 1461 and 731 MHz extracted (run E)
     - closed
   * - D8
     - aggressor setting en fixed at typical: clipping or half scale
     - medium
     - the system decks choose en per corner from one short pre-run and a search that never repeats a setting; no
       tracking figure outside 80 +- 10 % of full scale
     - system_wide, system_fine print en and peak_pct (run SYS)
     - wide en 57 / 126 / 144 / 27, peaks 73.2 to 74.4 %; fine en 13 / 24 / 29 / 6, peaks 78.4 to 84.8 % (tt /
       slow_cold / slow_hot / fast_cold): every corner in the window
     - closed
   * - D9
     - a one-signed staircase droops into the fit
     - medium
     - zero-mean alternating staircase; D1's fix
     - tests/transfer.test: a drooping staircase keeps the slope within 1 %
     - passes (tests)
     - closed
   * - D10
     - the aggressor's LFSR locks up at reset; the random record is silent and tracking passes on nothing
     - high
     - XNOR LFSR reset to all zeros (lock-up is all ones); rst_n low for 8 clocks in the system benches; the
       system benches fail below 70 % peak
     - system benches' peak_pct (run SYS); the logic bench (run L, tb/culdi_agg_tb.sv) and its planted fault
       (tests/faults/logic_lfsr_tap.patch)
     - the records are not silent (peaks above 72 %); the logic bench sees 127 distinct states from reset, never all
       ones, and the way out of all ones (failures 0); with a non-primitive tap it counts period 93 (failures 250)
     - closed
   * - D11
     - the range stage's drain pole with the driver's load is 1.0 GHz, not 2.5
     - high
     - C at the range stage's drains includes the driver; push-pull follower; RD 426 ohm; range devices 36 um
     - blocks bench: each block in the chain, loaded by the next (run T); range_block bench (culdi_range's own
       sign-off, run E)
     - range stage B with the driver: 3.84 to 5.37 GHz (wide) and 3.47 to 4.62 GHz (fine) over the corners
     - closed
   * - D12
     - the bench rail rings at 5 GHz with Q 60
     - medium
     - 5 pF cap_cmim + 8 ohm rsil on the aggressor rail; the sensor's vdd decoupling with series rsil
     - track_wide at every corner (run SYS)
     - 2.00 to 3.32 mA/ns rms (limit 6, plan margin 4)
     - closed
   * - D13
     - as D6, from the budgets
     - high
     - as D6
     - as D6
     - as D6
     - as D6
   * - D14
     - a plain follower swings 3 to 7 mA for +-2 mA into 50 ohm
     - medium
     - push-pull follower: the sink's gate follows the anti-phase output
     - drv_block bench (culdi_drv's block row and the drv_a3 row of signoff/culdi.toml, run E)
     - A3 0.64 to 0.70 over tt, slow_hot and fast_cold (band 0.637 to 0.749); driver linearity 0.65 % at
       slow_cold (doc/failures.md 22)
     - closed
   * - D15
     - wide noise from current sources at the range stage
     - medium
     - RD of resistors to vdd, degenerated sinks, no PMOS current-source loads
     - noise bench at every corner with its five largest contributors (run C-s)
     - 1.45 to 1.87 mA/ns rms (limit 3, plan 2.1 at slow_hot)
     - closed
   * - Case 1
     - second review: range stage headroom on the wide range at slow_hot
     - high
     - anti-phase amplifier outputs drive both range-stage gates, each through its own capacitor; sinks re-sized
       for room (doc/failures.md)
     - ledger bench (run C)
     - range stage B 52.5 mV at slow_hot on the schematic; 18 mV at the crossing x_ss_bcs_hot (run T)
     - closed at the locked corners; **open** at the crossing (signoff/pending)
   * - Case 2
     - second review: the fine gain has two gm x R factors, so rsil's process spread alone exceeds +-20 %
     - high
     - range stages biased from an rsil-referenced constant-gm cell (culdi_bias, with start-up and stability
       benches); amplifier load mostly rsil, rising where the range stages fall
     - transfer at every corner (run C); corner-by-block table and crossings (run T)
     - fine 0.909 to 1.047 at the four corners (products -6.1 to +6.9 % of 1.00); at the crossings with rsil bcs
       the amplifier's gain still follows rsil (its pair runs on the bench current): fine -28.7 % at x_ss_bcs_hot
     - closed at the locked corners; **open** at the crossings (signoff/pending)
   * - R1
     - fine transfer 0.28 to 0.35 against 0.80 to 1.20
     - high
     - two instances of culdi_range behind a range-switched amplifier load with a fine-range bleed source, so A1
       rises to 7.2 without moving the output's DC level
     - transfer_fine at every corner (run C, E)
     - 0.909 to 1.047 on the schematic, 0.899 to 1.048 extracted (run E)
     - closed
   * - R2
     - mismatch: wide gain sigma 7 %, 0 of 40 samples pass
     - high
     - contributors found one group at a time (table below); then the replica loop's devices, the constant-gm
       pair and the vr copy lengthened and widened, the vg3 reference made a plain diode (doc/failures.md 23 to 26);
       on the extracted core the constant-gm resistor moved toward rsil (doc/failures.md 40)
     - mismatch_yield (run MC, E); group table (run G)
     - yield 0.975 (39 of 40) at slow_cold on the schematic; gain sigma 3.5 % (wide) and 3.2 % (fine), plan 3 %;
       linearity mean 2.26 / 2.39 % FS (plan 2.3), sigma 0.28 / 0.30; sample 27 fails on linearity (3.03 %);
       extracted (run E): 0.975, gain sigma 3.7 / 3.5 %, sample 26 fails on fine linearity (3.16 %)
     - row met; plan margins **open** (README)
   * - R3
     - wide bandwidth 777 MHz at slow_hot
     - high
     - amplifier wide load lowered (RL parallel to RLX), range devices 36 um, poles budgeted at slow_hot
     - bandwidth_wide at slow_hot (run C, E)
     - 1305 MHz on the schematic, 1461 MHz extracted (plan 1.15 GHz met)
     - closed
   * - R4
     - CI 36.8 minutes; system bench 21 to 35 minutes a corner
     - medium
     - one system deck a range; the aggressor cut at the same di/dt; en from one pre-run; saved nodes only
     - the clean-clone ``.ci/run`` timed with ``time`` (README)
     - README, section Results (CI cost)
     - see README
   * - R5
     - the fine tracking figure withheld at tt and fast_cold
     - medium
     - the aggressor's least unit made finer (a quarter-weight chain)
     - system_fine prints track_fine at every corner (run SYS)
     - 1.20 to 1.85 mA/ns rms at all four corners on the schematic (stretch 2); extracted 1.48 to 2.15 (run E),
       the stretch missed at fast_cold
     - closed
   * - V1
     - two range stages at gm x RD 2.8 do not fit 1.08 V
     - high
     - the missing fine gain taken in the amplifier's load (no DC drop); ledger at slow_hot and the crossing
     - ledger (run C); crossings (run T)
     - 52.5 mV at slow_hot; 18 mV at x_ss_bcs_hot
     - **open** at the crossing
   * - V2
     - the amplifier's output pole with range A's gates is 1.2 GHz at slow_hot
     - high
     - wide load halved (RL parallel to RLX); range devices narrowed to 36 um
     - blocks bench (run T); ac at slow_hot with onepole_dev_db (run C)
     - amplifier pole 2.22 GHz (wide) at slow_hot; one-pole deviation at most 0.21 dB
     - closed
   * - V3
     - no named gm-tracking bias holds +-4 % a stage; a beta multiplier's offset reaches both stages at once
     - high
     - a constant-gm reference with an OTA, long devices (L 2 um), start-up and stability benches; its offset
       reaches both range stages at once and stays one of the largest mismatch terms
     - startup and stability rows (run C-s, E); range stage G in the corner-by-block table; groups bias_cgm and
       bias_vr (run G)
     - G -7.9 to +7.5 % over the corners; start-up within 0.57 us, phase margin at least 69 deg, gain margins at
       least 25 dB; bias_cgm and bias_vr still 1.6 to 2.3 % of gain sigma each (run G)
     - closed for the rows; the sigma margin **open** as R2
   * - V4
     - block spreads summed as if independent; the product falls together at slow_cold
     - high
     - the signed corner-by-block table, products centred through A1
     - doc/corner_table.md (run T); transfer at every corner (run C)
     - products wide -5.6 to 0 %, fine -6.1 to +6.9 % at the four corners; -26.9 % and -28.7 % at x_ss_bcs_hot
     - closed at the locked corners; **open** at the crossing
   * - V5
     - eight system records of 21 to 35 minutes
     - medium
     - at most 8 core-minutes a system deck: the aggressor's logic cut, en from one pre-run, saved nodes only
     - system decks' time (run SYS, E); the graded rhigh chains of the extracted blocks (scripts/merge_chains.tcl)
     - README, section Results (CI cost): 443 s against 522 s for the slowest deck by hand; CI's total is measured
       there
     - see README
   * - R6
     - the finger-merged amplifier and range stage read 12 % (wide) and 16 % (fine) more bandwidth than Magic's own
       per-finger netlist, so the signed-off bandwidth was not the circuit's
     - high
     - cause: the kit's card divides the outer fringe capacitance by ng, so one device of ng fingers carries one
       finger's fringe; each finger set is now one finger with m = the count (PSP multiplies NF and MULT alike), the
       driver's fingers merged too, rhigh chains graded by length (doc/failures.md 56 to 59); an own equivalence
       bench against Magic's netlist, and a planted fault (the old form) that it must catch
     - rows equiv_h20 (1 %) and equiv_bw (2 %) at all ten corners (run E2); fault tests/faults/merge_ng_fringe.patch
       (run E2's fault check); tests/merge_fingers.test, merge_chains.test, equiv.test
     - ``|H(20 MHz)|`` within 0.05 to 0.21 %, -3 dB within 0.003 to 0.016 % of Magic's netlist; the fault caught; the
       restated bandwidth 1126 MHz wide and 581 MHz fine at slow_hot (run E2; the old netlist read 1469 and 735)
     - closed; the fine stretch row (700 MHz) is missed at six of ten corners (576 to 803 MHz)
   * - R7
     - ``|H|`` fell 6 % at 1 MHz and 13 % at 100 kHz against 20 MHz; no bench looked below 20 MHz
     - high
     - ac bench from 100 kHz with an own flatness row (3 % from 1 to 100 MHz); the driver's sink gate node made large
       (CS with CP to vss) and CF doubled; the range stage's CC doubled with a 0.65 mm segmented chain (the schematic
       writes the chains as the layout draws them); both blocks redrawn (doc/failures.md 60 to 64, 71 to 75)
     - row flatness at all ten corners (run E2); tests/ac.test; culdi_drv and culdi_range sign-off (run E2)
     - 1.61 to 1.96 % at the ten corners (was 6.2 % at tt, B, ac, before); DRC clean and LVS matched for both blocks
     - closed
   * - R8
     - the model's agreement row compared the staircase gain, which the per-block fit makes agree; on the tt system
       record the model's pin differed by 11.5 % (wide) and 7.7 % (fine) rms
     - high
     - each block fitted in the whole sensor as gain, zero and pole pair on the relative error over the band; the
       coil stage's half-step zero; an own replay row on a seeded random di/dt record (tests/cases/model_replay.pwl)
       with no alignment, and a planted fault that only it catches (doc/failures.md 65 to 68)
     - row model_replay at the four main corners (run E2); fault tests/faults/model_zero_dropped.patch and the
       crossed-driver fault (run E2's fault check); tests/model.test
     - replay 1.49 to 1.78 %, model_agreement 0.37 to 0.59 % (run E2); both faults caught
     - closed
   * - R9
     - the 80 +- 10 % window was checked on the repeat-mode record while the tracking rows judged the random-mode
       record (57 and 61 % of full scale at tt)
     - high
     - the window applies to the judged record (scripts/post_system.tcl); its setting from the aggressor's model
       over the record's whole length (scripts/en_model.tcl), one retry; the aggressor's heavy chains on the shift
       register's even stages and a quarter-size aggressor for the fine range, so that a setting in the window
       exists (doc/failures.md 69, 70)
     - peak_pct of the judged record in system_wide and system_fine at the four main corners (run E2);
       tests/system.test, tests/en_model.test
     - 81.3 to 84.8 % (wide) and 75.0 to 81.7 % (fine), no retry needed; tracking wide 2.86 to 5.16 mA/ns (limit 6;
       5.16 at fast_cold), fine 1.91 to 4.18 (stretch 2, missed at three corners)
     - closed; the tracking margin at fast_cold is thin (README)
   * - R10
     - at the six crossings the transfer moves -29 % to +29 % and linearity reaches 3.55 % FS
     - high
     - the crossings are locked corners with their own transfer and linearity rows; the gain chain whose spreads cancel
       is the next revision's work
     - rows transfer_wide_crossings, transfer_fine_crossings, linearity_wide_crossings, linearity_fine_crossings and
       the own headroom_crossings (run E2)
     - transfer 0.147 to 0.241 (wide) and 0.716 to 1.249 (fine); fine linearity 3.57 % at x_ff_wcs_cold (wide 2.98 %,
       met); headroom -66 mV at x_ff_hot_lv and 18 mV at x_ss_bcs_hot; four rows in signoff/pending
     - **open**
   * - W5
     - a short random-mode pre-run under-reads the judged record's peak, which comes late
     - medium
     - no pre-run: the aggressor's model runs the judged record's whole length (290 ns, read from 40 ns) and the
       chosen repeat record sets its scale at the corner
     - en_model's forecast against the judged record's peak (system decks, run E2 and B)
     - forecast within 0.03 to 0.8 points of the judged peak in all eight decks of run E2 (for example 82.3 against 81.5 % wide at
       slow_cold, 85.4 against 84.8 % at slow_hot); the one retry was not needed
     - closed
   * - R11
     - datasheet: range-change settling "under 30 ns" against its own table; ``out``'s pad terminal and the
       linearity's levels unstated
     - low
     - the three statements corrected
     - ds_rangestep (``make datasheet-runs``, schematic)
     - 31.26 ns, wide to fine at slow_cold
     - closed

Mismatch contributors (run G)
-----------------------------

Mismatch on one device group at a time, 40 fixed-seed samples at slow_cold, transfer bench, schematic, written by
``scripts/mc_groups.tcl``; sigma in % of the nominal figure. This table is of the circuit as it closed on the
schematic, before the two changes made for the extracted core (vg2's resistor and the constant-gm resistor's rsil
share, doc/failures.md 39 and 40), which change only resistor sizes in culdi_bias; it was not rerun after them. The
group runs made earlier on the
revised chain, which led to the mismatch resizing (doc/failures.md 23 to 26), were not kept, so their figures are
not given here.

=============== ============= ============= ============ ============
group           gain wide     gain fine     lin wide     lin fine
=============== ============= ============= ============ ============
amp_pair        0.85          0.38          2.58         0.80
amp_mirror      1.24          1.01          3.68         2.60
amp_load        0.09          0.09          0.22         0.19
amp_bleed       0.00          0.06          0.00         0.11
bias_master     0.47          0.45          0.49         0.54
bias_replica    1.61          0.71          3.31         1.32
bias_cgm        1.58          2.10          1.44         0.26
bias_vr         1.71          2.31          1.28         0.04
bias_vg2_vg3    0.60          0.62          1.19         1.10
range_dev       0.06          0.09          5.25         8.73
range_sink      0.52          0.71          2.37         1.30
range_res       0.33          0.25          0.75         0.56
drv             0.18          0.18          1.41         1.32
=============== ============= ============= ============ ============

The gain's sigma comes from the bias: the constant-gm reference and its vr copy (both reach both range stages at
once), the replica loop (it sets the amplifier's pair current) and the amplifier's mirror. The linearity's spread
comes from the range devices' pair (its Vgs mismatch moves the operating point on a degenerated pair) and the
mirror; it is what fails the two samples of run MC.
