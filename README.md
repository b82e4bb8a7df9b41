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
                  1:1 PMOS mirrors to     RD 426 ohm to vdd                                             1 uF DC block, 50 ohm
                  RL (fine) or RL||RLX    sinks from vr
                  (wide); fine bleed      || = cap_cmim in series, rhigh to the next gate's bias (tau >= 10 us)
```

The pin rises while the watched current rises faster (design review D4): coilp is the secondary end that is
positive then, and every stage keeps phase. Gain from the EMF: 0.93 (Rd divider) x A1 x G_A x G_B / 2 x A3, with
A1 = 3.0 / 7.2, G = 1.43 / 2.11 a range stage and A3 = 0.70 (wide / fine, tt; doc/corner_table.md).

## Results

Two runs of the same circuit:

- **S**, the schematic: `signoff sim signoff/culdi.toml transfer ac ledger noise power startup stability rangestep
  --corner tt,slow_cold,slow_hot,fast_cold --samples 0 --schematic`, the same with `system_wide system_fine`, and
  `signoff sim signoff/culdi.toml transfer --corner slow_cold --samples 40 --schematic` (mismatch); made at commit
  99c17f2, whose leaf schematics the present ones equal.
- **E**, the extracted core: the clean-clone `.ci/run` of commit 118f18a (`make check`, whose `signoff run
  signoff/culdi.toml` judges every row on the drawn blocks; the first row of the CI cost table below). culdi_amp, both
  culdi_range instances and culdi_drv are extracted by signoff from their layouts (Magic, capacitance only; the
  amplifier's and the range stage's fingers merged per device by scripts/merge_fingers.tcl, the driver's left per
  finger; the range stage's and the driver's rhigh bias chains graded by scripts/merge_chains.tcl); culdi_bias is not
  drawn and stands as its schematic, and there is no top-level layout, so the wiring between the blocks is not in
  these figures. signoff's own report calls every row of this run "met on the schematic", since culdi_bias and the
  pad are simulated from their schematics.

Each cell is S / E. Limits are the specification's; "own row" marks rows of this project's configuration. The model,
logic and flow rows are in sections below.

| figure | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| transfer, wide (mV per mA/ns) | 0.16 to 0.24 | 0.1961 / 0.1949 | 0.1862 / 0.1850 | 0.1838 / 0.1817 | 0.1933 / 0.1935 |
| transfer, fine (mV per mA/ns) | 0.80 to 1.20 | 1.013 / 1.008 | 0.909 / 0.904 | 0.914 / 0.903 | 1.047 / 1.051 |
| linearity, wide (% FS) | at most 3 | 1.65 / 1.48 | 2.26 / 2.15 | 1.62 / 1.45 | 1.28 / 1.16 |
| linearity, fine (% FS) | at most 3 | 1.97 / 1.85 | 2.38 / 2.34 | 1.66 / 1.53 | 1.72 / 1.64 |
| -3 dB bandwidth, wide (MHz) | at least 1000 | 1431 / 1604 | 1342 / 1482 | 1305 / 1469 | 1491 / 1657 |
| -3 dB bandwidth, fine (MHz) | at least 400 (stretch 700) | 924 / 878 | 907 / 858 | 780 / 735 | 1040 / 999 |
| noise, wide (mA/ns rms) | at most 3 | 1.66 / 1.69 | 1.45 / 1.45 | 1.87 / 1.90 | 1.56 / 1.59 |
| sensor power (mW) | at most 16 at tt | 15.50 / 15.45 | 11.46 / - | 12.75 / - | 19.21 / - |
| tracking error, wide (mA/ns rms) | at most 6 | 2.50 / 2.60 | 2.00 / 2.17 | 2.16 / 2.43 | 3.32 / 3.34 |
| tracking error, fine (mA/ns rms) | stretch: at most 2 | 1.63 / 1.99 | 1.37 / 1.63 | 1.20 / 1.49 | 1.85 / 2.16 |
| headroom, least Vds - Vdsat (mV) | at least 50 at slow_cold, slow_hot | 100.5 / - | 59.5 / 63.9 | 52.5 / 51.8 | 135.4 / - |
| bias start-up, 1 us ramp (us) | (own row) | 0.32 / 0.32 | 0.48 / 0.48 | 0.57 / 0.57 | 0.10 / 0.08 |
| replica loop phase margin (deg) | (own row) | 71.4 / 71.5 | 70.4 / 70.5 | 75.0 / 75.1 | 69.3 / 69.3 |
| replica loop gain margin (dB) | (own row) | 27.7 / 27.5 | 26.9 / 26.7 | 31.4 / 31.2 | 25.0 / 24.7 |
| constant-gm loop gain margin (dB) | (own row) | 27.8 / 27.8 | 29.1 / 29.1 | 25.4 / 25.4 | 30.2 / 30.2 |
| driver gain A3 (V/V) | 0.637 to 0.749 (block budget) | - / 0.672 | - / - | - / 0.640 | - / 0.684 |
| mismatch yield, 40 samples (fraction passing) | at least 0.95 | | 0.975 / 0.975 | | |
| model against transistors (%) | at most 10 | - / 1.43 | - / 1.48 | - / 1.59 | - / 1.63 |
| logic bench failures; reset unknowns | 0; 0 | 0; 0 (E, no corners) | | | |
| flow: violations; setup, hold slack (ns) | 0; at least 0 | 0; 2.226, 0.065 (E, worse of slow and fast) | | | |

The driver's gain row is run on the extracted driver only (signoff/culdi.toml stands in for the driver's own
configuration, whose analog kind cannot take the kit's pad; signoff/pending, tool:). The power row is judged at tt;
the other corners are printed. The system benches choose the aggressor's setting per corner and range: on the
schematic en = 57 / 126 / 144 / 27 (wide) and 13 / 24 / 29 / 6 (fine) at tt / slow_cold / slow_hot / fast_cold,
band-limited peaks 73.2 to 74.4 % (wide) and 78.4 to 84.8 % (fine) of full scale, rail droop at most 17.8 %.

**Margins of the plan missed** (each row's limit is met; figures from runs S and E):

- Transfer within +-10 % of its target at every corner: met on the schematic (wide -8.1 to -1.9 %, fine -9.1 to
  +4.7 %) and, just, on the extracted core (fine 0.904 at slow_cold and 0.903 at slow_hot, -9.6 % and -9.7 %; the
  run of commit 1700ddd read 0.899 and 0.900 before the rhigh chains were graded): no margin is left there. The
  constant-gm resistor's rsil share already centres slow_cold against slow_hot (doc/failures.md 40); a few % more
  fine gain costs fine linearity (below).
- Linearity at most 2.3 % FS: the wide range meets it (2.26 % schematic, 2.16 % extracted, slow_cold); the fine
  range does not (2.38 % and 2.34 % at slow_cold). Cause: at full scale range stage B's current swings by about
  half its bias at slow_cold (I x RD is about 0.24 V against a +-0.13 V output), and on the fine range its
  degeneration is small; I x RD cannot rise without the headroom at slow_hot, and more amplifier gain adds the
  amplifier's own distortion (doc/failures.md 21, 40).
- Fine bandwidth at least 0.8 GHz: 780 MHz (schematic) and 735 MHz (extracted) at slow_hot, over the stretch row's
  700 MHz; the wide bandwidth meets its 1.15 GHz (1305 and 1461 MHz). Cause: the fine range's amplifier load RL
  alone (about 830 ohm at slow_hot) with range stage A's gates is the fine range's pole (0.95 GHz, corner-by-block
  table); RL is the fine gain.
- Power at most 14 mW at tt: 15.50 mW (schematic) and 15.45 mW (extracted), under the 16 mW limit. Cause: the
  second range stage (1.5 mA) and the bias's replica, constant-gm and reference branches (1.6 mA in all).
- Mismatch: gain sigma at most 3 % and linearity mean at most 2.3 % FS with sigma at most 0.2: gain sigma 3.5 and
  3.2 % (schematic), 3.5 and 3.2 % (extracted); fine linearity mean 2.39 and 2.40 %, linearity sigma 0.22 to 0.30.
  Cause: the constant-gm reference and its vr copy reach both range stages at once, and the range pair's offset
  drives a DC current through the small fine degeneration (contributor table, doc/design_review.rst).
- Stretch: fine tracking at most 2 mA/ns rms: met on the schematic (1.20 to 1.85), missed on the extracted core at
  fast_cold (2.16, and 1.99 at tt); not analysed yet (fast_cold is where the aggressor's edges are fastest). A
  stretch row, not a limit.

The headroom row is met with little to spare at slow_hot (51.8 mV extracted, 52.5 mV schematic, row 50 mV): range
stage B's devices and sinks share what the 1.08 V supply leaves, and vg2 sets the split (doc/failures.md 39).

### Mismatch: 40 fixed-seed samples at slow_cold (1.08 V, ss, -40 C)

| run | figure | mean | sigma | worst sample |
|---|---|---|---|---|
| schematic (S) | gain, wide | 0.1857 | 0.00656 (3.5 %) | 0.1729 (sample 30) |
| schematic (S) | gain, fine | 0.9064 | 0.0292 (3.2 %) | 0.851 (sample 29) |
| schematic (S) | linearity, wide | 2.262 | 0.281 (12.4 %) | 2.986 (sample 27) |
| schematic (S) | linearity, fine | 2.386 | 0.297 (12.5 %) | 3.032 (sample 27) |
| extracted (E) | gain, wide | 0.1849 | 0.00642 (3.5 %) | 0.1698 (sample 12) |
| extracted (E) | gain, fine | 0.9015 | 0.0292 (3.2 %) | 0.8415 (sample 12) |
| extracted (E) | linearity, wide | 2.212 | 0.224 (10.1 %) | 2.763 (sample 34) |
| extracted (E) | linearity, fine | 2.395 | 0.289 (12.1 %) | 3.221 (sample 34) |

One sample fails in each run: sample 27 on the schematic (linearity 2.99 % wide, 3.03 % fine) and sample 34 on the
extracted core (3.22 % fine; in the run of commit 1700ddd, before the rhigh chains were graded, sample 26 at 3.16 %
failed instead); the yield is 0.975 in both (limit 0.95). The contributors, found by mismatch on one
device group at a time, are in doc/design_review.rst (the bias's constant-gm reference and its vr copy, the replica loop and the amplifier's
mirror set the gain's sigma; the range devices' pair and the mirror set the linearity's spread).

### Corner-by-block table

doc/corner_table.md (generated by `make table`, schematic) gives each block's gain and pole in the whole sensor,
driven by the block before it and loaded by the one after, at the four corners and at the plan's crossing (ss
transistors with rsil and cap bcs, 125 C), signed against tt, with each block's current and headroom. Its products
against the targets: wide 0.2000 / 0.1933 / 0.1888 / 0.1959 (0 to -5.6 %), fine 1.039 / 0.946 / 0.939 / 1.069
(-6.1 to +6.9 %) at tt / slow_cold / slow_hot / fast_cold: within the plan's +-10 %. At the crossing x_ss_bcs_hot:
-26.9 % and -28.7 % (open, below).

### Headroom ledger (design review D6, D13)

The least Vds - Vdsat of each block's signal-path devices at the full-scale peaks (benches/ledger.sp through
scripts/ledger.tcl, which finds the same devices in an extracted netlist by their nets), in mV, S / E:

| block | range | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| amplifier | wide | 320 / - | 145 / 145 | 151 / 151 | 389 / - |
| amplifier | fine | 288 / - | 298 / 298 | 264 / 264 | 282 / - |
| range stage A | wide | 112 / - | 105 / 105 | 63 / 63 | 148 / - |
| range stage A | fine | 128 / - | 118 / 118 | 82 / 81 | 162 / - |
| range stage B | wide | 100 / - | 94 / 94 | 53 / 52 | 135 / - |
| range stage B | fine | 127 / - | 119 / 119 | 80 / 79 | 161 / - |
| driver | wide | 196 / - | 59 / 64 | 78 / 82 | 324 / - |
| driver | fine | 193 / - | 62 / 67 | 78 / 82 | 315 / - |

Run E computes the ledger at the row's corners only. The row (own, at least 50 mV at slow_cold and slow_hot) is met
on both. At the crossing x_ss_bcs_hot the range stage
B has 18 mV (schematic, doc/crossings.md): open.

### Crossings (outside CI)

`make crossings` runs the transfer, ac, blocks and ledger benches at six more corners (schematic): ss at -40 C and
1.32 V; ff at 125 C and 1.08 V; ff with rsil and cap wcs at -40 C and 125 C; ss with rsil and cap bcs at -40 C and
125 C. doc/crossings.md records every figure. Rows are missed at all six; each is a row of signoff/pending with its
figures: at the bcs crossings and at ff, 125 C, 1.08 V the transfer falls 23 to 30 % under its target, past the
rows, and at ff wcs 125 C it rises 22 to 29 % over it, because the amplifier's load is rsil while its pair's current comes from the bench's bias
current; at ff, 125 C, 1.08 V the range stage B leaves saturation (-65 mV); at ss -40 C 1.32 V and ff wcs -40 C
the linearity error reaches 3.04 to 3.55 %. The next step is to bias the amplifier's pair and bleed from the
constant-gm current.

### The real-number model (model/)

model/culdi_model.sv is the sensor in real-number SystemVerilog, written as its equations: EMF = M di/dt from the
primary current's samples; the secondary (L2, R2) into Rd with the capacitance across the amplifier's input; each
stage (amplifier, range stage A, range stage B, driver with pad, bond wire and 50 ohm) a gain, a smooth tanh limit of
its own level on each side and a pole pair, all bilinear at a fixed 10 ps step (each prewarped at its -3 dB
frequency); the coupling capacitors' high-passes and the DC block; range selects each stage's gain, poles and limits.
model/culdi_agg_model.sv is the aggressor's primary current: each toggle of an enabled chain puts its charge (2^k
least units) into the primary, shaped by one pole and the rail's 1.7 GHz resonance (constants fitted once to the
repeat record of an extracted tt system run).

The `model` bench of signoff/culdi.toml (scripts/model_bench.tcl, benches/model_blocks.sp) fits the model at each
corner from block runs through the corner's header and netlist: each block, wired from the leaves (not through
spice/culdi.spice) and loaded by its next stage, gives its gain and poles from .ac and its limits from a 50 MHz sine
rising to twice its full-scale input; the parameter file goes in the run's folder. It then runs the transfer
staircase on the model in Icarus and on the transistors (its own run of benches/transfer.sp), fits both with
scripts/post_transfer.tcl, and prints model.transfer_err_pct, the worse range's |model - transistors| / transistors.
Run E (the model bench in the sign-off of `make check`, extracted core; the same bench run alone at each corner with
`signoff sim signoff/culdi.toml model --corner C --samples 0` gave the same figures and the CPU time in the table):

| corner | transfer_err_pct (limit 10) | model wide / fine | transistors wide / fine | CPU |
|---|---|---|---|---|
| tt | 1.43 | 0.1921 / 0.9944 | 0.1949 / 1.0081 | 52 s |
| slow_cold | 1.48 | 0.1822 / 0.8923 | 0.1850 / 0.9044 | 59 s |
| slow_hot | 1.59 | 0.1788 / 0.8904 | 0.1817 / 0.9029 | 55 s |
| fast_cold | 1.63 | 0.1904 / 1.0342 | 0.1935 / 1.0506 | 57 s |

On the schematic at tt (`make model`) it is 0.71 % (model 0.1947 / 1.0059, transistors 0.1961 / 1.0127, the same as
run S). The model's own bandwidth at tt (schematic fit) is 1577 MHz (wide) and 952 MHz (fine) against run S's 1431
and 924 MHz: each block is fitted from a 100 ohm source, not from the block before it, which moves the poles a little
and not the gain that the row compares.

**Long records (run M: `make model`, model figures, schematic fit at tt):** 10 us of the aggressor in random mode on each
range (2500 clocks, the LFSR's 127-clock period about 20 times), the pin against true di/dt through one pole at the
model's bandwidth after a least-squares gain and delay fit, as the system benches do:

| range | en | band-limited peak (% FS) | tracking error (mA/ns rms) | gain (mV per mA/ns) | delay (ps) |
|---|---|---|---|---|---|
| wide | 59 | 79.8 | 2.31 | 0.1978 | 137 |
| fine | 15 | 78.2 | 0.91 | 0.923 | 184 |

`make model` took 2 min 48 s (20 s the bench, about 75 s a range). The planted fault tests/faults/model_drv_crossed.patch
crosses range stage B's outputs into the driver in spice/culdi.spice, a slip above the leaves that no block's fit
sees: in a patched copy at tt (schematic) the transistors read -0.1961 and -1.0136 while the model stays positive,
and transfer_err_pct is 199.3 %.

### The aggressor logic and the stock flow (tb/, flow/)

The `logic` bench (scripts/logic_bench.tcl, no corners: RTL, a gate netlist and a model) runs two Icarus benches.
tb/culdi_agg_tb.sv drives the model (aggressor and sensor, tests/cases/model_tt_fit.params: a copy of the fitted tt
file) from rtl/culdi_agg_ctrl.sv and counts failures: reset values; repeat mode toggling every chain every clock; random
mode against a reference LFSR (x^7 + x^6 + 1, XNOR), its 127 distinct states, never all ones, and its way out of the
all-ones state that repeat mode can leave; trig at clk/32, high for 16; en = 0 leaves the pin quiet, chain k alone
swings 2^k times chain 0 (within 15 %, k = 1 to 5) and more up to chain 7; the fine range swings 3.0 to 7.0 times the
wide range for the same en (3.42 with the fitted model: the fine range's narrower band). tb/culdi_agg_reset_tb.sv
checks every output for X or Z from power-up once rst_n is asserted, on the RTL and on Yosys's sg13g2_stdcell netlist
with the kit's Verilog cell models (a zero-delay functional run: the models' delays are 0). Run L (`signoff sim
signoff/culdi.toml logic`): failures 0, reset_unknown 0 (RTL 0, gates 0), 8 s of CPU time. The planted fault
tests/faults/logic_lfsr_tap.patch takes the second tap from d[4] (x^7 + x^5 + 1, not primitive): period 93, failures
250 in a patched copy.

The `flow` bench (flow/run.tcl, flow/config.mk, flow/constraint.sdc) runs the kit's stock OpenROAD flow ($FLOW_HOME,
platform ihp-sg13g2) on culdi_agg_ctrl at 250 MHz through routing and its KLayout DRC, repairing at the slow and fast
Liberty corners (CORNERS = slow fast, hold margin 50 ps), then times the routed design with OpenRCX parasitics at the
slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) corner one at a time with a 5 % derate (early 0.95, late 1.05).
Run F (`make flow`): routing DRC 0, antenna 0, other DRC 0, so violations 0; setup slack 2.226 ns (slow) and 2.714
ns (fast), hold slack 0.290 ns (slow) and 0.065 ns (fast); 72 s wall, 105 s CPU on two cores. The kit's DRC deck also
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
| culdi_amp | layout/culdi_amp.tcl | 110.6 x 51.7 um (5717 um2) | clean, matched | A1 wide within 2.529 to 3.524 at tt, slow_hot, fast_cold |
| culdi_range (placed twice) | layout/culdi_range.tcl | 83.4 x 104.3 um (8700 um2) | clean, matched | G wide within 1.271 to 1.580 at tt, slow_hot, fast_cold |
| culdi_drv | layout/culdi_drv.tcl | 167.1 x 110.2 um (18404 um2) | clean, matched | A3 (pending, tool:; stands in signoff/culdi.toml) |

Each script draws its block with the kit's Magic device generators from the sizes in the block's netlist (no router,
no generator library): the input pair and the mirrors common-centroid with dummies, the rsil loads interleaved on one
pitch, the follower's fingers beside its sink's, every port labelled on metal in the top cell. GDS and extraction stay
in build/. The PNGs (doc/layout_culdi_amp.png, doc/layout_culdi_range.png, doc/layout_culdi_drv.png) are written by
`make layout-png` (scripts/layout_png.py in KLayout) and committed. The planted layout fault
(tests/faults/layout_amp_open_mirror.patch: the mirror diode M3 drawn without its gate-drain strap) is caught by
the amplifier's LVS in `signoff run signoff/culdi_amp.toml`; the coil-swap fault
(tests/faults/coil_swapped.patch) by the transfer rows of signoff/culdi.toml. In the run of commit 118f18a signoff's
fault check caught all three faults of signoff/culdi.toml (coil swap, the model's crossed driver inputs, the logic's
LFSR tap) and the layout fault of signoff/culdi_amp.toml.

### CI cost

`.ci/run` in a clean clone, with an empty HOME, timed with `time` on this 8-core machine (all of `make check`:
netlists, synthesis, the three layouts and their extraction, the tests, the three blocks' sign-off and the whole
sign-off on the extracted core):

| run | jobs | wall | user + sys | result |
|---|---|---|---|---|
| commit e9cfe04 (scripts share three procs; outputs unchanged), clean clone | 6 | 16 min 49 s | 106.2 + 0.8 = 107.0 core-minutes | the same verdicts and figures as run E; **over the 100 core-minute aim** |
| commit 118f18a, clean clone (run E) | 6 | 13 min 18 s | 85.3 + 0.7 = 86.0 core-minutes | SIGNOFF PASS culdi, culdi_amp, culdi_range; OPEN culdi_drv (its tool: row) |
| commit da4cf50 (README only after 1700ddd), clean clone | 6 | 13 min 56 s | 98.7 + 0.5 = 99.2 core-minutes | SIGNOFF OPEN (pending rows only), the same figures |
| commit 1700ddd, clean clone (the former run E) | 6 | 12 min 27 s | 87.2 + 0.4 = 87.6 core-minutes | SIGNOFF OPEN (pending rows only) |
| commit 99c17f2, first clean clone | 8 | 15 min 14 s | 106.6 + 0.5 = 107.1 core-minutes | SIGNOFF OPEN (pending rows only) |
| commit 99c17f2, same clone rebuilt | 6 | 11 min 47 s | 83.2 + 0.4 = 83.6 core-minutes | SIGNOFF OPEN (pending rows only) |

The run of commit 118f18a is the first with the model, logic and flow benches (about 3.7, 0.15 and 1.75 core-minutes
by their own runs, and the model and logic faults) and the first with the graded rhigh chains; it took 86.0
core-minutes and 13 min 18 s, against 83.6 to 99.2 core-minutes for the same checks less those benches in the three
earlier six-job runs. `make check` runs at most six simulations at once (JOBS; nproc below that): the one clean-clone
run with eight took 107.1 core-minutes. The machine's own variation is large (83.6 to 99.2 core-minutes for the same
work), so the margin to 100 core-minutes is thin, and the next clean-clone run, of commit e9cfe04 (the same
benches and netlists; three script procedures shared, outputs unchanged), took 107.0 core-minutes and 16 min 49 s:
every system deck ran 15 to 30 % slower there (481 to 618 s against 405 to 481 s) with nothing else on the machine,
so the machine's speed varies from run to run. **The 100 core-minute aim is not reliably met** (signoff/pending,
ci/core_minutes); the 30-minute aim is. A 2-core machine would take about 43 to 54 minutes of wall time.

Nearly all of the cost is the system decks, eight of them (one a range at each corner). In the run of commit 118f18a
each took 405 to 481 s (from its deck's writing to its log's last line, one thread each, six jobs at once), against
457 to 542 s in the run of commit 1700ddd and 516 to 633 s in that of da4cf50. **The plan's 8 core-minutes a deck is
missed by one second**: the wide deck at slow_cold took 481 s against 480 (the wide deck at fast_cold 476 s). The extracted
core costs more than the schematic: the driver's 148 fingers and the blocks' wiring capacitance. The record itself
stays 8 reset and 64 random clocks.

The step for the decks' cost is now built: scripts/merge_chains.tcl writes the inner units of each long rhigh bias
chain of the extracted range stage and driver (186 units) as 28 kit rhigh devices whose unit counts double from each
end of the chain, with the lost heads given back as length (`make merged`). By hand at fast_cold, the extracted wide
deck against the same deck with every unit as extracted, side by side: 443 s against 522 s of CPU time, system gain
0.1817 against 0.1820 mV per mA/ns, tracking 3.34 against 3.35 mA/ns; the transfer within 0.2 % and 0.01 % FS. A
first version with each chain's inner units as one device was faster (364 s) but put the chain's own capacitance
beside the driver's sink gate and cut the pin's gain at 20 MHz by 10 % (doc/failures.md 41).

### Open items

`signoff/pending` is the one list: the driver's own row (tool:: the analog kind cannot take the kit's pad; the same
row stands on the extracted driver in signoff/culdi.toml and is met) and the six crossings, each with its figures,
cause and next step. The crossings are open design work, not rows shown out of reach: the next step (the amplifier's
pair and bleed biased from the constant-gm current) is analysed but not built, and two crossings are not analysed.
Design failures and their fixes are in doc/failures.md; every review finding with its run and result in
doc/design_review.rst.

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
  leads' wire estimates), culdi_coil (the coupled coil), culdi_agg (the stdcell aggressor), culdi_tb (the bench).
- `layout/`: one Magic Tcl script a drawn block.
- `rtl/culdi_agg_ctrl.sv`: the aggressor's control logic; `scripts/synth_agg_ctrl.tcl` maps it to sg13g2_stdcell with
  Yosys and writes its SPICE into build/ at build time.
- `model/`: the real-number model (culdi_model.sv, the sensor; culdi_agg_model.sv, the aggressor's primary current)
  and its two Icarus benches (the transfer staircase, the long random record).
- `tb/`: the aggressor logic's self-checking bench around the model and its reset test.
- `flow/`: the stock OpenROAD flow's configuration, constraints and the script that runs it and reads its reports.
- `benches/`: plain ngspice decks: transfer, ac, noise, power, system_wide and system_fine (with system.inc), ledger,
  startup, rangestep, blocks (each block in the chain), drv_block, amp_block and range_block (the blocks' own rows),
  agg_char, model_blocks (the model's block fits), and ds_* (the datasheet's stated figures, outside CI).
- `scripts/`: the measurement scripts and commands in Tcl (ledger.tcl, loopgain.tcl, merge_fingers.tcl,
  merge_chains.tcl, model_bench.tcl, logic_bench.tcl, datasheet.tcl, corner_table.tcl, crossings.tcl, ...),
  layout_png.py (KLayout) and plot_*.gp (gnuplot); `tests/`: their tcltest tests
  (`make test`), `tests/cases/` (inputs written here) and `tests/faults/` (the planted faults).
- `signoff/`: culdi.limits.toml (the locked corners and rows, unchanged), culdi.toml (benches, cells, faults),
  culdi_amp.toml, culdi_range.toml, culdi_drv.toml (the drawn blocks' analog configurations), pending.
- `corners/crossings.toml`: the six crossing corners; `corners/datasheet.toml`: the datasheet's benches; both outside
  CI.
- `doc/`: datasheet.md (its tables generated) and its PNGs, design_review.rst, failures.md, corner_table.md and
  crossings.md (generated), the layout PNGs.
