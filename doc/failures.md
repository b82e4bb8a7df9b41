# Design failures

Each failure met while designing CULDI, with its cause and its fix. Figures name the run that showed them; all are
schematic-level ngspice runs unless stated.

## Sensor

1. **Pad cell's operating point failed (singular matrix at `xpad.*.sub!`).** Cause: the kit's `sg13g2_IOPadAnalog`
   ties its protection devices to a substrate net `sub!` that is local to each subcircuit unless declared global, so it
   floated and the operating point silently fell back to a transient one (the coupling capacitors then sat far from
   their DC). Fix: `spice/culdi_tb.spice` declares `.global sub!` and ties it to bench ground.
2. **Amplifier gain 2.4 instead of about 4.8.** Cause: first-cut input pair of 48 um at 19 uA/um ran at gm/Id of
   about 8, so gm x RL fell short. Fix: 160 um pair in 2 um fingers at 6.25 uA/um (gm/Id about 14), the replica made 4
   fingers of the same width; degenerated sinks at the outputs take part of the mirrored DC so that RL idles near 0.4 V.
3. **Wide-range bandwidth 981 MHz at tt (limit 1000).** Cause: the range stage's drain node, RD = 480 ohm with the
   follower's 180 um gate and the stage's own drains, was the dominant pole. Fix: RD = 400 ohm and RSW = 290 ohm
   (same wide gain): 1064 MHz at tt (ac bench, `signoff sim ... ac --corner tt`).
4. **Fine-range transfer 0.41 mV per mA/ns at tt (limit 0.80 to 1.20).** Cause: with the fine degeneration
   switched in, the range stage's gain is nearly gm x RD / 2, and the drop I x RD that the 1.08 V supply allows
   caps gm x RD near 5; one range stage and the amplifier could not reach the fine range's chain gain of about 10.
   Fixed in the revised chain: two instances of culdi_range behind a range-switched amplifier load (fine 0.87 to
   1.03 over the four corners, schematic, run C of the README).

## Output driver (block bench `benches/drv_block.sp`)

5. **More sink drive cut the follower's current swing but worsened linearity (2.3 to 2.8 %).** Cause: the sink's
   square-law error grows with its gate swing. Fix: the sink's coupling capacitor sized where the sink's and the
   follower's errors cancel (CS 22 um, k about 0.57).
6. **Sink ran 10 % above N x 25 uA with 4 um fingers.** Cause: fingers wider than the 1 um unit diode do not mirror
   it. Fix: 2 um fingers, 148 units.
7. **At slow_hot with a 120 um follower, linearity 1.87 % and the sink in triode at the negative peak.** Cause: the
   follower's gate-source drop at 1.08 V, 125 C left the output at 0.39 V, below the sink's 0.33 V saturation voltage
   plus the 100 mV swing. Fix: follower widened to 180 um (output 0.43 V, linearity 0.99 %).
8. **Follower gate got only 88 % of its input through 1 pF.** Cause: about 75 fF of gate overlap plus partly
   bootstrapped Cgs at the gate node. Fix: 3.75 pF coupling capacitor, which also shortens the rhigh.

## Measurement scripts (tests/)

9. **Noise sum disagreed with the total on every real ngspice file.** Cause: ngspice 45 prints whole-device
   `onoise_total_<device>` lines for OSDI devices (PSP103, r3_cmc) that do not match their own sub-terms. Fix: a
   device's power is the sum of its sub-term lines, which add up to `onoise_total`.
10. **A backquoted `peak.tcl ... --skip 0.5n` failed inside a deck.** Cause: options took plain numbers only. Fix:
    options and arguments accept SPICE scale suffixes; data files stay plain numbers.

## Aggressor (bench block, `benches/agg_char.sp` and the system bench)

11. **First unit (buf_1 into buf_4 on 54 fF) reached only 195 mA/ns at tt with all 63 units.** Cause: a short,
    charge-limited current pulse whose fast edge is mostly lost to the one-pole band limit. Fix: a slow-edged unit,
    inv_8 into two inv_16 on 0.87 pF of cap_cmim.
