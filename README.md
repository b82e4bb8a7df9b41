# CULDI: Coupled Under-Line Di/dt Indicator

CULDI is a real-time on-chip sensor of supply di/dt for an automotive body-controller chip, on IHP SG13G2 with
sg13_lv devices. A spiral under the core's VDD rail picks up an EMF equal to M x di/dt (M = 0.10 nH); a wideband
open-loop chain puts it on a 50 ohm test pin: +-100 mV for +-500 mA/ns (wide range) or +-100 mA/ns (fine range),
0.20 or 1.00 mV per mA/ns. The chain is a pseudo-differential current-mirror amplifier with no tail source and a
range-switched load, two identical common-source range stages with switched rsil degeneration, and a push-pull
source-follower driver; a bias block holds the amplifier's pair at its own drain voltage (a replica loop) and
biases the range stages from an rsil-referenced constant-gm cell. The sensor has its own 1.08 to 1.32 V supply and
works from -40 to 125 C. The technique is mutual-inductive di/dt sensing read differentially, after "Di/dt
measurement circuit core for LSI power supplies" (T. Nakura, M. Ikeda, K. Asada; sections 2 and 3).

```
 {vcore} - 0.05 nH, 0.05 ohm - primary 0.26 nH, 0.14 ohm -+- vagg - aggressor (bench): stdcell flops, buffer chains
                         M = 0.10 nH                      +- 5 pF cap_cmim + 8 ohm rsil
              secondary 1.2 nH, 3.0 ohm, 0.25 pF per end to vss         (culdi_coil, lumped, bench side)
                coilp |    | coiln
 ======= CULDI: own supply vdd, range pin ===============================================================================
  ibias -> culdi_bias -- vcm (replica loop) -- 2 x rhigh --> coilp, coiln ; vb ; vr, vg2 (constant-gm) ; vg3 (gates only)
  coilp, coiln -> culdi_amp ==a1p/a1n==||==> culdi_range A ==bp/bn==||==> culdi_range B ==a2p/a2n==||==> culdi_drv -> out
                  Rd 40 ohm across        gates in anti-phase               same cell                  push-pull follower
                  tail-less NMOS pair     RSW, or RSW with RSF on fine                                  bench: IO pad, 1 nH,
                  1:1 PMOS mirrors to     RD 421 ohm to vdd                                             1 uF DC block, 50 ohm
                  RL (fine) or RL||RLX    sinks from vr
                  (wide); fine bleed      || = cap_cmim in series, rhigh to the next gate's bias (tau >= 10 us)
```

The pin rises while the watched current rises faster (design review D4): coilp is the secondary end that is
positive then, and every stage keeps phase. Gain from the EMF: 0.93 (Rd divider) x A1 x G_A x G_B / 2 x A3, with
A1 = 3.0 / 7.2, G = 1.43 / 2.11 a range stage and A3 = 0.70 (wide / fine, tt; doc/corner_table.md).

## Results

Two runs of the circuit of commit 68eb0fa:

- **E**, the extracted core: the clean-clone `.ci/run` of commit 68eb0fa (`make check`, whose `signoff run
  signoff/culdi.toml` judges every row on the drawn blocks at the four main corners and the six crossings; the first
  row of the CI cost table below). culdi_amp, both culdi_range instances and culdi_drv are extracted by signoff from
  their layouts (Magic, capacitance only) and written shorter by `make merged`: each set of parallel fingers as one
  finger with m = the count (scripts/merge_fingers.tcl), the range stage's and the driver's rhigh chains graded from
  their ends (scripts/merge_chains.tcl). The equiv rows show that reduction equal to Magic's own per-finger netlist at
  all ten corners: |H(20 MHz)| within 0.05 to 0.21 % and the -3 dB frequency within 0.003 to 0.016 % (limits 1 and
  2 %). culdi_bias is not drawn and stands as its schematic, and there is no top-level layout, so the wiring between
  the blocks is not in these figures; signoff's own report calls every row of this run "met on the schematic", since
  culdi_bias and the pad are simulated from their schematics.
- **S**, the schematic of the same commit (outside CI): `signoff sim signoff/culdi.toml transfer ac ledger noise power
  startup stability rangestep --corner tt,slow_cold,slow_hot,fast_cold --samples 0 --schematic --out
  build/signoff/r4s`, the same with `system_wide system_fine` (`--out build/signoff/r4sys`) and `signoff sim
  signoff/culdi.toml transfer --corner slow_cold --samples 40 --schematic --out build/signoff/r4mcs` (mismatch). The
  schematic's devices are drawn as one instance of ng fingers each, so the kit's card gives each one finger's outer
  fringe capacitance (the cause of review R6), and it has no wiring: its bandwidth reads 30 to 70 % over the drawn
  core's. The extracted figures are the signed-off ones.

