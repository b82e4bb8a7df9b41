v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {culdi_bias: the bias of CULDI, fed by the bench current at ibias (50 uA). Every output drives gates only (design
review D1) and is decoupled with cap_cmim. Two loops: the replica loop (vcm) and the constant-gm reference (vr, vg2);
each has a start-up and a stability bench (benches/startup.sp, benches/stability.sp).
 vcm: the pair of culdi_amp carries 20 x ibias at its own drain voltage: MR (0.4 of the pair) and MPr (0.4 of the
      mirror input M3) replica one amplifier side at 8 x ibias; the OTA PA/PB sets MR's gate vg so that MPr's drop
      equals that of MPb, which carries 8 x ibias: then MR carries 8 x ibias at the pair's drain voltage, whatever
      the supply.
 vr:  the constant-gm reference: MN1 (W) and MN2 (4 W, RBM in its source) are both diodes fed by equal sources MQ1,
      MQ2; the OTA OA1/OA2 forces their gates equal, so Vgs1 = Vgs2 + I RBM and gm(MN1) is about 1/RBM at any supply.
      MPV copies the current into the range sinks' reference diode MV.
 vb:  the bench reference PMOS diode (the amplifier's fine-range bleed sources copy it).
 vg2: the range stages' gate level: a range-device replica MG over RG, so the range sources sit near 0.28 V.
 vg3: the output driver's sink reference, a diode unit of the sink.} -600 -820 0 0 0.3 0.3 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -380 0 0 {name=p3 lab=ibias}
C {opin.sym} -560 -350 0 0 {name=p4 lab=vcm}
C {opin.sym} -560 -320 0 0 {name=p5 lab=vb}
C {opin.sym} -560 -290 0 0 {name=p6 lab=vr}
C {opin.sym} -560 -260 0 0 {name=p7 lab=vg2}
C {opin.sym} -560 -230 0 0 {name=p8 lab=vg3}
T {MI: the bench current's diode, 12 um / 2 um (long: its copies keep their ratio over a wide drain range); CI decouples it.
MNP copies it into the PMOS diode MPD (vb), the reference of every PMOS source below} -700 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MI l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -620 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -580 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -580 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -500 0 0 0 {name=CI model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} -500 30 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MNP l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l7 lab=vb}
C {lab_pin.sym} -420 0 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} -380 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -380 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MPD l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 1 {name=l11 lab=vb}
C {lab_pin.sym} -420 -200 0 0 {name=l12 lab=vb}
C {lab_pin.sym} -380 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -380 -200 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=CPD model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -300 -170 0 1 {name=l16 lab=vb}
T {Replica loop. MPr, MPb: 16 um / 0.13 um (8 fingers of the mirror's M3, at 0.4 of its current); MR: 64 um / 0.13 um
(32 fingers of the pair's finger, at 0.4 of its current; large, since its offset sets the pair's current: the
bias_replica group of the contributor table); MNb: 96 um / 2 um, 8 x MI, into MPb. OTA: PA, PB 32 um / 1 um, NA, NB
4 um / 4 um (long: their offset is the loop's), RPT 16 um of 0.5 um rppd as its tail. CVG (28 um square) makes vg
the loop's dominant pole (phase margin at least 69 deg, stability bench); RF, CF (about 20 kohm, 0.6 pF) filter vcm
outside the loop} -300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MPr l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -170 0 1 {name=l17 lab=r}
C {lab_pin.sym} -120 -200 0 0 {name=l18 lab=r}
C {lab_pin.sym} -80 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -80 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MR l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l21 lab=r}
C {lab_pin.sym} -120 0 0 0 {name=l22 lab=vg}
C {lab_pin.sym} -80 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPb l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l25 lab=rb}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=rb}
C {lab_pin.sym} 20 -230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNb l=2u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l29 lab=rb}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=RPT w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 100 -270 0 1 {name=l34 lab=ot}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=PA l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l35 lab=oa}
C {lab_pin.sym} 80 -200 0 0 {name=l36 lab=r}
C {lab_pin.sym} 120 -230 0 1 {name=l37 lab=ot}
C {lab_pin.sym} 120 -200 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=PB l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l39 lab=vg}
C {lab_pin.sym} 180 -200 0 0 {name=l40 lab=rb}
C {lab_pin.sym} 220 -230 0 1 {name=l41 lab=ot}
C {lab_pin.sym} 220 -200 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=NA l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l43 lab=oa}
C {lab_pin.sym} 80 0 0 0 {name=l44 lab=oa}
C {lab_pin.sym} 120 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=NB l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l47 lab=vg}
C {lab_pin.sym} 180 0 0 0 {name=l48 lab=oa}
C {lab_pin.sym} 220 30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CVG model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l51 lab=vg}
C {lab_pin.sym} 300 30 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rhigh.sym} 380 0 0 0 {name=RF w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -30 0 1 {name=l53 lab=vg}
C {lab_pin.sym} 380 30 0 1 {name=l54 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 460 30 0 1 {name=l56 lab=vss}
T {Constant-gm reference. MN1: 132 um / 2 um, MN2: 528 um / 2 um (K = 4): long, since their offset sets the range
stages' current (the bias_cgm group of the contributor table); RBM: rsil 1 um x 88.3 um in series with rhigh 8 um x
0.5 um, about 720 ohm at tt with 85 % rsil: its temperature slope sets that of the range current, and this share
lifts the gain at slow_cold against slow_hot (doc/failures.md); 82 uA at tt.
MQ1, MQ2: 192 um / 2 um. OTA: OA1, OA2 128 um / 1 um in weak inversion, OL1, OL2 16 um / 4 um, ROT 20 um of 0.5 um
rppd as its tail; CPG is the loop's dominant pole. Start-up: while the reference is off, vr is low, RST pulls st up
and MS1 pulls pg down; once it runs, vr (0.43 V at tt) turns MS2 on, which holds st near 0 V (RST draws about 2 uA)} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=2u w=132u ng=66 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l57 lab=n1}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 620 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN2 l=2u w=528u ng=264 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l61 lab=n2}
C {lab_pin.sym} 680 0 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 720 30 0 1 {name=l63 lab=sbm}
C {lab_pin.sym} 720 0 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rsil.sym} 780 60 0 0 {name=RBS w=1e-6 l=88.3e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 30 0 1 {name=l65 lab=sbm}
C {lab_pin.sym} 780 90 0 1 {name=l66 lab=sbh}
C {sg13g2_pr/rhigh.sym} 860 60 0 0 {name=RBH w=8e-6 l=0.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 30 0 1 {name=l67 lab=sbh}
C {lab_pin.sym} 860 90 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MQ1 l=2u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l69 lab=n1}
C {lab_pin.sym} 580 -200 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 620 -230 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MQ2 l=2u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l73 lab=n2}
C {lab_pin.sym} 680 -200 0 0 {name=l74 lab=pg}
C {lab_pin.sym} 720 -230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 720 -200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=OA1 l=1u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l77 lab=oc}
C {lab_pin.sym} 780 -300 0 0 {name=l78 lab=n2}
C {lab_pin.sym} 820 -270 0 1 {name=l79 lab=ou}
C {lab_pin.sym} 820 -300 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=OA2 l=1u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l81 lab=pg}
C {lab_pin.sym} 880 -300 0 0 {name=l82 lab=n1}
C {lab_pin.sym} 920 -270 0 1 {name=l83 lab=ou}
C {lab_pin.sym} 920 -300 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=OL1 l=4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -420 0 1 {name=l85 lab=oc}
C {lab_pin.sym} 780 -450 0 0 {name=l86 lab=oc}
C {lab_pin.sym} 820 -480 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 820 -450 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -450 0 0 {name=OL2 l=4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -420 0 1 {name=l89 lab=pg}
C {lab_pin.sym} 880 -450 0 0 {name=l90 lab=oc}
C {lab_pin.sym} 920 -480 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 920 -450 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/rppd.sym} 980 -300 0 0 {name=ROT w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -330 0 1 {name=l93 lab=ou}
C {lab_pin.sym} 980 -270 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 -300 0 0 {name=CPG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1060 -270 0 1 {name=l96 lab=pg}
C {sg13g2_pr/rhigh.sym} 1140 -450 0 0 {name=RST w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -480 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1140 -420 0 1 {name=l98 lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -300 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -330 0 1 {name=l99 lab=st}
C {lab_pin.sym} 1120 -300 0 0 {name=l100 lab=vr}
C {lab_pin.sym} 1160 -270 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1160 -300 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -300 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=l103 lab=pg}
C {lab_pin.sym} 1220 -300 0 0 {name=l104 lab=st}
C {lab_pin.sym} 1260 -270 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1260 -300 0 1 {name=l106 lab=vss}
T {vr: MPV (412 um / 2 um, 2.15 x MQ1) copies the reference current (175 uA at tt) into MV, 16 fingers of the range
sinks' 2 um x 0.25 um unit (a fifth of M7), with RV (rsil 1 um x 5 um, 43 ohm); the sinks carry 4.3 x (0.75 mA at tt)} 560 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -200 0 0 {name=MPV l=2u w=412u ng=206 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -170 0 1 {name=l107 lab=vr}
C {lab_pin.sym} 1320 -200 0 0 {name=l108 lab=pg}
C {lab_pin.sym} 1360 -230 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1360 -200 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=MV l=0.25u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l111 lab=vr}
C {lab_pin.sym} 1320 0 0 0 {name=l112 lab=vr}
C {lab_pin.sym} 1360 30 0 1 {name=l113 lab=sv}
C {lab_pin.sym} 1360 0 0 1 {name=l114 lab=vss}
C {sg13g2_pr/rsil.sym} 1440 60 0 0 {name=RV w=1e-6 l=5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 30 0 1 {name=l115 lab=sv}
C {lab_pin.sym} 1440 90 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1520 0 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l117 lab=vr}
C {lab_pin.sym} 1520 30 0 1 {name=l118 lab=vss}
T {vg2: MPG (64 um / 2 um, a third of MQ1: 26 uA) into MG, 2 fingers of the range device (4 um / 0.13 um) over RG (rppd
0.5 um x 27.2 um, 14 kohm): vg2 (0.92 V at tt) sets the range sources near 0.28 V, shared between the range
devices' and the sinks' room at slow_hot (ledger)} 1560 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -200 0 0 {name=MPG l=2u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -170 0 1 {name=l119 lab=vg2}
C {lab_pin.sym} 1620 -200 0 0 {name=l120 lab=pg}
C {lab_pin.sym} 1660 -230 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1660 -200 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MG l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l123 lab=vg2}
C {lab_pin.sym} 1620 0 0 0 {name=l124 lab=vg2}
C {lab_pin.sym} 1660 30 0 1 {name=l125 lab=sg}
C {lab_pin.sym} 1660 0 0 1 {name=l126 lab=vss}
C {sg13g2_pr/rppd.sym} 1740 60 0 0 {name=RG w=0.5e-6 l=27.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 30 0 1 {name=l127 lab=sg}
C {lab_pin.sym} 1740 90 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=CG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l129 lab=vg2}
C {lab_pin.sym} 1820 30 0 1 {name=l130 lab=vss}
T {vg3: the driver's sink reference. MNP3 (27.4 um / 2 um, 2.28 x MI) feeds the wide PMOS diode MPD3 (32 um / 0.5 um,
low Vdsat) and its copy MP3 sources 120 uA into vg3; MR3, a diode of 3.6 um / 0.13 um (2 fingers), is 1/35.6 of the
driver's sink (128 um): 4.0 mA at tt. A plain diode, one state only: the earlier flipped follower that held its
drain at the output's level had a second state (doc/failures.md). Its Vds sits 0.12 V above the sink's at tt.} 1900 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 100 0 0 {name=MNP3 l=2u w=27.4u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 70 0 1 {name=l131 lab=pd3}
C {lab_pin.sym} 1920 100 0 0 {name=l132 lab=ibias}
C {lab_pin.sym} 1960 130 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1960 100 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -300 0 0 {name=MPD3 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -270 0 1 {name=l135 lab=pd3}
C {lab_pin.sym} 1920 -300 0 0 {name=l136 lab=pd3}
C {lab_pin.sym} 1960 -330 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1960 -300 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -300 0 0 {name=MP3 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -270 0 1 {name=l139 lab=vg3}
C {lab_pin.sym} 2020 -300 0 0 {name=l140 lab=pd3}
C {lab_pin.sym} 2060 -330 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2060 -300 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 60 0 0 {name=MR3 l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 30 0 1 {name=l147 lab=vg3}
C {lab_pin.sym} 2020 60 0 0 {name=l148 lab=vg3}
C {lab_pin.sym} 2060 90 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2060 60 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2140 0 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l151 lab=vg3}
C {lab_pin.sym} 2140 30 0 1 {name=l152 lab=vss}
