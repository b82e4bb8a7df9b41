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
4. **Fine-range transfer 0.41 mV per mA/ns at tt (limit 0.80 to 1.20): open.** Cause: with the fine degeneration
   switched in, the range stage's gain is nearly gm x RD / 2, and the drop I x RD that the 1.08 V supply allows
   (about 0.3 V at 27 C, x1.49 at slow_hot from rsil) caps gm x RD near 5 even at gm/Id of 17; the amplifier's gain
   is capped the same way by its output's DC level. Two stages of such gain, times 0.93 x 0.78 for the coil divider
   and the follower, give about 4 where the fine range needs 10. Not fixed in the first circuit; see
   signoff/pending and docs/review.md.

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
    were sized on a rail drooping under all 63 at once; one unit alone sees a stiff rail. Effect: at tt the fine
    range's repeat records give 68.7 % at en = 3 and 105 % at en = 4, so no en lands in 80 +- 10 % and the fine
    tracking figure (a stretch row) is withheld. Open: a supply-insensitive unit or half-weight chains.
14. **Rail droop 20.0 % at tt with en = 23 (wide, 86 % of full scale).** Cause: the aggressor's current on the
    0.36 nH bench loop. At the plan's 20 % limit; printed by the system bench as droop_pct, no row gates it.
15. **The system deck's control loop lost its variables after the first transient.** Cause: a vector made by `let`
    belongs to the plot that was current then; a new transient makes a new plot. Fix: control variables kept with
    `set`, each `let` used in the plot where it was made.
