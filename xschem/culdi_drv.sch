v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {culdi_drv: push-pull source follower onto the 50 ohm test pin (pad, bond wire, DC block, 50 ohm).
Ports: vdd vss vg3 inp inn out. inp/inn: anti-phase drains of range stage B (RD, 426 ohm at tt).
The follower MF's gate is AC-coupled to inp and biased to vdd; the sink MS's gate is AC-coupled to inn and biased from vg3
(design review D14: the sink pulls against the anti-phase input, so it takes a share of the load current off the follower).
Gain to the 50 ohm: A3 = (cf gm_f + k gm_s) / (gm_f + gmb_f + 1/50 ohm + g_out), cf = CF/(CF + gate), k = CS/(CS + CP + gate).
Sizes set by: room for the sink at slow_cold, the load on range stage B's drains, A3 = 0.70 at tt (the plan's budget
line, 0.64 to 0.75), 4.0 mA at tt; vg3 from the diode reference of culdi_bias (also in benches/drv_block.sp).
Flat in band (1 to 100 MHz): a rhigh bias chain with tau >= 10 us (design review D6) is electrically long at 1 MHz, so
its gate end looks like an endless RC line, Y = sqrt(j w c/r), about 71 fF at 1 MHz and 7 fF at 100 MHz (half of it
conductance) whatever its length. Each coupled gate node is made large against that: CF 4.8 pF, and CS with CP to vss
about 1.1 pF at the sink's gate (0.42 pF before: k fell 11.8 % from 20 MHz to 1 MHz, A3 4.0 %).}} -200 -460 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=vg3}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=inn}
C {opin.sym} -200 -100 0 0 {name=p6 lab=out}
T {MF follower: 160 um (80 fingers of 2 um), l = min, 25 uA/um at 4.0 mA (tt).
Width set by the output's DC level at slow_hot: the follower's gate-source drop at 1.08 V, 125 C must leave the sink
room under the 100 mV swing (doc/failures.md). inp sees Cgd (not bootstrapped) and the part of Cgs the output does
not follow.} -40 100 0 0 0.2 0.2 {}
T {Layout (layout/culdi_drv.tcl): two rows mirrored about the out bus, each the follower's fingers beside its sink's,
all 2 um wide, with a dummy finger at each row end; the out bus runs between the rows to the pad side. The vg3 diode
MR3 belongs at the sink's edge, in the sink's orientation, when culdi_bias is drawn.} -200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gf}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MS sink: 128 um (64 fingers of 2 um), l = min, 32 uA/um at 4.0 mA (tt); it mirrors MR3 of culdi_bias (1:35.6).
Wide for room at slow_cold (62 mV at the full-scale peak, driver bench); its gate swing k inn stays near 0.3 inn so that
its AC current stays what it was (doc/failures.md 22). l = min for gm per input capacitance.} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MS l=0.13u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gs}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {CF 4.8 pF (40 x 80 um): about 50 times the follower's effective gate load and the bias chain's 71 fF at 1 MHz,
so cf = 0.977 and it moves 0.3 % from 1 to 100 MHz (1.9 % with 2.4 pF and 1.8 mm of chain). Bottom plate (MINUS)
on the driven side. Its plate's capacitance to substrate (about 30 fF, twice the 40 um square's) loads inp on either
side, since CF is a short at the band's top: with gf's wiring it costs the extracted wide bandwidth about 6 %.} 360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF model=cap_cmim w=40e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=gf}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=inp}
T {CS 0.32 pF (14.5 um square) and CP 0.49 pF (18 um square, gs to vss): k = CS / (CS + CP + the sink's gate load)
= 0.29 at tt, with about 1.1 pF at the gate, so the chain's 64 fF from 1 to 100 MHz moves k by 4 %, A3 by 1.1 %.
The gate's swing stays k inn (linearity, doc/failures.md 22); inn sees k (1 - k) of the node, 0.23 pF at 500 MHz
(0.09 pF before), which costs the wide bandwidth 7 % (schematic, tt). CS's bottom plate on inn (driven side), CP's on vss.
The cmim corner now moves CS and CP alike, so k spreads less with it.} 480 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CS model=cap_cmim w=14.5e-6 l=14.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=gs}
C {lab_pin.sym} 520 30 0 1 {name=l12 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 560 120 0 0 {name=CP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 90 0 1 {name=l41 lab=gs}
C {lab_pin.sym} 560 150 0 1 {name=l42 lab=vss}
T {RF1-RF4: follower gate bias, 0.71 mm of 0.5 um rhigh to vdd (2.1 Mohm; with CF, tau 10.3 us at 27 C, D6).
Drawn in segments growing away from the gate (20, 60, 180, 450 um): each kit rhigh puts half its plate capacitance
at its ends, so short segments near the gate keep that capacitance off it (1 GHz input) and model the distributed
strip. Shorter than before (1.8 mm) since CF is twice as large: the line is then only partly long at 1 MHz.} 600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 0 0 0 {name=RF1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l13 lab=gf}
C {lab_pin.sym} 640 30 0 1 {name=l14 lab=rf1}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=RF2 w=0.5e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l15 lab=rf1}
C {lab_pin.sym} 720 30 0 1 {name=l16 lab=rf2}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RF3 w=0.5e-6 l=180e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=rf2}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=rf3}
C {sg13g2_pr/rhigh.sym} 880 0 0 0 {name=RF4 w=0.5e-6 l=450e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 1 {name=l19 lab=rf3}
C {lab_pin.sym} 880 30 0 1 {name=l20 lab=vdd}
T {RS1-RS6: sink gate bias from vg3, 3.2 mm of 0.5 um rhigh in the same growing segments (9.5 Mohm, no DC current:
the sink mirrors vg3). With CS, CP and the sink's gate, about 1.1 pF, tau is about 11 us at 27 C (D6). Its length does not
move the in-band droop (the line is long at 1 MHz either way); 8.4 mm gave the same k within 0.02 %.} 600 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 300 0 0 {name=RS1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 270 0 1 {name=l23 lab=gs}
C {lab_pin.sym} 640 330 0 1 {name=l24 lab=rs1}
C {sg13g2_pr/rhigh.sym} 720 300 0 0 {name=RS2 w=0.5e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 270 0 1 {name=l25 lab=rs1}
C {lab_pin.sym} 720 330 0 1 {name=l26 lab=rs2}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=RS3 w=0.5e-6 l=180e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l27 lab=rs2}
C {lab_pin.sym} 800 330 0 1 {name=l28 lab=rs3}
C {sg13g2_pr/rhigh.sym} 880 300 0 0 {name=RS4 w=0.5e-6 l=540e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 270 0 1 {name=l29 lab=rs3}
C {lab_pin.sym} 880 330 0 1 {name=l30 lab=rs4}
C {sg13g2_pr/rhigh.sym} 960 300 0 0 {name=RS5 w=0.5e-6 l=1200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 270 0 1 {name=l31 lab=rs4}
C {lab_pin.sym} 960 330 0 1 {name=l32 lab=rs5}
C {sg13g2_pr/rhigh.sym} 1040 300 0 0 {name=RS6 w=0.5e-6 l=1200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 270 0 1 {name=l33 lab=rs5}
C {lab_pin.sym} 1040 330 0 1 {name=l34 lab=vg3}