Each cell of the four main corners is S / E; the crossings column gives run E's worst of the six crossings (ss, -40 C,
1.32 V; ff, 125 C, 1.08 V; ff with rsil and cap wcs at -40 C and 125 C; ss with rsil and cap bcs at -40 C and 125 C)
with where it falls. Limits are the specification's; "own row" marks rows of this project's configuration. The model,
logic and flow rows are in sections below.

| figure | limit | tt | slow_cold | slow_hot | fast_cold | crossings (E, worst) |
|---|---|---|---|---|---|---|
| transfer, wide (mV per mA/ns) | 0.16 to 0.24 | 0.2060 / 0.1984 | 0.1914 / 0.1851 | 0.1866 / 0.1801 | 0.2110 / 0.2026 | **0.1469** (x_ss_bcs_hot), **0.2411** (x_ff_wcs_hot) |
| transfer, fine (mV per mA/ns) | 0.80 to 1.20 | 1.063 / 1.018 | 0.935 / 0.899 | 0.926 / 0.880 | 1.144 / 1.096 | **0.716** (x_ss_bcs_hot), **1.249** (x_ff_wcs_hot) |
| linearity, wide (% FS) | at most 3 | 1.81 / 1.66 | 2.32 / 2.17 | 1.42 / 1.39 | 1.72 / 1.57 | 2.98 (x_ss_cold_hv) |
| linearity, fine (% FS) | at most 3 | 2.18 / 2.00 | 2.48 / 2.31 | 1.49 / 1.34 | 2.25 / 2.08 | **3.57** (x_ff_wcs_cold) |
| -3 dB bandwidth, wide (MHz) | at least 1000 | 1764 / 1268 | 1628 / 1169 | 1635 / 1126 | 1790 / 1360 | 1138 (x_ff_wcs_hot) |
| -3 dB bandwidth, fine (MHz) | at least 400 (stretch 700) | 1130 / 698 | 1092 / 682 | 982 / 581 | 1227 / 803 | 576 (x_ff_wcs_hot) |
| flatness, 1 to 100 MHz (%) | at most 3 (own row) | 1.52 / 1.78 | 1.31 / 1.61 | 1.40 / 1.65 | 1.67 / 1.91 | 1.96 (x_ss_bcs_hot) |
| noise, wide (mA/ns rms) | at most 3 | 1.83 / 1.55 | 1.60 / 1.34 | 2.08 / 1.75 | 1.69 / 1.45 | 2.03 (x_ss_bcs_hot) |
| sensor power (mW) | at most 16 at tt | 15.54 / 15.54 | 11.49 / - | 12.76 / - | 19.32 / - | - |
| tracking error, wide (mA/ns rms) | at most 6 | 2.07 / 3.70 | 2.16 / 3.00 | 1.66 / 2.86 | 3.05 / 5.16 | - |
| tracking error, fine (mA/ns rms) | stretch: at most 2 | 1.70 / 3.19 | 1.18 / 1.91 | 1.08 / 2.20 | 2.35 / 4.18 | - |
| judged record's band-limited peak, wide (% FS) | 80 +- 10 | 80.1 / 81.3 | 79.3 / 81.5 | 74.8 / 84.8 | 81.9 / 82.6 | - |
| judged record's band-limited peak, fine (% FS) | 80 +- 10 | 85.1 / 81.7 | 78.9 / 77.1 | 80.3 / 75.0 | 84.3 / 81.1 | - |
| headroom, least Vds - Vdsat (mV) | at least 50 at slow_cold, slow_hot and the crossings (own rows) | 98.7 / - | 56.7 / 61.2 | 50.8 / 51.2 | 133.4 / - | **-66.2** (x_ff_hot_lv), **17.7** (x_ss_bcs_hot) |
| bias start-up, 1 us ramp (us) | at most 5 (own row) | 0.32 / 0.30 | 0.48 / 0.46 | 0.57 / 0.56 | 0.10 / 0.12 | 0.48 (x_ss_bcs_cold) |
| bias loops' phase margin (deg) | at least 60 (own row) | 71.4 / 71.4 | 70.4 / 70.4 | 75.0 / 75.0 | 69.3 / 69.3 | 68.8 (x_ss_bcs_cold) |
| replica loop gain margin (dB) | at least 10 (own row) | 27.5 / 27.6 | 26.8 / 26.8 | 31.4 / 31.4 | 24.7 / 24.8 | 25.2 (x_ss_bcs_cold) |
| constant-gm loop gain margin (dB) | at least 10 (own row) | 27.7 / 27.8 | 29.1 / 29.1 | 25.4 / 25.4 | 30.2 / 30.2 | 24.7 (x_ff_wcs_hot) |
| driver gain A3 (V/V) | 0.637 to 0.749 (block budget) | - / 0.703 | - / - | - / 0.654 | - / 0.734 | - |
| equivalence with Magic's netlist, \|H(20 MHz)\|; -3 dB (%) | at most 1; 2 (own rows) | - / 0.12; 0.005 | - / 0.21; 0.016 | - / 0.11; 0.009 | - / 0.09; 0.003 | 0.19; 0.012 (x_ss_cold_hv) |
| mismatch yield, 40 samples (fraction passing) | at least 0.95 | | 1.000 / 0.950 | | | |
| model against transistors, staircase; replay (%) | at most 10; 10 (own row) | - / 0.37; 1.65 | - / 0.45; 1.78 | - / 0.47; 1.59 | - / 0.59; 1.49 | - |
| logic bench failures; reset unknowns | 0; 0 | 0; 0 (E, no corners) | | | | |
| flow: violations; setup, hold slack (ns) | 0; at least 0 | 0; 2.226, 0.065 (E, worse of slow and fast) | | | | |

