# CULDI: Coupled Under-Line Di/dt Indicator

CULDI is a real-time on-chip sensor of supply di/dt for an automotive body-controller chip, on IHP SG13G2 with
sg13_lv devices. A spiral under the core's VDD rail picks up an EMF equal to M x di/dt (M = 0.10 nH); a wideband
open-loop chain (a pseudo-differential current-mirror amplifier with no tail source, a common-source range stage with
switched rsil degeneration, and a push-pull source-follower driver) puts it on a 50 ohm test pin: +-100 mV for
+-500 mA/ns (wide range) or +-100 mA/ns (fine range), 0.20 or 1.00 mV per mA/ns. The sensor has its own 1.08 to
1.32 V supply and works from -40 to 125 C. The technique is mutual-inductive di/dt sensing read differentially, after
"Di/dt measurement circuit core for LSI power supplies" (T. Nakura, M. Ikeda, K. Asada; sections 2 and 3).

```
 {vcore} - 0.05 nH, 0.05 ohm - primary 0.26 nH, 0.14 ohm -+- vagg - aggressor (bench): stdcell flops, buffer chains
                         M = 0.10 nH                      +- 5 pF cap_cmim + 8 ohm rsil
              secondary 1.2 nH, 3.0 ohm, 0.25 pF per end to vss         (culdi_coil, lumped, bench side)
                coilp |    | coiln
 ======= CULDI: own supply vdd, range pin =================================================================
  ibias -> culdi_bias -- vcm -- 2 x rhigh --> coilp, coiln ; vb, vg2, vg3 (gates only)
  coilp, coiln -> culdi_amp ==a1p/a1n==||==> culdi_range ==a2p/a2n==||==> culdi_drv -- out --> pad
                  Rd 40 ohm across       anti-phase gates   switched rsil   push-pull follower
                  tail-less NMOS pair    RSW / RSW||RSF     RD 400 ohm      bench: sg13g2_IOPadAnalog, 1 nH,
                  1:1 PMOS mirrors to                                       1 uF DC block, 50 ohm
                  two rsil loads          || = cap_cmim in series, rhigh to the next gate's bias (tau >= 10 us)
```

The pin rises while the watched current rises faster (design review D4): coilp is the secondary end that is
positive then, and every stage keeps phase.

## Results

Schematic-level ngspice runs of the first circuit (no block is drawn yet, so no figure is extracted). Runs:
**C** = `signoff sim signoff/culdi.toml transfer ac noise power --corner tt,slow_cold,slow_hot,fast_cold --samples 0`,
**F** = the whole `signoff run signoff/culdi.toml` (system bench and mismatch set). Limits are the specification's.

| figure | limit | tt | slow_cold | slow_hot | fast_cold | run | netlist |
|---|---|---|---|---|---|---|---|
| transfer, wide (mV per mA/ns) | 0.16 to 0.24 | 0.197 | 0.168 | 0.193 | 0.175 | C | schematic |
| transfer, fine (mV per mA/ns) | 0.80 to 1.20 | 0.348 | 0.278 | 0.352 | 0.297 | C | schematic, **unmet** |
| linearity, wide (% FS) | 3 | 1.98 | 2.78 | 1.26 | 2.12 | C | schematic |
| linearity, fine (% FS) | 3 | 0.64 | 0.79 | 0.26 | 0.64 | C | schematic |
| -3 dB bandwidth, wide (MHz) | 1000 | 1070 | 1101 | 777 | 1388 | C | schematic, **unmet at slow_hot** |
| -3 dB bandwidth, fine (MHz) | 400 (stretch 700) | 1002 | 1032 | 742 | 1298 | C | schematic |
| peaking (dB) | (plan: none) | 0.07 | 0.06 | 0.04 | 0.09 | C | schematic |
| noise, wide (mA/ns rms, an estimate from .noise) | 3 | 1.35 | 1.25 | 1.47 | 1.31 | C | schematic |
| sensor power (mW) | 16 at tt | 11.3 | 8.0 | 8.5 | 14.9 | C | schematic |
| tracking error, wide (mA/ns rms) | 6 | 2.84 | 2.07 | 2.09 | 4.15 | F | schematic |
| tracking error, fine (mA/ns rms) | stretch 2 | withheld | 0.76 | 0.89 | withheld | F | schematic |
| aggressor en wide / fine | | 23 / 4 | 38 / 7 | 50 / 9 | 9 / 2 | F | |
| band-limited peak, wide / fine (% FS) | 80 +- 10 | 86.5 / 105.3 | 76.0 / 85.3 | 72.3 / 86.0 | 81.8 / 121.7 | F | schematic |
| rail droop (% of vcore) | plan: 20 | 19.9 | 16.8 | 16.5 | 18.1 | F | schematic |
| mismatch yield, 40 samples at slow_cold | 38 of 40 | | 0 of 40 (the fine transfer row fails in every sample) | | | F | schematic, **unmet** |

**F** = the whole `signoff run signoff/culdi.toml` run by `.ci/run` in a clean clone of this work (verdict SIGNOFF
OPEN: every failed item is listed in signoff/pending). The system bench's tracking figure is withheld where no aggressor setting
lands in 80 +- 10 % of full scale (design review D8); the fine range's stretch row then stays unmeasured. On the
fine range the neighbouring settings give 68.7 % (en 3) and 105.3 % (en 4) at tt, 62.6 % (en 1) and 121.7 % (en 2)
at fast_cold; the table shows the last setting tried.