12. **A trial with one scaled buffer per chain (16 buf_16 in all) gave only 126 mA/ns at tt at full enable.** Cause:
    the primary's di/dt needs about 200 mA of switched current; sixteen buf_16 supply about 60 mA. Dropped; the unit
    aggressor above stays.
13. **One unit draws far more at fast_cold than the unit sizing predicted (64 against 15 mA/ns).** Cause: the units
    were sized on a rail drooping under all 63 at once; one unit alone sees a stiff rail. The fine range's repeat
    records then gave 68.7 % at en = 3 and 105 % at en = 4 at tt. Fixed in the revised aggressor: eight binary
    chains whose least unit is a quarter unit (spice/culdi_agg.spice), so that both ranges land in 80 +- 10 %.
14. **Rail droop 20.0 % at tt with en = 23 (wide, 86 % of full scale), then 20.1 % on the revised aggressor.** Cause:
    the aggressor's current on the 0.36 nH bench loop. Fix: the en search aims at 75 +- 3 % of full scale on the
    wide range, inside the 80 +- 10 % window, so the droop stays under 20 %.
15. **The system deck's control loop lost its variables after the first transient.** Cause: a vector made by `let`
    belongs to the plot that was current then; a new transient makes a new plot. Fix: control variables kept with
    `set`, each `let` used in the plot where it was made.

### Aggressor, revised (system benches)

16. **A setting spread over several chains lost a third of its peak.** Cause: chains 1 and 2 peaked 150 and 100 ps
    before chain 3, their tapers being less loaded. Fix: dummy inverters (outputs open) that give chains 0 to 2 the
    load of two inv_8 tapers, so every chain's current peaks together (spice/culdi_agg.spice).
17. **slow_cold system runs took twice as long as slow_hot.** Cause: at -40 C the nodes between off transistors of
    the aggressor (gate stacks, flop internals) are so weakly tied that the solver re-pivots its matrix at nearly
    every step. Fix: rshunt = 1e12 (1 pS from every node to ground) in the system decks (benches/system.inc).
18. **m= on the instances of kit stdcells failed in signoff runs.** Fix: the aggressor's chains are drawn from the
    kit's transistors, where m= is kept; the stdcells appear once each.

## Revised gain chain: corners, headroom and mismatch (schematic, `signoff sim signoff/culdi.toml ...`)