Figures in bold miss their rows; those rows (transfer_wide_crossings, transfer_fine_crossings,
linearity_fine_crossings, headroom_crossings) stand in signoff/pending. The driver's gain row is run on the extracted
driver only (signoff/culdi.toml stands in for the driver's own configuration, whose analog kind cannot take the kit's
pad; signoff/pending, tool:). The power row is judged at tt; the other corners are printed. The system benches judge
the random-mode record's band-limited peak (design review R9): its setting is chosen from the aggressor's model over
the record's whole length (scripts/en_model.tcl), scaled at each corner by the repeat-mode search's record, with one
retry outside the window; in run E no retry was needed and the model's forecast was within 0.03 to 0.8 points of
every judged peak. Settings in run E: wide 77 / 191 / 223 / 39, fine 70 / 112 / 148 / 37 at tt / slow_cold /
slow_hot / fast_cold (the fine deck's aggressor, culdi_agg_fine, has a least unit of a quarter of the wide one's);
rail droop on the judged records at most 19.5 % (wide) and 7.7 % (fine).

**Margins of the plan missed** (each row's limit is met; figures from runs S and E):

- Bandwidth: the faithful extraction (one finger's fringe on every finger, the redrawn couplings) reads wide 1126 MHz
  at slow_hot and 1138 MHz at x_ff_wcs_hot against the plan's 1.15 GHz, and fine 576 to 803 MHz against its 0.8 GHz;
  the fine stretch row (700 MHz) is missed at six of the ten corners (run E). The old merged netlists read 1469 and
  735 MHz at slow_hot: that was the fringe the merge lost (review R6), not the circuit.
- Tracking, wide: 5.16 mA/ns at fast_cold against the row's 6 (3.34 in the previous run E, on a record whose peak was
  57 % of full scale; now 82.6 %). The error grows with the record's peak; fast_cold has the aggressor's fastest edges.
  Fine (stretch 2 mA/ns): 1.91 to 4.18 mA/ns, missed at tt, slow_hot and fast_cold; on the schematic, whose band is
  wider, 1.08 to 2.35.
- Transfer within +-10 % of its target: fine 0.880 at slow_hot (-12 %) and 0.899 at slow_cold (-10.1 %) on run E;
  fine 1.144 at fast_cold on the schematic (+14.4 %).
- Linearity at most 2.3 % FS: fine 2.31 % at slow_cold (E), 2.48 % (S); wide 2.98 % at x_ss_cold_hv (E) is within its
  row by 0.02 % FS. The linearity error is the largest distance of the transfer bench's eleven staircase levels (0,
  +-0.2 ... +-1 of full scale) from their least-squares line, in % of full scale.
- Mismatch: 38 of 40 samples pass on run E, the limit exactly (samples 23 and 34 fail fine linearity with 3.10 and
  3.01 %); gain sigma 3.8 % (wide) and 3.6 % (fine) against the plan's 3 %; linearity mean 2.35 % (fine) against 2.3.
  The reduction draws one mismatch sample a finger set where Magic's netlist has one a finger, so its channel-length
  draw is the larger (review R6 notes); the schematic reads 40 of 40.
- Power at most 14 mW at tt: 15.54 mW, under the 16 mW row.
- Headroom at slow_hot: 51.2 mV (E), 50.8 mV (S), row 50: range stage B's devices and sinks share what 1.08 V leaves.

