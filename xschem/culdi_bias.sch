v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {culdi_bias: replica bias of CULDI. Fed by the bench current at ibias (50 uA); not self-biased, so no start-up circuit.
Every output drives gates only (design review D1) and is decoupled with cap_cmim.} -600 -560 0 0 0.3 0.3 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -380 0 0 {name=p3 lab=ibias}
C {opin.sym} -560 -350 0 0 {name=p4 lab=vcm}
C {opin.sym} -560 -320 0 0 {name=p5 lab=vb}
C {opin.sym} -560 -290 0 0 {name=p6 lab=vg2}
C {opin.sym} -560 -260 0 0 {name=p7 lab=vg3}
T {MR: replica of the amplifier's input device, 4 of its 2 um fingers (the pair has 80):
at 50 uA it sets the pair's current density, so each input device carries 20 x 50 uA = 1.0 mA} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MR l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vss}
T {CR: 150 fF on the replica node} -400 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=CR model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} -400 30 0 1 {name=l6 lab=vss}
T {RF, CF: 21 kohm rhigh and 600 fF filter the bench's noise off vcm (a 12 MHz pole; vcm carries no current)} -200 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -150 0 0 0 {name=RF w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -30 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} -150 30 0 1 {name=l8 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} -60 0 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -30 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} -60 30 0 1 {name=l10 lab=vss}
T {MN1: a copy of the replica (50 uA) into the PMOS diode MPD; l = 0.5 um on the PMOS side for matching and output resistance} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l11 lab=pd}
C {lab_pin.sym} 80 0 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 120 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPD l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l15 lab=pd}
C {lab_pin.sym} 80 -300 0 0 {name=l16 lab=pd}
C {lab_pin.sym} 120 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 120 -300 0 1 {name=l18 lab=vdd}
T {vb: MPB gives 100 uA (2 x MPD) to MB, four sink units (2 um x 0.5 um each, 25 uA a unit) over RB = 1.68 kohm / 4,
the same degeneration per unit as every sink it biases (amplifier: 4 units on 420 ohm; range stage: 28 units on 60 ohm)} 250 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPB l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l19 lab=vb}
C {lab_pin.sym} 280 -300 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 320 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=vb}
C {lab_pin.sym} 320 30 0 1 {name=l25 lab=sb}
C {lab_pin.sym} 320 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rsil.sym} 400 60 0 0 {name=RB w=1e-6 l=59e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 30 0 1 {name=l27 lab=sb}
C {lab_pin.sym} 400 90 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l29 lab=vb}
C {lab_pin.sym} 480 30 0 1 {name=l30 lab=vss}
T {vg3: 25 uA into one unit diode (1 um x 0.5 um), the driver's sink reference} 550 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l31 lab=vg3}
C {lab_pin.sym} 580 -300 0 0 {name=l32 lab=pd}
C {lab_pin.sym} 620 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=vg3}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=vg3}
C {lab_pin.sym} 620 30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l39 lab=vg3}
C {lab_pin.sym} 700 30 0 1 {name=l40 lab=vss}
T {vg2: the range stage's gate level. M2, two 2 um fingers of the range input device at about its density (25 uA),
over R2 = 21 kohm rppd, so the range stage's sources idle near 0.35 V: room for their sinks and the wide-range swing} 800 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l41 lab=vg2}
C {lab_pin.sym} 880 -300 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 920 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l45 lab=vg2}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=vg2}
C {lab_pin.sym} 920 30 0 1 {name=l47 lab=s2}
C {lab_pin.sym} 920 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 60 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 30 0 1 {name=l49 lab=s2}
C {lab_pin.sym} 1000 90 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l51 lab=vg2}
C {lab_pin.sym} 1080 30 0 1 {name=l52 lab=vss}