19. **Range-stage sinks in triode at slow_hot (-27 mV at the wide range's negative full-scale peak) once RD was
    raised for the fine gain.** Cause: the range current from the constant-gm reference rises 37 % from slow_cold to
    slow_hot, and RD's rsil part rises with temperature, so I x RD took the stack's room. Fix: sinks twice as wide
    at half the current density with a quarter of the degeneration drop; RD almost all rppd (little temperature
    slope), the temperature slope moved into the amplifier's load (all rsil), where there is room; gain moved from
    the range stages to the amplifier; vg2 set where the pair and the sink have equal room. Ledger 52.5 mV at
    slow_hot (run C).
20. **A wider range pair (54 um) made headroom worse (-22 mV at slow_hot) and cut the wide bandwidth by 11 %.**
    Cause: its lower Vgs raised the sources toward the drains, and its gate loads the amplifier and stage A. Dropped.
21. **Moving gain from the range stages to the amplifier raised the linearity error at slow_cold to 2.76 % FS.**
    Cause: for a fixed output swing a range stage's current modulation grows as its drop I x RD falls. Partly
    undone; more degeneration in both ranges with more amplifier gain instead (2.33 and 2.40 % at slow_cold).
22. **Driver sink without room at slow_cold (-16 mV) on the first driver; the direct fixes cost linearity.** A sink
    three and four times as wide gave 30 and 57 mV but 3.2 and 4.2 % FS at slow_cold (a weaker-inversion sink under
    the same coupling is more expansive); follower 240 um with sink 128 um gave 75 mV but 3.05 %. Fix: sink 128 um
    with its coupling capacitor cut to 9 um, so that its AC current stays what it was: driver linearity 0.65 %,
    room 62 mV at slow_cold.
23. **The flipped-follower vg3 reference had a second state.** One mismatch sample (31 of the vg2/vg3 group) ran the
    wide staircase from another operating point: gain 0.054 and a 148 mV offset at the pin. Cause: MFR3's source
    follows vdd while vg3 (MR3's Vgs) does not, so MFR3 left saturation at tt and fast_cold once the wider sink's
    lower density lowered vg3. Fix: a plain diode MR3 (3.6 um), whose Vds = Vgs now sits near the output's level;
    one state only.
24. **Replica loop phase margin 61 deg at fast_cold after its OTA was widened for matching.** Fix: CVG 28 x 28 um:
    69 deg (stability bench, run C).
25. **The constant-gm cell at L = 2 um (for matching) steepened the range current's temperature slope.** The slow_hot
    to slow_cold current ratio went from 1.40 to 1.48; headroom at slow_hot fell to -6 mV and the fine product at
    slow_cold to -10.6 %. Fix: its resistor moved toward rsil (RBS 82.9 um, RBH 0.72 um), the vr copy MPV trimmed to
    412 um, vg2 re-centred.
26. **Sinks and the vr diode at L = 0.5 um (for matching) cost 80 mV of headroom at slow_hot.** Cause: with less
    channel-length modulation the sinks, at a lower Vds than the diode, carried more current. Reverted.
27. **The crossings miss rows (open).** At ss with bcs resistors the amplifier's gain falls 18 to 30 %: its load is
    rsil and its pair current comes from the bench's bias current, so gm x RL follows rsil's process spread; at ff,
    125 C, 1.08 V the range stages leave saturation (-65 mV on the present circuit). doc/crossings.md; listed in signoff/pending.

## Scripts (revised chain)

28. **The contributor table printed inf for a group that leaves one range untouched.** Cause: when every sample
    gives the same figure, signoff prints the value alone, with no range and no sigma, which the parser did not take.
    Fix: scripts/mc_groups.tcl reads that form as sigma 0.

## Layout (layout/*.tcl; DRC and LVS by `signoff run` on each block's analog configuration)

29. **Long-channel units broke Metal2 spacing (culdi_amp, M2.b, 112 places).** The kit's generator gives devices
    from L = 0.42 um a full-height via1 on every source/drain column, 0.105 um from the gate strip's Metal2. Fix: a
    shorter column via on such devices (`sdcov`), and Metal3 tracks placed within the Metal2 that remains.
30. **rppd and rhigh were no devices to LVS (all blocks).** Magic's GDS output gives them no EXTBlock (and rhigh no
    nSD). Fix: each script writes a small mark cell of those layers for its resistor cells (measured on the
    generator's own output, on the 5 nm grid) and reads it in before the one GDS write.
31. **Nets shorted by a riser or a jog (culdi_amp rn to vcm; culdi_range t7 to t8, and sp to sn after a resize).**
    Cause: a Metal2 or Metal3 link drawn through a field of other wiring whose positions it did not check; in the
    range stage two Metal4 straps chosen from a list of x positions overlapped once RSP and RSF were resized. Fix:
    links that cross a bus go up to Metal4; the straps fixed by the resistor band are placed first, every further
    strap must clear all kept ones by 1.6 um, and the script stops otherwise. Checked on four resized netlists.
32. **The extracted amplifier lost 40 % of its bandwidth on the first LVS-clean layout** (A1 pole 1.75 GHz against
    2.89 GHz, tt): d1/d2 carried 194 fF of wiring each, 75 fF of it d1-d2 coupling. Fix: tracks and buses spread
    (0.7 um and 0.9 um apart), no Metal2 on array source columns: 112 fF, pole 2.13 GHz against 2.82 GHz.
33. **Extracted driver gain 4.7 % under the schematic** (A3 0.667 against 0.700 at tt). Cause: about half from
    simulating every finger as its own device, half from wiring on the two gates (35 and 21 fF), mostly the contact
    columns' fringe. Fix: follower and sink swapped so that each gate stack faces its bias resistor, contact columns
    over half the finger width: A3 within its band with 0.6 % to spare at slow_hot.
34. **Minimum areas, doubled vias, off-grid implants, dummy fingers overlapping their rows (all blocks).** Causes:
    generator pads under minimum area at chain ends, via stacks restarting at via1 on the generator's own via1,
    rhigh unit lengths off the 5 nm grid, a dummy width from the gate length instead of the finger pitch. Fix in each
    script; the range stage's script stops with no GDS whenever Magic reports a CIF problem.
35. **Block rows not measurable with the neighbours as configured cells.** signoff's analog kind refused a row whose
    deck used cells with no layout. Fix: each block deck includes its neighbours' schematic netlists itself. The
    driver's row needs the kit's analog pad, which the analog kind cannot take either way; that row stays a `tool:`
    item in signoff/pending, with the same row on the extracted driver in signoff/culdi.toml.

## Extracted core (signoff/culdi.toml)

36. **The extracted core's transfer stopped with "timestep too small"** at the first di/dt corner at slow_cold and
    fast_cold. Fix: abstol 0.1 nA in the sign-off options (the schematic figures move in the fifth digit).
37. **The per-finger extracted netlists made the system decks too slow** (15.6 core-minutes for system_wide at
    slow_cold). Fix: scripts/merge_fingers.tcl merges the parallel fingers of each extracted device with their
    wiring capacitance kept (tests/merge_fingers.test); the merged amplifier gives the transfer within 0.1 %, the
    merged range stage 1.4 % and 1.9 % more. The merged driver gave 10 % more gain and 3.19 % FS linearity against
    2.19 % (its push-pull balance rests on the gate capacitances, which the two netlists model differently), so the
    driver stays per finger.

## Sources

38. **A rewrite of the schematics' comment texts truncated all four .sch files** to their last text block; the
    next `make netlist` wrote an empty culdi_bias. Cause: a text-replacement script that matched the wrong extent of
    a multi-line text. Fix: the files were restored from the last simulated copy and the texts replaced by a parser
    that matches each text's closing coordinates and checks that the count of components is unchanged; the netlists
    were compared device by device with the simulated ones.

## Extracted core, closing the rows

Runs A1 to A3: `signoff sim signoff/culdi.toml transfer ledger` at the four corners and `... transfer --corner
slow_cold --samples 40`, on the extracted amplifier, range stages and driver with the schematic bias.

39. **The headroom ledger could not run on the extracted core**: its deck names the schematic's devices
    (`@n.xtb.xdut.xrga.xma...`), which the extraction renumbers, so every run stopped with "no such device". Fix: the
    ledger is a command bench, scripts/ledger.tcl, that finds each named device in the netlist it is given by its
    model, gate and channel nets and runs the same deck (on the schematic it gives the deck's own figures to the
    last digit, 52.54 mV at slow_hot). Measured then: 47.0 mV at slow_hot, range stage B's devices (the extracted
    range stages have a little more gain, so more swing). Fix: vg2 lowered by a few mV (RG 27.5 um to 27.2 um), which
    moves room from the range stages' sinks (55 mV) to their devices.
40. **Mismatch yield on the extracted core 0.925 (37 of 40 at slow_cold; limit 0.95).** Three attempts:
    - A1, the circuit as closed on the schematic (0.95 there): samples 12 and 22 fail on the fine gain (0.794 and
      0.791 under 0.80; both ranges low together, a bias-current sample), sample 26 on the fine linearity (3.20 %).
    - A2, RL 3 % longer (74.8 um to 77.2 um) to lift the fine gain: the gains pass, but the fine linearity error rose
      0.09 % FS in every sample (the amplifier's own distortion on the fine range grows with its output swing), and
      samples 3, 21 and 26 fail on it (3.08, 3.07, 3.31 %): 0.925 again. Reverted.
    - A3, the constant-gm resistor moved toward rsil (RBS 82.9 um to 88.3 um of rsil, RBH 0.72 um to 0.5 um of
      rhigh, the same value at 27 C), so the range current rises at cold against hot: fine gain at slow_cold 0.861 to
      0.899 and 0.934 to 0.900 at slow_hot, fine linearity at slow_cold 2.36 to 2.34 %; only sample 26 fails (3.16 %):
      **0.975**. An all-rsil resistor (tried first) overshot: fine 1.025 at slow_cold, 0.868 at slow_hot, and 44.6 mV
      of headroom at slow_hot.
    What is left: the gain's sigma (3.5 to 3.7 %) and the fine linearity's spread (sigma 0.31 % FS) stay over the
    plan's 3 % and 0.2 % FS; the contributor table in doc/design_review.rst names the groups.

## CI cost, model, logic and flow

41. **The extracted driver's bias chains written as one device changed the driver's gain at 20 MHz by 10 %.** To cut
    the system decks' time, scripts/merge_chains.tcl first wrote the inner units of each long rhigh chain (range
    stage: 40 units a chain; driver: 55 and 51) as one kit rhigh. Runs by hand at fast_cold on the extracted core,
    each against the same deck with the units as extracted: the wide transfer fell 1.1 % and its linearity error rose
    0.17 % FS; the system deck's gain fell from 0.182 to 0.167 and its tracking error rose from 3.35 to 3.92 mA/ns.
    Cause: the driver's sink-gate chain (24 Mohm) then put half of the chain's own distributed capacitance (the kit
    model's) 30 kohm from the gate, where it loads the coupling capacitor in band: |H(20 MHz)| fell 10 %. Eight equal
    devices still moved the wide transfer 0.7 %. Fix: the inner units are cut into groups whose counts double from
    each end (1, 2, 4 ... units), so the capacitance near each end stays where it was drawn: transfer +0.2 %,
    linearity +0.01 % FS, the system deck's gain 0.1817 against 0.1820 and tracking 3.34 against 3.35 mA/ns, in 443 s
    of CPU time against 522 s.
42. **The logic bench's LFSR reference had no lock-up guard** and so counted false misses from the all-ones state.
    Fix: the reference forces the new bit to 0 from all ones, as the RTL does (its header says why).
43. **The logic bench did not start random mode from reset**: its reset task left mode as it was, so "random from
    reset" began from all ones after one clock of repeat mode. Fix: mode is set while rst_n is low.
44. **The logic bench took 27.6 s** (the models step every 10 ps through 6.2 us). Fix: shorter windows (4 clocks to
    settle, 4 measured; LFSR runs of 128 clocks) and trig watched throughout instead of in runs of its own: 7.2 s.
45. **The stock flow's KLayout DRC reported 15 markers on the aggressor logic, all whole-die density rules** (AFil,
    GFil, Metal1 to Metal5 and TopMetal fill densities, which the kit's deck runs under its own density switch); the
    flow's own metal fill (USE_FILL = 1) still left 13. Cause: a 0.01 mm2 block cannot meet a die's fill densities;
    the chip's fill does. Handling: flow/run.tcl counts routing, antenna and the deck's other rules as violations and
    prints the density markers apart (drc_chip_density); the README says so.
46. **Datasheet power-up bench with the kit's pad cell did not finish**: ngspice's time step stalled after the supply
    ramp, and the 800 us record did not end within 30 minutes at tt. Fix: the pad is its capacitance (about 1 pF), as
    in the start-up bench; 500 us take 3 s.
47. **Datasheet noise bench read the wide range's plots for the fine range** (the second .noise writes noise3 and
    noise4; the deck read noise1 and noise2), so both ranges showed the same figures. Fix: the fine range reads its
    own plots.
48. **A control vector named `out` shadowed the node `v(out)`** in the datasheet's power-up bench, so the driver's DC
    level read 0. Fix: renamed; the same latent name in the range-change bench too.
49. **`h[0]` after a one-point .ac failed ("indexing a scalar")** in the datasheet's bias bench. Fix: `let hv = h`.
50. **The aggressor model's charge was 53 times too small** (a 1.5 mA peak instead of 78 mA): the first constants
    divided the fitted charge by en although the chain weights already held it. A first Icarus run showed it; fixed.
51. **The aggressor model's pulse without the rail's resonance** left 3.7 mA rms of error on a 6.1 mA rms record: the
    primary current rings at 1.7 GHz (package, primary, the 5 pF and 8 ohm decoupling). Fix: a resonant second order
    after the pulse's pole; 1.3 of 13.0 mA rms on the repeat record (extracted tt system run).
52. **The coil's capacitance fitted from the -3 dB point alone** has two roots at tt (0.145 and 0.76 pF). Fix: a complex
    least-squares fit over the band (0.24 pF).
53. **The limit fit took offset and slope from a straight line over the small-signal third**, which one-sided
    compression biased; its known-answer test failed. Fix: a cubic fit.
54. **The model stopped at fast_cold on the extracted core**: range stage B's fit gave a second pole near 830 GHz, and
    prewarping at its natural frequency (61 GHz) failed the model's step check. Fix: each stage prewarped at its own
    -3 dB frequency; transfer_err_pct 1.63 % there.
55. **The model bench took 80 s a corner**, 54 s of it a 150 ns sweep at 20 MHz for the limits. Fix: 60 ns at 50 MHz;
    52 s in all at tt (extracted), transfer_err_pct 1.19 % to 1.43 %.

## Faithful sign-off figures (extraction, flatness, the model on a record, the judged record)

56. **The finger-merged amplifier and range stage gave 12 % (wide) and 16 % (fine) more bandwidth than Magic's own
    netlist** (ac bench, tt, extracted core with the driver of commit 0630d4e: 1604 against 1433 MHz and 878 against
    754 MHz; |H(20 MHz)| +1.7 and +2.2 %). Cause: the kit's card sets the outer fringe capacitance as cfrw = 2e-16 / ng
    (nmos; 1e-16 / ng pmos), so a device of ng fingers gets one finger's fringe in all (cgdol of the input pair 45.6
    against 77.0 fF); it is the same at every corner and temperature. Fix: scripts/merge_fingers.tcl writes each
    finger set as one finger with m = the count, where the card is evaluated as for each of Magic's devices (PSP
    multiplies NF and MULT alike); the ac figures agree to 5 digits without rshunt.