### Mismatch: 40 fixed-seed samples at slow_cold (1.08 V, ss, -40 C)

| run | figure | mean | sigma | worst sample |
|---|---|---|---|---|
| schematic (S) | gain, wide | 0.1910 | 0.00713 (3.7 %) | 0.1774 (sample 30) |
| schematic (S) | gain, fine | 0.9330 | 0.0306 (3.3 %) | 0.8817 (sample 22) |
| schematic (S) | linearity, wide | 2.336 | 0.218 (9.3 %) | 2.747 (sample 3) |
| schematic (S) | linearity, fine | 2.487 | 0.246 (9.9 %) | 2.961 (sample 4) |
| extracted (E) | gain, wide | 0.1856 | 0.00707 (3.8 %) | 0.1641 (sample 12) |
| extracted (E) | gain, fine | 0.8991 | 0.0325 (3.6 %) | 0.8184 (sample 12) |
| extracted (E) | linearity, wide | 2.228 | 0.253 (11.4 %) | 2.877 (sample 29) |
| extracted (E) | linearity, fine | 2.354 | 0.301 (12.8 %) | 3.098 (sample 23) |

The yield is 1.000 on the schematic and 0.950 on the extracted core (limit 0.95). The contributor table in
doc/design_review.rst is of an earlier circuit (it was not rerun on this one).

### Corner-by-block table

doc/corner_table.md (generated by `make table`, schematic) gives each block's gain and pole in the whole sensor at the
four corners and at one crossing; it was made for the circuit before this revision and was not regenerated, so its
figures are of that circuit. The crossing x_ss_bcs_hot's product was -26.9 % (wide) and -28.7 % (fine) there; run E
reads -26.5 % and -28.4 % at that crossing.

### Headroom ledger (design review D6, D13)

The least Vds - Vdsat of each block's signal-path devices at the full-scale peaks (benches/ledger.sp through
scripts/ledger.tcl, which finds the same devices in an extracted netlist by their nets), in mV, S / E at the main
corners (run E computes it at its rows' corners only) and E at the two crossings that miss:

| block | range | tt | slow_cold | slow_hot | fast_cold | x_ff_hot_lv | x_ss_bcs_hot |
|---|---|---|---|---|---|---|---|
| amplifier | wide | 320 / - | 145 / 145 | 151 / 151 | 389 / - | 250 | 151 |
| amplifier | fine | 288 / - | 298 / 298 | 264 / 264 | 282 / - | 131 | 266 |
| range stage A | wide | 112 / - | 104 / 104 | 62 / 62 | 147 / - | -36 | 48 |
| range stage A | fine | 128 / - | 118 / 118 | 81 / 81 | 162 / - | 21 | 64 |
| range stage B | wide | 99 / - | 93 / 93 | 51 / 51 | 133 / - | -66 | 18 |
| range stage B | fine | 127 / - | 118 / 118 | 79 / 79 | 160 / - | -46 | 42 |
| driver | wide | 189 / - | 57 / 61 | 78 / 83 | 309 / - | 172 | 103 |
| driver | fine | 186 / - | 60 / 64 | 79 / 83 | 299 / - | 171 | 105 |

### The crossings

The six crossings are the locked limits' own corners and run in CI (run E): the transfer, linearity, bandwidth, noise,
flatness, equivalence, start-up and stability rows at all ten corners, the headroom row at slow_cold, slow_hot and
the crossings. At the crossings the transfer moves -26.5 % to +20.5 % (wide) and -28.4 % to +24.9 % (fine) against
its target, the fine linearity reaches 3.57 % FS, and range stage B leaves saturation at ff, 125 C, 1.08 V (-66 mV):
four rows in signoff/pending. The cause is measured (design review R10): the amplifier's gain is gm1 x RL with the
pair's current from the bench's bias current, so it follows rsil's absolute value, and the constant-gm current of the
range sinks moves 2x over the corners. The next revision's gain chain is to close them; no attempt of it is recorded
yet. `make crossings` (outside CI) still writes doc/crossings.md on the schematic; that file is of the circuit before
this revision and was not regenerated.

### The real-number model (model/)

model/culdi_model.sv is the sensor in real-number SystemVerilog, written as its equations: EMF = M di/dt from the
primary current's samples (with a half-step zero: the backward difference is the di/dt of half a step before); the
secondary (L2, R2) into Rd with the capacitance across the amplifier's input; each stage (amplifier, range stage A,
range stage B, driver with pad, bond wire and 50 ohm) a gain, a zero and a pole pair, g (1 + c s) / (1 + a s + b s^2),
and a smooth tanh limit of its own level on each side, all bilinear at a fixed 10 ps step (each prewarped at its -3 dB
frequency); the coupling capacitors' high-passes and the DC block; range selects each stage's gain, poles and limits.
model/culdi_agg_model.sv is the aggressor's primary current: each toggle of an enabled chain puts its charge (2^k
least units) into the primary, shaped by one pole and the rail's 1.7 GHz resonance (constants fitted once to the
repeat record of an extracted tt system run), with each chain on the pattern bit that the bench wires to it.

