v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {culdi_amp: pseudo-differential current-mirror amplifier with no tail source. The coil's secondary lies across the
gates of M1 and M2; their common mode comes from the replica loop in culdi_bias (vcm) through two equal rhigh, so each
input device carries about 20 x the bench current (1.03 mA at tt) at its own drain voltage. Each drain current is
mirrored 1:1 to its own output, loaded to vss (a rail of this block, design review D1): anti-phase outputs, outp in
phase with inp. The load switches with range (range = 1: fine):
 wide: RL in parallel with RLX, A1 = 3.0 at tt;  fine: RL alone, and a bleed source feeds 0.83 mA of each input
 device's 1.15 mA into d1/d2, so the mirrors and RL carry the rest: the output's DC level moves little (0.23 V
 against 0.28 V at tt) while A1 = gm x RL = 7.2 at tt (corner-by-block table, schematic).} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -380 0 0 {name=p3 lab=vcm}
C {ipin.sym} -560 -350 0 0 {name=p4 lab=vb}
C {ipin.sym} -560 -320 0 0 {name=p5 lab=range}
C {ipin.sym} -560 -290 0 0 {name=p6 lab=inp}
C {ipin.sym} -560 -260 0 0 {name=p7 lab=inn}
C {opin.sym} -520 -230 0 0 {name=p8 lab=outp}
C {opin.sym} -520 -200 0 0 {name=p9 lab=outn}
T {RB1, RB2: about 20 kohm of rhigh from vcm; far above Rd, so no signal reaches the bias node} -700 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -600 0 0 0 {name=RB1 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -30 0 1 {name=l1 lab=vcm}
C {lab_pin.sym} -600 30 0 1 {name=l2 lab=inp}
C {sg13g2_pr/rhigh.sym} -520 0 0 0 {name=RB2 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -520 -30 0 1 {name=l3 lab=vcm}
C {lab_pin.sym} -520 30 0 1 {name=l4 lab=inn}
T {Rd: 40 ohm rsil across the inputs damps the secondary (1.2 nH, 3 ohm) to Q below 0.7 (design review D3);
divider 40 / 43 = 0.93} -440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -400 0 0 0 {name=Rd w=2e-6 l=10e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 1 {name=l5 lab=inp}
C {lab_pin.sym} -400 30 0 1 {name=l6 lab=inn}
T {M1, M2: 160 um / 0.13 um in 80 fingers of 2 um at 6.4 uA/um (1.03 mA at tt): moderate inversion (gm/Id 14.5)
for gain; 21 um^2 of gate keeps their offset a small term of the gain spread (the amp_pair group of the contributor
table); 80 fingers of the replica's finger (culdi_bias MR: 32 of them, at 0.4 of this current)} -300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l7 lab=d1}
C {lab_pin.sym} -220 100 0 0 {name=l8 lab=inp}
C {lab_pin.sym} -180 130 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -180 100 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M2 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l11 lab=d2}
C {lab_pin.sym} 80 100 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 120 130 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l14 lab=vss}
T {M3..M6: PMOS mirrors 1:1, 40 um / 0.13 um in 20 fingers of 2 um (culdi_bias MPr, MPb: 8 of them): short for a high
pole at d1, wide enough for the source-gate drop at 1.1 mA at 1.08 V; the amplifier's largest mismatch term (amp_mirror)} -300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M3 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l15 lab=d1}
C {lab_pin.sym} -220 -300 0 0 {name=l16 lab=d1}
C {lab_pin.sym} -180 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -180 -300 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -300 0 0 {name=M4 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -270 0 1 {name=l19 lab=outp}
C {lab_pin.sym} -80 -300 0 0 {name=l20 lab=d1}
C {lab_pin.sym} -40 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -40 -300 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M5 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l23 lab=d2}
C {lab_pin.sym} 80 -300 0 0 {name=l24 lab=d2}
C {lab_pin.sym} 120 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 120 -300 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=M6 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -270 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 220 -300 0 0 {name=l28 lab=d2}
C {lab_pin.sym} 260 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 260 -300 0 1 {name=l30 lab=vdd}
T {RL: rsil 1 um x 74.8 um in series with rppd 4 um x 0.5 um: 572 ohm at tt, nine tenths rsil, so RL rises with
temperature and A1 rises at slow_hot, where the range stages fall (corner-by-block table). Not longer: 3 % more RL
raised the fine linearity error by 0.09 % FS at slow_cold (doc/failures.md)} 330 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -60 0 0 {name=RL1 w=1e-6 l=74.8e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -90 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 400 -30 0 1 {name=l32 lab=q1}
C {sg13g2_pr/rppd.sym} 400 30 0 0 {name=RP1 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 0 0 1 {name=l33 lab=q1}
C {lab_pin.sym} 400 60 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rsil.sym} 480 -60 0 0 {name=RL2 w=1e-6 l=74.8e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -90 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 480 -30 0 1 {name=l36 lab=q2}
C {sg13g2_pr/rppd.sym} 480 30 0 0 {name=RP2 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 0 0 1 {name=l37 lab=q2}
C {lab_pin.sym} 480 60 0 1 {name=l38 lab=vss}
T {RLX: rsil 1 um x 52.9 um in series with rppd 4 um x 0.5 um (422 ohm) and the switch MX (20 um, about 33 ohm on);
the same mix as RL, across RL on the wide range (rn high)} 560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -60 0 0 {name=RX1 w=1e-6 l=52.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -90 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 600 -30 0 1 {name=l40 lab=x1}
C {sg13g2_pr/rppd.sym} 600 30 0 0 {name=RQ1 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 0 0 1 {name=l41 lab=x1}
C {lab_pin.sym} 600 60 0 1 {name=l42 lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 100 0 0 {name=MX1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l43 lab=y1}
C {lab_pin.sym} 660 100 0 0 {name=l44 lab=rn}
C {lab_pin.sym} 700 130 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 700 100 0 1 {name=l46 lab=vss}
C {sg13g2_pr/rsil.sym} 760 -60 0 0 {name=RX2 w=1e-6 l=52.9e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -90 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 760 -30 0 1 {name=l48 lab=x2}
C {sg13g2_pr/rppd.sym} 760 30 0 0 {name=RQ2 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 0 0 1 {name=l49 lab=x2}
C {lab_pin.sym} 760 60 0 1 {name=l50 lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=MX2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l51 lab=y2}
C {lab_pin.sym} 820 100 0 0 {name=l52 lab=rn}
C {lab_pin.sym} 860 130 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 860 100 0 1 {name=l54 lab=vss}
T {MI1, MI2: range inverter, rn = not range (minimum devices: it drives only switch gates)} 900 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -60 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l55 lab=rn}
C {lab_pin.sym} 960 -60 0 0 {name=l56 lab=range}
C {lab_pin.sym} 1000 -90 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1000 -60 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 60 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=l59 lab=rn}
C {lab_pin.sym} 960 60 0 0 {name=l60 lab=range}
C {lab_pin.sym} 1000 90 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1000 60 0 1 {name=l62 lab=vss}
T {MB1, MB2: fine-range bleed sources, 16 units (128 um / 0.5 um, 64 fingers) of the bench reference diode MPD of
culdi_bias (vb, 52 uA a unit): 0.83 mA into each of d1, d2; their drains are high impedance, so the signal current
still goes into M3 and M5. Their common gate gbl is switched, not their sources (a source switch's drop would cut the
copy): MT1/MT2, a transmission gate, connect it to vb on the fine range; MU pulls it to vdd (off) on the wide range} 340 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 0 {name=MB1 l=0.5u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -370 0 1 {name=l63 lab=d1}
C {lab_pin.sym} 400 -400 0 0 {name=l64 lab=gbl}
C {lab_pin.sym} 440 -430 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 440 -400 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -400 0 0 {name=MB2 l=0.5u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -370 0 1 {name=l67 lab=d2}
C {lab_pin.sym} 600 -400 0 0 {name=l68 lab=gbl}
C {lab_pin.sym} 640 -430 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 640 -400 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -500 0 0 {name=MT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -530 0 1 {name=l71 lab=vb}
C {lab_pin.sym} 760 -500 0 0 {name=l72 lab=range}
C {lab_pin.sym} 800 -470 0 1 {name=l73 lab=gbl}
C {lab_pin.sym} 800 -500 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -500 0 0 {name=MT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -530 0 1 {name=l75 lab=vb}
C {lab_pin.sym} 860 -500 0 0 {name=l76 lab=rn}
C {lab_pin.sym} 900 -470 0 1 {name=l77 lab=gbl}
C {lab_pin.sym} 900 -500 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -500 0 0 {name=MU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 960 -500 0 0 {name=l80 lab=range}
C {lab_pin.sym} 1000 -470 0 1 {name=l81 lab=gbl}
C {lab_pin.sym} 1000 -500 0 1 {name=l82 lab=vdd}