57. **The driver's chains, graded by count, put 60 um in one device 20 um from the gate** (its first units are 10, 10
    and 30 um): bandwidth +0.5 %, |H(20 MHz)| -0.3 % against Magic's netlist. Fix: scripts/merge_chains.tcl makes no
    group longer than the chain between it and its end: 0.04 and 0.02 %.
58. **rshunt = 1e12 puts 1 Tohm on every node, PSP's internal ones included**: Magic's netlist has many more, and on
    the driver's gate chains (tens of Mohm) they cost it 0.56 % of gain at tt against the reduction's 0.25 %. Not
    changed: the option is there for the mismatch samples' transients (the configuration's comment), rshunt = 1e15
    removes the difference (0.013 % at slow_cold, by hand) but was not tried on the mismatch set; the equiv row keeps
    0.1 to 0.6 % of |H(20 MHz)| from it, under its 1 %.
59. **The driver was left per finger for the same fringe** (note 37: merged as one device of ng fingers its gain rose
    10 %). Merged as one finger with m, the slow_cold transfer is within 0.2 % and its linearity within 0.01 % FS of the
    per-finger netlist (2.105 against 2.116 %), and the tt system deck took 477 s of CPU against 598 s. Fix: the
    driver's fingers are merged too; the equiv row holds it.