The `model` bench of signoff/culdi.toml (scripts/model_bench.tcl, benches/model_blocks.sp) fits the model at each
corner from block runs through the corner's header and netlist: the sensor wired from the leaves with the real coil
and the pad's load, each block measured between its own input and output in the whole chain (so that the ratios
multiply to the sensor's transfer), fitted as gain, zero and pole pair on the relative error from 20 MHz to three
times the chain's bandwidth, and its limits from a 50 MHz sine rising to twice its full-scale input; the parameter
file goes in the run's folder. It then runs, on the model in Icarus and on the transistors (its own ngspice runs):
the transfer staircase (benches/transfer.sp, model.transfer_err_pct, the worse range's |model - transistors| /
transistors), and a recorded random di/dt, tests/cases/model_replay.pwl (written by scripts/replay_record.tcl, seed 7:
48 ns band-limited to 2 GHz, 80 % of the wide full scale through one pole at 1 GHz, scaled by 0.2 for the fine range;
benches/model_replay.sp on the transistors, model/culdi_replay_tb.sv on the model): model.replay_err_pct, the rms
difference of the two pins over the transistors' rms from 2 to 52 ns, with no gain or delay alignment. Run E (the
model bench in the sign-off of `make check`, extracted core):

| corner | transfer_err_pct (limit 10) | replay wide / fine (%, limit 10) | model bandwidth wide / fine (MHz) | transistors' (MHz) |
|---|---|---|---|---|
| tt | 0.37 | 1.65 / 0.84 | 1263 / 695 | 1266 / 697 |
| slow_cold | 0.45 | 1.78 / 0.81 | 1170 / 680 | 1168 / 681 |
| slow_hot | 0.47 | 1.59 / 0.69 | 1130 / 579 | 1124 / 581 |
| fast_cold | 0.59 | 1.49 / 0.94 | 1347 / 799 | 1359 / 802 |

