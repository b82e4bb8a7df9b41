v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {culdi_amp: pseudo-differential current-mirror amplifier with no tail source. The coil's secondary lies across the
gates of M1 and M2; their common mode comes from the replica (vcm) through two equal rhigh, so each input device mirrors
the bench current (20 x 50 uA). Each drain current is mirrored 1:1 to its own output, giving anti-phase outputs
(outp in phase with inp), each loaded by RL to vss (a rail of this block, design review D1).
Differential gain A1 = gm x RL, about 4.7 at 27 C.} -600 -640 0 0 0.3 0.3 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -380 0 0 {name=p3 lab=vcm}
C {ipin.sym} -560 -350 0 0 {name=p4 lab=vb}
C {ipin.sym} -560 -320 0 0 {name=p5 lab=inp}
C {ipin.sym} -560 -290 0 0 {name=p6 lab=inn}
C {opin.sym} -520 -260 0 0 {name=p7 lab=outp}
C {opin.sym} -520 -230 0 0 {name=p8 lab=outn}
T {RB1, RB2: 21 kohm rhigh from vcm; far above Rd, so no signal reaches the bias node} -700 -160 0 0 0.2 0.2 {}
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
T {M1, M2: 160 um / 0.13 um in 80 fingers of 2 um at 6.25 uA/um: moderate inversion (gm/Id about 14) for gain;
area 21 um^2 keeps the input offset sigma near 1.5 mV} -300 140 0 0 0.2 0.2 {}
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
T {M3..M6: PMOS mirrors 1:1, 48 um / 0.13 um: narrow enough to keep the output node's capacitance low (its pole near 2 GHz),
wide enough for 0.5 V of source-gate drop at 1 mA} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M3 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l15 lab=d1}
C {lab_pin.sym} -220 -300 0 0 {name=l16 lab=d1}
C {lab_pin.sym} -180 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -180 -300 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -300 0 0 {name=M4 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -270 0 1 {name=l19 lab=outp}
C {lab_pin.sym} -80 -300 0 0 {name=l20 lab=d1}
C {lab_pin.sym} -40 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -40 -300 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M5 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l23 lab=d2}
C {lab_pin.sym} 80 -300 0 0 {name=l24 lab=d2}
C {lab_pin.sym} 120 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 120 -300 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=M6 l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -270 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 220 -300 0 0 {name=l28 lab=d2}
C {lab_pin.sym} 260 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 260 -300 0 1 {name=l30 lab=vdd}
T {M7, M8 with R7, R8: degenerated sinks, 4 sink units (100 uA) from vb; they take part of the mirrored DC so that
RL idles near 0.4 V (a replica-tracked source): room for the PMOS outputs above and for the sinks below at 1.08 V} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M7 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l32 lab=vb}
C {lab_pin.sym} 420 30 0 1 {name=l33 lab=t7}
C {lab_pin.sym} 420 0 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rsil.sym} 500 60 0 0 {name=R7 w=1e-6 l=59e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 30 0 1 {name=l35 lab=t7}
C {lab_pin.sym} 500 90 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M8 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=vb}
C {lab_pin.sym} 620 30 0 1 {name=l39 lab=t8}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rsil.sym} 700 60 0 0 {name=R8 w=1e-6 l=59e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 30 0 1 {name=l41 lab=t8}
C {lab_pin.sym} 700 90 0 1 {name=l42 lab=vss}
T {RL1, RL2: 430 ohm rsil to vss; rsil's +3100 ppm/K offsets the fall of gm with temperature} 760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=RL1 w=1e-6 l=60e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 800 30 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rsil.sym} 880 0 0 0 {name=RL2 w=1e-6 l=60e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 880 30 0 1 {name=l46 lab=vss}