60. **|H| fell 6 % at 1 MHz and 13 % at 100 kHz against 20 MHz (extracted, tt), and no bench looked below 20 MHz.**
    Cause: with tau >= 10 us (design review D6) each rhigh bias chain is a long RC line at 1 MHz; its gate end looks
    like about 71 fF at 1 MHz and 7 fF at 100 MHz, half of it conductance, whatever its length (kit rhigh 0.5 um wide:
    about 95 aF and 2.96 kohm a um). Against the driver sink's 0.42 pF gate node the sink's coupling k fell 11.8 % at
    1 MHz (A3 4.0 %, schematic). Fix: the ac bench sweeps from 100 kHz and prints the flatness from 1 to 100 MHz (an own
    row, 3 %); in the driver CP (18 um square) to vss with CS 14.5 um keeps k at 0.29 with about 1.1 pF at the gate,
    and CF is 40 x 80 um with RF 0.71 mm: 0.86 to 1.46 % on the schematic at the ten corners.
61. **A shorter sink chain was no fix**: the line is long at 1 MHz either way (3 and 8.4 mm gave k within 0.02 %), and
    one short enough to matter breaks D6's 10 us. Fix: the gate node made large instead (note 60); the chain is 3.2 mm
    for area.
62. **The larger CF cost about 3 % of the extracted wide bandwidth with its bottom plate on either side**: CF is a short
    circuit at the top of the band, so its plate's 30 fF to substrate and gf's wiring load inp from either plate (the
    bottom plate on gf gave 1395 against 1391 MHz, extracted, tt, on the merged amplifier and range stage of the time).
    Kept on inp.