The bench takes about a minute a corner (run E's folder times; 93 to 116 s of CPU a corner in single runs before the
driver's fingers were merged), of which the replay on the transistors is about two thirds. The planted fault
tests/faults/model_drv_crossed.patch crosses range stage B's outputs into the driver in spice/culdi.spice, a slip
above the leaves that no block's fit sees (caught by model_agreement); tests/faults/model_zero_dropped.patch leaves
each stage's zero out of its biquad, which the staircase does not see (model_agreement 1.26 % at tt, extracted, in
a single run on an earlier state of this revision's driver) and the replay does (60.7 % there): both caught in run
E's fault check.

**Long records (run M: `make model`, model figures, schematic fit at tt, commit 68eb0fa):** 10 us of the aggressor's
model in random mode on each range (2500 clocks, the LFSR's 127-clock period about 20 times), the pin against true
di/dt through one pole at the model's bandwidth after a least-squares gain and delay fit, as the system benches do.
Here the setting is chosen from the model's own repeat-mode record (80 % of full scale), not by the system benches'
rule, and the fine range uses the wide range's aggressor model at a quarter of the settings:

| range | en | repeat record's peak (% FS) | tracking error (mA/ns rms) | gain (mV per mA/ns) | delay (ps) |
|---|---|---|---|---|---|
| wide | 57 | 80.7 | 1.57 | 0.2105 | 112 |
| fine | 14 | 80.5 | 0.83 | 1.013 | 161 |

The same run's bench figures at tt on the schematic: transfer_err_pct 0.46 %, replay 1.85 % (wide) and 1.18 %
(fine), model bandwidth 1739 / 1127 MHz against the transistors' 1762 / 1128 MHz.

### The aggressor logic and the stock flow (tb/, flow/)

The `logic` bench (scripts/logic_bench.tcl, no corners: RTL, a gate netlist and a model) runs two Icarus benches.
tb/culdi_agg_tb.sv drives the model (aggressor and sensor, tests/cases/model_tt_fit.params: a copy of the fitted tt
file) from rtl/culdi_agg_ctrl.sv and counts failures: reset values; repeat mode toggling every chain every clock; random
mode against a reference LFSR (x^7 + x^6 + 1, XNOR), its 127 distinct states, never all ones, and its way out of the
all-ones state that repeat mode can leave; trig at clk/32, high for 16; en = 0 leaves the pin quiet, chain k alone
swings 2^k times chain 0 (within 15 %, k = 1 to 5) and more up to chain 7; the fine range swings 3.0 to 7.0 times the
wide range for the same en (3.75 with the fitted model of tests/cases/model_tt_fit.params, run E: the fine range's
narrower band). tb/culdi_agg_reset_tb.sv
checks every output for X or Z from power-up once rst_n is asserted, on the RTL and on Yosys's sg13g2_stdcell netlist
with the kit's Verilog cell models (a zero-delay functional run: the models' delays are 0). Run E: failures 0,
reset_unknown 0 (RTL 0, gates 0); about 10 s of CPU time in a single run. The planted fault
tests/faults/logic_lfsr_tap.patch takes the second tap from d[4] (x^7 + x^5 + 1, not primitive): period 93, failures
250 in a patched copy.

The `flow` bench (flow/run.tcl, flow/config.mk, flow/constraint.sdc) runs the kit's stock OpenROAD flow ($FLOW_HOME,
platform ihp-sg13g2) on culdi_agg_ctrl at 250 MHz through routing and its KLayout DRC, repairing at the slow and fast
Liberty corners (CORNERS = slow fast, hold margin 50 ps), then times the routed design with OpenRCX parasitics at the
slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) corner one at a time with a 5 % derate (early 0.95, late 1.05).
Run E: routing DRC 0, antenna 0, other DRC 0, so violations 0; setup slack 2.226 ns (slow) and 2.714 ns (fast), hold
slack 0.290 ns (slow) and 0.065 ns (fast); `make flow` alone took 72 s wall, 105 s CPU on two cores (run F, the
previous revision, the same RTL logic). The kit's DRC deck also
reports 15 whole-die density markers (metal and active fill densities) on the 0.01 mm2 block, which a die's fill, not
a block, meets; they are printed apart (drc_chip_density) and not counted as violations (doc/failures.md 45).

### Datasheet

