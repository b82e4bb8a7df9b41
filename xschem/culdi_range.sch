v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {culdi_range: degenerated common-source pair with a switched rsil degeneration. Both gates are driven in anti-phase
from the amplifier, each through 5 pF of cap_cmim with 2 Mohm of rhigh to vg2 (tau = 10 us, design review D6), so the
amplifier's DC level and offset never reach this stage. Each source has its own degenerated sink; the degeneration joins
the two sources and so carries no DC. RD to vdd on both drains gives outp (in phase with inp) and outn.
range = 1 selects fine: MSW puts RSF across RSW.} -600 -680 0 0 0.3 0.3 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -380 0 0 {name=p3 lab=vb}
C {ipin.sym} -560 -350 0 0 {name=p4 lab=vg2}
C {ipin.sym} -560 -320 0 0 {name=p5 lab=range}
C {ipin.sym} -560 -290 0 0 {name=p6 lab=inp}
C {ipin.sym} -560 -260 0 0 {name=p7 lab=inn}
C {opin.sym} -520 -230 0 0 {name=p8 lab=outp}
C {opin.sym} -520 -200 0 0 {name=p9 lab=outn}
T {CC1, CC2: 58 um x 58 um cap_cmim, 5 pF; RC1, RC2: rhigh 0.5 um x 680 um, 2 Mohm: tau = 10 us} -700 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 0 0 0 {name=CC1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -600 30 0 1 {name=l2 lab=gp}
C {sg13g2_pr/cap_cmim.sym} -520 0 0 0 {name=CC2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -30 0 1 {name=l3 lab=inn}
C {lab_pin.sym} -520 30 0 1 {name=l4 lab=gn}
C {sg13g2_pr/rhigh.sym} -440 0 0 0 {name=RC1 w=0.5e-6 l=680e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -440 -30 0 1 {name=l5 lab=vg2}
C {lab_pin.sym} -440 30 0 1 {name=l6 lab=gp}
C {sg13g2_pr/rhigh.sym} -360 0 0 0 {name=RC2 w=0.5e-6 l=680e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 -30 0 1 {name=l7 lab=vg2}
C {lab_pin.sym} -360 30 0 1 {name=l8 lab=gn}
T {MA, MB: 96 um / 0.13 um, 48 fingers of 2 um (the bias replica's finger), 0.55 mA each} -300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MA l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l9 lab=outn}
C {lab_pin.sym} -220 100 0 0 {name=l10 lab=gp}
C {lab_pin.sym} -180 130 0 1 {name=l11 lab=sp}
C {lab_pin.sym} -180 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MB l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 120 130 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 120 100 0 1 {name=l16 lab=vss}
T {RD1, RD2: 400 ohm rsil to vdd (no PMOS current-source loads: design review D15); about 0.22 V of drop at 27 C;
the drain node (with the driver's input) is the chain's dominant pole, near 2.4 GHz at 27 C} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -180 -200 0 0 {name=RD1 w=1e-6 l=56e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -180 -170 0 1 {name=l18 lab=outn}
C {sg13g2_pr/rsil.sym} 120 -200 0 0 {name=RD2 w=1e-6 l=56e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 -170 0 1 {name=l20 lab=outp}
T {RSW: 290 ohm rsil between the sources, the wide-range degeneration (gain RD / (RSW + 2/gm) about 0.6)} 250 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 -200 0 0 {name=RSW w=1e-6 l=40e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 1 {name=l21 lab=sp}
C {lab_pin.sym} 300 -170 0 1 {name=l22 lab=sn}
T {MSW: 60 um / 0.13 um switch, about 21 ohm on at 0.9 V of gate drive; RSF 29 ohm rsil in series: the fine range} 250 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MSW l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l23 lab=sp}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=range}
C {lab_pin.sym} 420 130 0 1 {name=l25 lab=xf}
C {lab_pin.sym} 420 100 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rsil.sym} 500 100 0 0 {name=RSF w=2e-6 l=7e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 1 {name=l27 lab=xf}
C {lab_pin.sym} 500 130 0 1 {name=l28 lab=sn}
T {M7, M8 with R7, R8: degenerated sinks of 28 units (0.7 mA nominal) from vb; 60 ohm of rsil each (design review D15)} 600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M7 l=0.5u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=sp}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=t7}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rsil.sym} 800 60 0 0 {name=R7 w=2e-6 l=16e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 30 0 1 {name=l33 lab=t7}
C {lab_pin.sym} 800 90 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M8 l=0.5u w=56u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l35 lab=sn}
C {lab_pin.sym} 880 0 0 0 {name=l36 lab=vb}
C {lab_pin.sym} 920 30 0 1 {name=l37 lab=t8}
C {lab_pin.sym} 920 0 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rsil.sym} 1000 60 0 0 {name=R8 w=2e-6 l=16e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 30 0 1 {name=l39 lab=t8}
C {lab_pin.sym} 1000 90 0 1 {name=l40 lab=vss}