63. **A3 no longer borrows from the capacitor corner**: the old k = CS / (CS + gate) rose at cap wcs (0.333 at
    slow_hot, 0.243 at fast_cold); with CP in the node k hardly moves. Fix: CS trimmed from 15 to 14.5 um to centre the
    band: A3 0.654 to 0.734 extracted (band 0.637 to 0.749). The fine transfer at fast_cold then read 1.117, 11.7 %
    over target (the plan's +-10 % missed there; limit 1.20 met).
64. **The extracted core stayed 3.6 to 5.1 % out of flat after the driver's fix** (the ten corners, ac bench, with the
    range stage of commit 0630d4e). Cause: the range stages' graded 1.6 mm gate chains on their 2.4 pF coupling
    capacitors; the schematic drew each as one lumped device, which puts its capacitance at the gate, hid the droop and
    lowered the schematic's bandwidth. With those chains ideal the extracted core read 1.8 to 2.0 %. Fix: below.
65. **The model's bandwidth 10 % over the transistors' while every stage fitted its own.** Cause: each stage's poles
    came from a linear least squares of g/H - 1, whose terms grow with frequency, so the band edge ruled and each
    stage's in-band droop read 1 to 2 % short; four stages added up to +6.5 % at 1.5 GHz (1577 against 1431 MHz, tt,
    schematic). The 100 ohm source was not the cause: the in-chain ratios' -3 dB points differ from it by under 0.4 %.
    Fix: each stage's ratio in the whole sensor, fitted as gain, zero and pole pair on the relative error from 20 MHz
    to three times the chain's bandwidth, weighted by |H/H(20 MHz)|^2: 1318 against 1328 MHz and 889 against 887 MHz
    (schematic, tt).