doc/datasheet.md: what the IP is, its block diagram, pins, the electrical table (min, typ and max over the four
corners, schematic and extracted columns, each with its run), mismatch statistics, the main curves (transfer and its
fit, |H(f)| at each corner, a tracking record, the noise density, the drawn blocks) and figures measured and stated but
not gated (run C, `make datasheet-runs`, schematic: range-change settling, recovery from 150 % of full scale held for
2 ns, power-up, output noise, and the transfer against the bias current, its source resistance and the range pin's
level), with what the chip must provide. `make datasheet` regenerates its tables and PNGs (scripts/datasheet.tcl and
scripts/plot_*.gp with gnuplot, Debian's gnuplot-nox; outside CI) from the runs' folders, and prints a run's figures
only while the netlists it simulated equal the present build's.

### The drawn core

| block | script | size | DRC, LVS | block row (own configuration) |
|---|---|---|---|---|
| culdi_amp | layout/culdi_amp.tcl | 110.6 x 51.7 um (5717 um2) | clean, matched | A1 wide within 2.529 to 3.524 at tt, slow_hot, fast_cold (2.661 to 3.355, run E) |
| culdi_range (placed twice) | layout/culdi_range.tcl | 92.4 x 146.3 um (13513 um2) | clean, matched | G wide within 1.271 to 1.580 at tt, slow_hot, fast_cold (1.335 to 1.530, run E) |
| culdi_drv | layout/culdi_drv.tcl | 102.5 x 128.2 um (13124 um2) | clean, matched | A3 (pending, tool:; stands in signoff/culdi.toml) |

Each script draws its block with the kit's Magic device generators from the sizes in the block's netlist (no router,
no generator library): the input pair and the mirrors common-centroid with dummies, the rsil loads interleaved on one
pitch, the follower's fingers beside its sink's, every port labelled on metal in the top cell. GDS and extraction stay
in build/. The PNGs (doc/layout_culdi_amp.png, doc/layout_culdi_range.png, doc/layout_culdi_drv.png) are written by
`make layout-png` (scripts/layout_png.py in KLayout) and committed. The planted layout fault
(tests/faults/layout_amp_open_mirror.patch: the mirror diode M3 drawn without its gate-drain strap) is caught by
the amplifier's LVS in `signoff run signoff/culdi_amp.toml`; the coil-swap fault
(tests/faults/coil_swapped.patch) by the transfer rows of signoff/culdi.toml. In run E signoff's fault check caught
all five faults of signoff/culdi.toml (coil swap, the model's crossed driver inputs, the model's dropped zeros, the
reduction's one-device fingers, the logic's LFSR tap) and the layout fault of signoff/culdi_amp.toml. This revision
redrew the range stage (CC 40 x 80 um, its rhigh chains under their own capacitors in graded units, the output buses
2.5 um apart) and the driver (CF 40 x 80 um, CS with CP to vss, shorter chains) for the flatness row (design review
R7, doc/failures.md 60 to 64 and 71 to 75).

### CI cost

`.ci/run` in a clean clone, with an empty HOME, timed with GNU `time` on this 8-core machine (all of `make check`:
netlists, synthesis, the three layouts and their extraction, the tests, the three blocks' sign-off and the whole
sign-off on the extracted core). Aims: 30 minutes on 8 cores, 100 core-minutes.

| run | jobs | wall | user + sys | result |
|---|---|---|---|---|
| commit 68eb0fa, clean clone (run E) | 8 | 15 min 42 s | 90.6 + 0.9 = 91.5 core-minutes | SIGNOFF PASS culdi_amp, culdi_range; OPEN culdi (the four crossing rows of signoff/pending) and culdi_drv (its tool: row); 261 tcltest cases passed; 5 of 5 faults caught |
| commit e9cfe04, clean clone | 6 | 16 min 49 s | 106.2 + 0.8 = 107.0 core-minutes | the previous revision; over the 100 core-minute aim |
| commit 118f18a, clean clone | 6 | 13 min 18 s | 85.3 + 0.7 = 86.0 core-minutes | the previous revision |
| commit da4cf50, clean clone | 6 | 13 min 56 s | 98.7 + 0.5 = 99.2 core-minutes | an earlier revision |
| commit 1700ddd, clean clone | 6 | 12 min 27 s | 87.2 + 0.4 = 87.6 core-minutes | an earlier revision |
| commit 99c17f2, first clean clone | 8 | 15 min 14 s | 106.6 + 0.5 = 107.1 core-minutes | an earlier revision |
| commit 99c17f2, same clone rebuilt | 6 | 11 min 47 s | 83.2 + 0.4 = 83.6 core-minutes | an earlier revision |

What this revision's additions cost in run E (each bench's time summed over its runs, from the first to the last
file of each run folder, with eight runs at once; the folders do not hold the CPU time, so these are wall seconds of
runs that shared the machine):

| addition | runs | time |
|---|---|---|
| the crossings' transfer, ac, noise, startup, stability and ledger runs (six corners each) | 36 | about 3.5 min |
| equiv (the ac deck on the reduction and on Magic's per-finger netlist, ten corners) | 10 | 2.5 min |
| flatness (the ac bench swept from 100 kHz) | - | the ac bench's 10 runs took 18 s in all |
| the model's replay record (four corners; the model bench in all took 3.9 min) | 4 | about 2.5 min |
| the two new faults (equiv at ten corners, the model bench at four) | - | within the fault check's 244 s of wall time for all five |
| the judged record's setting (Icarus, about 8 s a deck) | 8 | about 1 min |

Against that, merging the driver's fingers (doc/failures.md 59) cut each system deck: the eight took 409 to 451 s
here against 405 to 481 s in the run of commit 118f18a, with larger aggressor settings. The system decks are still
most of the cost (57 of the 77 minutes summed over the run folders). Run E took 91.5 core-minutes, under the 100
core-minute aim, and 15 min 42 s, under 30 minutes; the previous runs varied from 83.6 to 107.1 core-minutes for
the same work, so the margin is thin. `make check` now runs up to eight simulations at once (JOBS, nproc capped at
eight), for the wall time; a 2-core machine would take about 46 minutes at this cost.

### Open items

`signoff/pending` is the one list: the driver's own row (tool:: the analog kind cannot take the kit's pad; the same
row stands on the extracted driver in signoff/culdi.toml and is met) and four rows at the crossings
(transfer_wide_crossings, transfer_fine_crossings, linearity_fine_crossings, headroom_crossings), each with its
figures, cause and next step. They are open design work, not rows shown out of reach: no attempt at the gain chain
whose spreads cancel is recorded yet. The stretch rows are printed and missed: fine bandwidth 700 MHz (576 to 803 MHz)
and fine tracking 2 mA/ns (1.91 to 4.18). Design failures and their fixes are in doc/failures.md; every review
finding with its run and result in doc/design_review.rst.

## Set-up and use

