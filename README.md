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

Two runs of the same circuit (commits 99c17f2 to 1700ddd change no circuit; later commits change documents only):

- **S**, the schematic: `signoff sim signoff/culdi.toml transfer ac ledger noise power startup stability rangestep
  --corner tt,slow_cold,slow_hot,fast_cold --samples 0 --schematic`, the same with `system_wide system_fine`, and
  `signoff sim signoff/culdi.toml transfer --corner slow_cold --samples 40 --schematic` (mismatch).
- **E**, the extracted core: the clean-clone `.ci/run` of commit 1700ddd (`make check`, whose `signoff run
  signoff/culdi.toml` judges every row on the drawn blocks; the first row of the CI cost table below). culdi_amp, both culdi_range instances and culdi_drv are extracted by signoff from
  their layouts (Magic, capacitance only; the amplifier's and the range stage's fingers merged per device by
  scripts/merge_fingers.tcl, the driver's left per finger); culdi_bias is not drawn and stands as its schematic, and
  there is no top-level layout, so the wiring between the blocks is not in these figures.

Each cell is S / E. Limits are the specification's; "own row" marks rows of this project's configuration.

| figure | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| transfer, wide (mV per mA/ns) | 0.16 to 0.24 | 0.1961 / 0.1943 | 0.1862 / 0.1839 | 0.1838 / 0.1812 | 0.1933 / 0.1931 |
| transfer, fine (mV per mA/ns) | 0.80 to 1.20 | 1.013 / 1.005 | 0.909 / 0.899 | 0.914 / 0.900 | 1.047 / 1.048 |
| linearity, wide (% FS) | at most 3 | 1.65 / 1.48 | 2.26 / 2.16 | 1.62 / 1.45 | 1.28 / 1.16 |
| linearity, fine (% FS) | at most 3 | 1.97 / 1.84 | 2.38 / 2.34 | 1.66 / 1.53 | 1.72 / 1.64 |
| -3 dB bandwidth, wide (MHz) | at least 1000 | 1431 / 1596 | 1342 / 1476 | 1305 / 1461 | 1491 / 1648 |
| -3 dB bandwidth, fine (MHz) | at least 400 (stretch 700) | 924 / 873 | 907 / 855 | 780 / 731 | 1040 / 994 |
| noise, wide (mA/ns rms) | at most 3 | 1.66 / 1.68 | 1.45 / 1.45 | 1.87 / 1.90 | 1.56 / 1.58 |
| sensor power (mW) | at most 16 at tt | 15.50 / 15.37 | 11.46 / - | 12.75 / - | 19.21 / - |
| tracking error, wide (mA/ns rms) | at most 6 | 2.50 / 2.59 | 2.00 / 2.16 | 2.16 / 2.43 | 3.32 / 3.35 |
| tracking error, fine (mA/ns rms) | stretch: at most 2 | 1.63 / 1.98 | 1.37 / 1.62 | 1.20 / 1.48 | 1.85 / 2.15 |
| headroom, least Vds - Vdsat (mV) | at least 50 at slow_cold, slow_hot | 100.5 / - | 59.5 / 69.0 | 52.5 / 51.6 | 135.4 / - |
| bias start-up, 1 us ramp (us) | (own row) | 0.32 / 0.32 | 0.48 / 0.48 | 0.57 / 0.57 | 0.10 / 0.08 |
| replica loop phase margin (deg) | (own row) | 71.4 / 71.5 | 70.4 / 70.5 | 75.0 / 75.1 | 69.3 / 69.3 |
| replica loop gain margin (dB) | (own row) | 27.7 / 27.5 | 26.9 / 26.7 | 31.4 / 31.2 | 25.0 / 24.7 |
| constant-gm loop gain margin (dB) | (own row) | 27.8 / 27.8 | 29.1 / 29.1 | 25.4 / 25.4 | 30.2 / 30.2 |
| driver gain A3 (V/V) | 0.637 to 0.749 (block budget) | - / 0.672 | - / - | - / 0.641 | - / 0.685 |
| mismatch yield, 40 samples (fraction passing) | at least 0.95 | | 0.975 / 0.975 | | |

The driver's gain row is run on the extracted driver only (signoff/culdi.toml stands in for the driver's own
configuration, whose analog kind cannot take the kit's pad; signoff/pending, tool:). The power row is judged at tt;
the other corners are printed. The system benches choose the aggressor's setting per corner and range: on the
schematic en = 57 / 126 / 144 / 27 (wide) and 13 / 24 / 29 / 6 (fine) at tt / slow_cold / slow_hot / fast_cold,
band-limited peaks 73.2 to 74.4 % (wide) and 78.4 to 84.8 % (fine) of full scale, rail droop at most 17.8 %.

**Margins of the plan missed** (each row's limit is met; figures from runs S and E):

- Transfer within +-10 % of its target at every corner: met on the schematic (wide -8.1 to -1.9 %, fine -9.1 to
  +4.7 %); on the extracted core the fine range reads 0.899 at slow_cold and 0.900 at slow_hot (-10.1 %, -10.0 %),
  at the edge: the extracted core reads 1.1 to 1.5 % lower than the schematic there, which the margin does not
  hold. The constant-gm resistor's rsil share already centres slow_cold against slow_hot (doc/failures.md 40); a few
  % more fine gain costs fine linearity (below).
- Linearity at most 2.3 % FS: the wide range meets it (2.26 % schematic, 2.16 % extracted, slow_cold); the fine
  range does not (2.38 % and 2.34 % at slow_cold). Cause: at full scale range stage B's current swings by about
  half its bias at slow_cold (I x RD is about 0.24 V against a +-0.13 V output), and on the fine range its
  degeneration is small; I x RD cannot rise without the headroom at slow_hot, and more amplifier gain adds the
  amplifier's own distortion (doc/failures.md 21, 40).
- Fine bandwidth at least 0.8 GHz: 780 MHz (schematic) and 731 MHz (extracted) at slow_hot, over the stretch row's
  700 MHz; the wide bandwidth meets its 1.15 GHz (1305 and 1461 MHz). Cause: the fine range's amplifier load RL
  alone (about 830 ohm at slow_hot) with range stage A's gates is the fine range's pole (0.95 GHz, corner-by-block
  table); RL is the fine gain.
- Power at most 14 mW at tt: 15.50 mW (schematic) and 15.37 mW (extracted), under the 16 mW limit. Cause: the
  second range stage (1.5 mA) and the bias's replica, constant-gm and reference branches (1.6 mA in all).
- Mismatch: gain sigma at most 3 % and linearity mean at most 2.3 % FS with sigma at most 0.2: gain sigma 3.5 and
  3.2 % (schematic), 3.7 and 3.5 % (extracted); fine linearity mean 2.39 and 2.43 %, linearity sigma 0.22 to 0.31.
  Cause: the constant-gm reference and its vr copy reach both range stages at once, and the range pair's offset
  drives a DC current through the small fine degeneration (contributor table, doc/design_review.rst).
- Stretch: fine tracking at most 2 mA/ns rms: met on the schematic (1.20 to 1.85), missed on the extracted core at
  fast_cold (2.15, and 1.98 at tt); not analysed yet (fast_cold is where the aggressor's edges are fastest). A
  stretch row, not a limit.

The headroom row is met with little to spare at slow_hot (51.6 mV extracted, 52.5 mV schematic, row 50 mV): range
stage B's devices and sinks share what the 1.08 V supply leaves, and vg2 sets the split (doc/failures.md 39).

### Mismatch: 40 fixed-seed samples at slow_cold (1.08 V, ss, -40 C)

| run | figure | mean | sigma | worst sample |
|---|---|---|---|---|
| schematic (S) | gain, wide | 0.1857 | 0.00656 (3.5 %) | 0.1729 (sample 30) |
| schematic (S) | gain, fine | 0.9064 | 0.0292 (3.2 %) | 0.851 (sample 29) |
| schematic (S) | linearity, wide | 2.262 | 0.281 (12.4 %) | 2.986 (sample 27) |
| schematic (S) | linearity, fine | 2.386 | 0.297 (12.5 %) | 3.032 (sample 27) |
| extracted (E) | gain, wide | 0.1837 | 0.00671 (3.7 %) | 0.1679 (sample 12) |
| extracted (E) | gain, fine | 0.8953 | 0.0312 (3.5 %) | 0.8295 (sample 22) |
| extracted (E) | linearity, wide | 2.247 | 0.221 (9.8 %) | 2.655 (sample 37) |
| extracted (E) | linearity, fine | 2.427 | 0.313 (12.9 %) | 3.156 (sample 26) |

One sample fails in each run: sample 27 on the schematic (linearity 2.99 % wide, 3.03 % fine) and sample 26 on the
extracted core (3.16 % fine); the yield is 0.975 in both (limit 0.95). The contributors, found by mismatch on one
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
| range stage A | wide | 112 / - | 105 / 104 | 63 / 63 | 148 / - |
| range stage A | fine | 128 / - | 118 / 118 | 82 / 81 | 162 / - |
| range stage B | wide | 100 / - | 94 / 94 | 53 / 52 | 135 / - |
| range stage B | fine | 127 / - | 119 / 119 | 80 / 79 | 161 / - |
| driver | wide | 196 / - | 59 / 69 | 78 / 85 | 324 / - |
| driver | fine | 193 / - | 62 / 72 | 78 / 85 | 315 / - |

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
(tests/faults/coil_swapped.patch) by the transfer rows of signoff/culdi.toml.

### CI cost

`.ci/run` in a clean clone, with an empty HOME, timed with `time` on this 8-core machine (all of `make check`:
netlists, synthesis, the three layouts and their extraction, the tests, the three blocks' sign-off and the whole
sign-off on the extracted core):

| run | jobs | wall | user + sys | result |
|---|---|---|---|---|
| commit da4cf50 (README only after 1700ddd), clean clone | 6 | 13 min 56 s | 98.7 + 0.5 = 99.2 core-minutes | SIGNOFF OPEN (pending rows only), the same figures |
| commit 1700ddd, clean clone (run E) | 6 | 12 min 27 s | 87.2 + 0.4 = 87.6 core-minutes | SIGNOFF OPEN (pending rows only) |
| commit 99c17f2, first clean clone | 8 | 15 min 14 s | 106.6 + 0.5 = 107.1 core-minutes | SIGNOFF OPEN (pending rows only) |
| commit 99c17f2, same clone rebuilt | 6 | 11 min 47 s | 83.2 + 0.4 = 83.6 core-minutes | SIGNOFF OPEN (pending rows only) |

`make check` runs at most six simulations at once (JOBS; nproc below that): the one clean-clone run with eight took
107.1 core-minutes against 83.6 to 99.2 for the three with six. The machine's own variation is large, though: the
same work took 83.6 to 99.2 core-minutes in those three runs, and an earlier eight-job `make check` in the work tree
(layouts already built, circuit before its last two resistor changes) took 11 min 51 s and 84.7 core-minutes. Every
six-job run stays within 30 minutes on 8 cores and within 100 core-minutes, the slowest with under 1 core-minute to
spare; a 2-core machine would take 42 to 50 minutes of wall time.

Nearly all of the cost is the system decks, eight of them (one a range at each corner). Their CPU time was 457 to
542 s each in run E and 516 to 633 s in the last run; a deck at tt alone, with one other run beside it, took 441 s.
**The plan's 8 core-minutes a deck is missed**: by the wide deck at fast_cold in run E (9.0 minutes), and by every
deck in the last run (8.6 to 10.6 minutes). The wide deck at fast_cold needs four short search records (settings 96,
33, 24, 26) against two or three elsewhere. The extracted core also costs more than the schematic: the range stages'
160 rhigh units of their bias resistors, the driver's 148 fingers, and their wiring capacitance. In eight-job runs a
deck took 570 to 692 s on the extracted core and 333 to 397 s on the schematic (run S). The record itself stays 8
reset and 64 random clocks.

The next step for the decks' cost was measured, not built: with the drawn bias resistors' 196 rhigh units replaced
by plain resistors of the same value, the wide deck at fast_cold (run E's own deck, run by hand with ngspice beside
the unchanged deck) took 350 s of CPU time instead of 455 s. A netlist step that writes the inner units of each long
rhigh chain as one device would take most of that and keep the model's own resistor; it is not in the project yet.

### Open items

`signoff/pending` is the one list: the driver's own row (tool:), the model, logic and flow rows and parts of the
next step (not built yet), and the six crossings. Design failures and their fixes are in doc/failures.md; every
review finding with its run and result in doc/design_review.rst.

## Set-up and use

On a fresh machine, two commands do all the set-up and run the work:

    make typ RANGE=wide     # the main job: transfer, bandwidth and tracking of one range at tt (extracted core)
    make check              # all that CI runs: netlists, synthesis, layouts, tests, the sign-off, then signoff/pending

`make typ RANGE=fine` does the same for the fine range. Other targets: `make corners RANGE=wide|fine` (the same at
every corner), `make mc VDD=1.08 CORNER=slow TEMP=-40` (the fixed-seed 40-sample mismatch set), `make layout` (draws
the core, checks each block's DRC, LVS and row, then reruns the corners on the extracted core), `make layout-png`,
`make table` and `make crossings` (outside CI, schematic), `make netlist`, `make logic`, `make test`. `make model`
comes with the real-number model (signoff/pending). `signoff sim` uses the extracted blocks once `make` has drawn
them; add `--schematic` for the schematic.

**Tools the project needs:** ngspice 45, xschem, Magic, netgen, KLayout, Yosys, Icarus Verilog, tclsh 8.6 with
tcltest and tcllib, the IHP SG13G2 kit under PDK_ROOT, and **`signoff`**, the project's tested sign-off command. Its
last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is listed in
signoff/pending. `.ci/run` installs the Debian packages it uses (make, patch, tcl8.6, tcllib), checks that the other
tools are on PATH, and runs `make check`.

## Layout of the repository

- `xschem/`: the four leaf cells (culdi_bias, culdi_amp, culdi_range, culdi_drv), netlisted by `make netlist` into
  build/spice/; the reasons for the sizes are in the text beside the devices.
- `spice/`: the levels above, hand-written: culdi (the sensor: bias, amplifier, two range stages, driver, the coil
  leads' wire estimates), culdi_coil (the coupled coil), culdi_agg (the stdcell aggressor), culdi_tb (the bench).
- `layout/`: one Magic Tcl script a drawn block.
- `rtl/culdi_agg_ctrl.sv`: the aggressor's control logic; `scripts/synth_agg_ctrl.tcl` maps it to sg13g2_stdcell with
  Yosys and writes its SPICE into build/ at build time.
- `benches/`: plain ngspice decks: transfer, ac, noise, power, system_wide and system_fine (with system.inc), ledger,
  startup, rangestep, blocks (each block in the chain), drv_block, amp_block and range_block (the blocks' own rows),
  agg_char.
- `scripts/`: the measurement scripts and commands in Tcl (ledger.tcl, loopgain.tcl, merge_fingers.tcl,
  corner_table.tcl, crossings.tcl, mc_groups.tcl, ...) and layout_png.py (KLayout); `tests/`: their tcltest tests
  (`make test`), `tests/cases/` (inputs written here) and `tests/faults/` (the planted faults).
- `signoff/`: culdi.limits.toml (the locked corners and rows, unchanged), culdi.toml (benches, cells, faults),
  culdi_amp.toml, culdi_range.toml, culdi_drv.toml (the drawn blocks' analog configurations), pending.
- `corners/crossings.toml`: the six crossing corners, outside CI.
- `doc/`: design_review.rst, failures.md, corner_table.md and crossings.md (generated), the layout PNGs.