66. **The model's pin 5 ps late.** Cause: di/dt = (i[n] - i[n-1])/T is the mean over the last step, the di/dt of half a
    step before. On the replay the model lagged 4 ps (2.07 % against 0.82 % with a free shift). Fix: the coil stage's
    zero (1 + sT/2); the 1 GHz sine test holds its phase within 1 degree.
67. **A 20 ps replay grid tripled the transistors' replay time**: every PWL point is a breakpoint (31.8 s against 9.8
    s for a 50 ps grid, schematic, tt). Fix: a 40 ps grid, which the model's 10 ps step divides; an XSPICE file source
    and a 40 ps maximum step saved nothing.
68. **A 1 GHz random record did not show the old model's pole error**: it had little content near the wide range's
    1.3 to 1.5 GHz edge (the old model read 1.9 / 1.3 % on it against 11.5 / 7.7 % rms on the system record). Fix: a
    2 GHz band, as the aggressor's edges and the rail's 1.7 GHz resonance, scaled through one pole at 1 GHz; the old
    fit reads 8.5 / 3.6 % on it and the new one 1.3 / 1.0 % (schematic, tt).
69. **The judged random-mode record of the fine range missed 80 +- 10 % after its one retry** (system_fine at tt, the
    extracted core of commit 0630d4e, the setting chosen from the aggressor's model): 94.0 % at setting 96, then 61.4 %
    at 42, no tracking figure. Cause: in random mode d is a shift register, so neighbouring stages never rise on the
    same clock; with chain k on d[k] the chains that can rise together left the record's band-limited peak with steps
    of 1.52 times from one reachable setting to the next (a setting of 2^k - 1 reaches about two thirds of its weight,
    2^k all of it), more than the window's 1.29. Fix: the heavy chains (4 to 7) on the even stages d0, d2, d4, d6, which
    can all rise together, and the light ones on d1, d5, d3, d7 (spice/culdi_agg.spice, and the same order in
    model/culdi_agg_model.sv): the largest step over the settings in use is 1.21 in the model. The next runs, on the
    same core, landed at
    82.3 % (fine, tt), 76.7 % (wide, tt), 82.7, 79.2, 79.7 and 85.3 % (wide slow_hot, wide fast_cold, fine fast_cold,
    fine slow_hot), each within 0.2 to 3 points of the model's forecast, with no retry.
70. **The fine range's settings were too few for that**: with the wide aggressor they ran from 6 to 29, where even the
    reordered chains leave large steps. Fix: the fine deck's aggressor culdi_agg_fine, the same logic, gates and rail
    decoupling with chains of a quarter of the wide aggressor's (a least unit of a sixteenth of the unit), so that the
    fine settings are four times larger (31 to 154 in the runs of note 69).
71. **The range stage's coupling drooped 1.5 % a stage at 1 MHz on the extracted core** (ac flatness 3.55 to 5.02 % at
    the ten corners with the mended driver). Cause: the 1.6 mm rhigh chain is an RC line that is long at 1 MHz; its
    gate end looks like about 50 fF and an equal conductance there and 11 fF at 20 MHz, against a 2.5 pF gate node.
    Fix: CC 4.81 pF (40 x 80 um) with a 0.65 mm chain written in growing segments (20, 60, 180, 390 um; tau 10.1 us
    at 27 C) and drawn as graded units of 10, 30, 45 and 65 um: extracted flatness 1.61 to 1.96 % at the ten corners.
    A larger capacitor with a shorter chain droops less but its plates load the node that drives it (7.2 pF with
    0.47 mm: -0.07 % a stage, 1144 MHz wide at tt against 1210 for 4.8 pF, by hand on the extracted netlist).