Against the plan's budget at typical (chain line of the plan; run C, tt, schematic): power 11.3 mW (plan 11.5 mW);
EMF-referred noise 1.35 mA/ns rms (plan 2.1 mA/ns at slow_hot; 1.47 there); -3 dB bandwidth 1070 MHz wide (plan
1.6 GHz: missed, the range stage's drain pole with the 180 um follower dominates); wide linearity 1.98 % FS
(plan 2.6 %). The largest noise contributors at slow_hot are the amplifier's PMOS mirror devices (M6, M4, M5, M3:
44 % of the output noise power together) and the input device M2 (8.5 %).

Open items, each with its reason, are in `signoff/pending`; design failures and their fixes in `docs/failures.md`;
the design review's faults D1 to D15 and what shows each in `docs/review.md`; the second review's cases in
`doc/design_review.rst`.

## Headroom ledger at 1.08 V, ss (D6, D13)

Operating point of the whole sensor in the power bench, node voltages against the sensor's vss, at slow_cold
(1.08 V, ss, wcs, -40 C) and slow_hot (1.08 V, ss, wcs, 125 C); swings are those at full scale on the wide range
(transfer bench at tt). A stage DC-coupled to the next would need the sum of both columns; CULDI couples through
cap_cmim, so each stage's ledger closes on its own.

| device (node) | slow_cold: V(DS) / Vdsat (V) | slow_hot: V(DS) / Vdsat (V) | swing at full scale | room left at the worst peak (cold / hot) |
|---|---|---|---|---|
| amp input M1 (drain d1) | 0.36 / 0.12 | 0.41 / 0.17 | +-23 mV differential at the gate, small at the drain | 0.24 / 0.24 V |
| amp mirror output M4 (a1p idles at 0.30 / 0.50 V) | 0.78 / 0.20 | 0.58 / 0.27 | +-105 mV | 0.48 / 0.20 V |
| amp sink M7 (a1p) | 0.27 / 0.16 | 0.45 / 0.24 | +-105 mV | 0.01 / 0.11 V |
| range device MA (drain a2n 0.90 / 0.77 V, source 0.31 / 0.34 V) | 0.59 / 0.12 | 0.43 / 0.17 | drain +-130 mV against source +-90 mV | 0.26 / 0.05 V |
| range sink M7 (source sp) | 0.29 / 0.16 | 0.29 / 0.24 | +-90 mV | 0.04 / **-0.04 V** |
| driver follower MF (out 0.38 / 0.45 V) | 0.70 / 0.15 | 0.63 / 0.19 | +-100 mV | 0.44 / 0.34 V |
| driver sink MS (out) | 0.38 / 0.20 | 0.45 / 0.30 | +-100 mV | 0.08 / 0.05 V |
| 3 sigma input offset (sigma about 1.5 mV) | | | x A1 (about 4.7): +-21 mV at a1p, a1n | blocked by the coupling capacitors |

Vdsat is the kit model's own (PSP vdss), printed by an .op of the power bench's netlist at each corner (run outside the benches on
the netlist that run C wrote; not a bench of its own yet); swings are
from the transfer bench at tt. The ledger does not yet close for the range stage's sinks at slow_hot: by 40 mV at
the negative peak of the wide range's full scale. The wide range's linearity there is 1.26 % (limit 3 %), so the
sinks' short excursion costs little, but the ledger stays an open item of the corners' work (signoff/pending).

## Set-up and use

On a fresh machine, two commands do all the set-up and run the work:

    make typ RANGE=wide     # the main job: transfer, bandwidth and tracking of one range at tt (schematic)
    make check              # all that CI runs: netlists, synthesis, tests, signoff run, then signoff/pending

Other targets: `make corners RANGE=fine` (the same at every corner), `make mc VDD=1.08 CORNER=slow TEMP=-40`
(the fixed-seed 40-sample mismatch set), `make netlist`, `make logic`, `make test`. `make layout` and `make model`
come with the drawn core and the model (signoff/pending).

**Tools the project needs:** ngspice 45, xschem, Yosys, Icarus Verilog, tclsh 8.6 with tcltest and tcllib, the IHP
SG13G2 kit under PDK_ROOT, and **`signoff`**, the project's tested sign-off command. Its last line is the verdict:
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is listed in signoff/pending, which is
what this first circuit gets. `.ci/run` installs the Debian packages it uses and runs `make check`.

**Wall times** (this machine, 8 cores): `make check` through `.ci/run` in a clean clone took 37.5 minutes, nearly all
of it the whole `signoff run`, in which the system bench at one corner takes 21 to 35 minutes (21.5 minutes for tt
alone through `signoff sim`; the slow corners are the longest, and the four run side by side). The system record is
the plan's length (8 reset clocks and 64 random clocks), so CI runs over the plan's 30-minute aim, within the
120-minute limit on 8 cores; on 2 cores the four system runs would queue and come near that limit.

## Layout of the repository

- `xschem/`: the four leaf cells (culdi_bias, culdi_amp, culdi_range, culdi_drv), netlisted by `make netlist` into
  build/spice/.
- `spice/`: the levels above, hand-written: culdi (the sensor with its wire-load estimates), culdi_coil (the coupled
  coil), culdi_agg (the stdcell aggressor), culdi_tb (the bench environment).
- `rtl/culdi_agg_ctrl.sv`: the aggressor's control logic; `scripts/synth_agg_ctrl.tcl` maps it to sg13g2_stdcell with
  Yosys and writes its SPICE into build/ at build time.
- `benches/`: plain ngspice decks (transfer, ac, noise, system, power for sign-off; drv_block and agg_char are block
  characterisation decks, run with `ngspice -b` from benches/, outside sign-off).
- `scripts/`: the measurement scripts in Tcl; `tests/`: their tcltest tests (`make test`), and `tests/faults/`, the
  planted faults.
- `signoff/`: culdi.limits.toml (the locked corners and rows, unchanged), culdi.toml (benches, cells, faults),
  pending (what is unmet or not built yet).