On a fresh machine, two commands do all the set-up and run the work:

    make typ RANGE=wide     # the main job: transfer, bandwidth and tracking of one range at tt (extracted core)
    make check              # all that CI runs: netlists, synthesis, layouts, tests, the sign-off, then signoff/pending

`make typ RANGE=fine` does the same for the fine range. The specification's commands:

    make typ RANGE=wide                      # transfer, bandwidth and tracking of one range at tt
    make corners RANGE=fine                  # the same at every corner
    make mc VDD=1.08 CORNER=slow TEMP=-40    # the fixed-seed 40-sample mismatch set
    make layout                              # draw the core, DRC, LVS and each block's row, then the corners extracted
    make model                               # fit the model at a corner (MODEL_CORNER, default tt), compare it with the
                                             # transistors, then the 10 us random records on the model

Other targets: `make flow` (the stock OpenROAD flow bench), `make datasheet` and `make datasheet-runs` (outside CI),
`make layout-png`, `make table` and `make crossings` (outside CI, schematic), `make netlist`, `make logic` (the
aggressor logic's synthesis), `make merged`, `make test`. `signoff sim` uses the extracted blocks once `make` has drawn
them; add `--schematic` for the schematic.

**Tools the project needs:** ngspice 45, xschem, Magic, netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with the
stock flow (OpenROAD-flow-scripts in $FLOW_HOME, default /opt/orfs/flow, platform ihp-sg13g2), python3 (the flow's
own scripts), tclsh 8.6 with tcltest and tcllib, the IHP SG13G2 kit under PDK_ROOT, gnuplot (Debian's gnuplot-nox;
`make datasheet` only), and **`signoff`**, the project's tested sign-off command. Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is listed in signoff/pending. `.ci/run`
installs the Debian packages it uses (make, patch, tcl8.6, tcllib), checks that the other tools and the flow are
there, and runs `make check`.

## Layout of the repository

- `xschem/`: the four leaf cells (culdi_bias, culdi_amp, culdi_range, culdi_drv), netlisted by `make netlist` into
  build/spice/; the reasons for the sizes are in the text beside the devices.
- `spice/`: the levels above, hand-written: culdi (the sensor: bias, amplifier, two range stages, driver, the coil
  leads' wire estimates), culdi_coil (the coupled coil), culdi_agg and culdi_agg_fine (the stdcell aggressors of the wide and the fine system decks), culdi_tb (the bench).
- `layout/`: one Magic Tcl script a drawn block.
- `rtl/culdi_agg_ctrl.sv`: the aggressor's control logic; `scripts/synth_agg_ctrl.tcl` maps it to sg13g2_stdcell with
  Yosys and writes its SPICE into build/ at build time.
- `model/`: the real-number model (culdi_model.sv, the sensor; culdi_agg_model.sv, the aggressor's primary current)
  and its Icarus benches (the transfer staircase, the replay record, the long random record, and the aggressor's
  chains one by one for the system decks' setting).
- `tb/`: the aggressor logic's self-checking bench around the model and its reset test.
- `flow/`: the stock OpenROAD flow's configuration, constraints and the script that runs it and reads its reports.
- `benches/`: plain ngspice decks: transfer, ac, noise, power, system_wide and system_fine (with system.inc), ledger,
  startup, rangestep, blocks (each block in the chain), drv_block, amp_block and range_block (the blocks' own rows),
  agg_char, model_blocks (the model's block fits), model_replay (the model's replay record on the transistors), and
  ds_* (the datasheet's stated figures, outside CI).
- `scripts/`: the measurement scripts and commands in Tcl (ledger.tcl, loopgain.tcl, merge_fingers.tcl,
  merge_chains.tcl, equiv.tcl, en_model.tcl, replay_record.tcl, model_bench.tcl, logic_bench.tcl, datasheet.tcl, corner_table.tcl, crossings.tcl, ...),
  layout_png.py (KLayout) and plot_*.gp (gnuplot); `tests/`: their tcltest tests
  (`make test`), `tests/cases/` (inputs written here) and `tests/faults/` (the planted faults).
- `signoff/`: culdi.limits.toml (the locked corners and rows, unchanged), culdi.toml (benches, cells, faults),
  culdi_amp.toml, culdi_range.toml, culdi_drv.toml (the drawn blocks' analog configurations), pending.
- `corners/crossings.toml`: the configuration that `make crossings` and `make table` name (it includes
  signoff/culdi.toml, whose locked limits hold the six crossing corners); `corners/datasheet.toml`: the datasheet's
  benches; both outside CI.
- `doc/`: datasheet.md (its tables generated) and its PNGs, design_review.rst, failures.md, corner_table.md and
  crossings.md (generated), the layout PNGs.
