Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, each checked here by the shortest simulation that shows
it (schematic, ``signoff sim signoff/culdi.toml transfer ac --corner tt,slow_cold,slow_hot,fast_cold --samples 0``).

Case 1: range stage headroom on the wide range at slow_hot
-----------------------------------------------------------

*Held for the plan.* With one gate of the range stage driven by the amplifier's whole single-ended swing
(about +-223 mV at full scale), the driven source follows by about +-200 mV, and at slow_hot (rsil x1.49, 1.08 V)
it would rise above its own drain, which has dropped by I x RD plus the output swing.

*Fixed.* The amplifier has anti-phase outputs (each drain current mirrored 1:1 to its own rsil load) and drives
both range-stage gates, each through its own coupling capacitor, so each gate and source moves by about half.
The headroom ledger in the README closes at slow_hot as well as at slow_cold. The wide range's linearity at
slow_hot is 1.26 % of full scale (limit 3 %), gain 0.193 mV per mA/ns. The ledger still leaves the range stage's
sinks 40 mV short at the negative full-scale peak at slow_hot, listed in signoff/pending (ledger/slow_hot). The locked linearity row holds this case at
every corner.

Case 2: fine-range gain has two gm x R factors, so rsil's process spread alone exceeds +-20 %
-------------------------------------------------------------------------------------------

*Held.* The fine range's range-stage gain is nearly gm x RD / 2 (its degeneration is small against 2/gm), and the
amplifier's is gm x RL; both gm come from the bench current and both R are rsil. Over the four corners the fine
transfer spans 0.278 (slow_cold) to 0.352 (slow_hot) mV per mA/ns, a ratio of 1.27, close to the 1.3 the case
predicts, while the +-20 % row allows 1.5 in all (and the first circuit's fine gain is itself short of the row).

*Still open, listed* in signoff/pending (culdi:spec:transfer_fine). The rule for the next design step: bias the
range stage from an rsil-referenced constant-gm cell, with its start-up shown, so that gm x RD holds over process;
keep the input pair on the bench current; add rsil's process spread to the drift budget.