72. **Anti-phase neighbours in the range stage cost 5 % of the wide bandwidth**: outp and outn ran 0.5 um apart
    (6.1 fF, which loads each output twice over), the capacitors' plates 1 um apart (inp to inn 2.2 fF, gp to gn
    4.8 fF). Fix: the output buses 2.5 um apart (3.6 fF), the capacitors 10 um apart, each chain under its own
    capacitor: 1211 to 1233 MHz wide at tt (extracted) before the gain trim, 1268 MHz with it.
73. **The larger coupling capacitor raised each range stage's gain about 2 %** (the gate keeps more of the signal).
    Restoring it with RD alone raised the fine linearity error at slow_cold by 0.05 % FS; with the degeneration alone
    range stage B's sinks lost 1.6 mV of headroom at slow_hot (50.4 mV). Fix: the trim split, RD -1.2 % and the
    degeneration +3 %: block gains within 0.3 % of before, headroom 51.2 mV, fine linearity 2.31 % at slow_cold.
74. **The range stage's chains were sized from 2.96 kohm/um; the kit's card gives 3.24 at 0.5 um** (the rhigh
    subcircuit takes 0.04 um off the width and the model's xw another 0.04 um), so the 1.6 mm chain was 5.18 Mohm
    (tau 12.4 us), not 4.3. Fix: the new chain sized from an operating-point run (2.106 Mohm).
75. **The schematic's single lumped chain hid the range stage's droop and read low bandwidth**: its 76 fF sat at the
    gate. Fix: the schematic writes the chains as the layout draws them (note 71); the schematic now reads about 4 %
    more gain than the extracted core, whose plates' capacitance to substrate it lacks.
