v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {culdi_drv: push-pull source follower onto the 50 ohm test pin (pad, bond wire, DC block, 50 ohm).
Ports: vdd vss vg3 inp inn out. inp/inn: anti-phase drains of the range stage (about 600 ohm each).
Gain from the follower gate to the 50 ohm: (gm_f + k*gm_s) / (gm_f + gmb_f + gds + 1/50 ohm), k = CS/(CS + Cgg_sink).
k is set where the square-law error of the sink cancels the follower's own vgs(I) error (best linearity),
which keeps the follower current swing near +-0.5 mA for +-2 mA into the load.} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=vg3}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=inn}
C {opin.sym} -200 -100 0 0 {name=p6 lab=out}
T {follower: W=180u (90 x 2u), l=min: gm about 35 mS at 3.85 mA;
width set by headroom: out sits at 0.54 V (tt), 0.36 V (ss, 1.08 V, -40 C), 0.43 V (ss, 125 C),
enough for the sink's vdsat at the -100 mV peak; wider costs 0.41 fF/um of Cgd on the 600 ohm node} -40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF l=0.13u w=180u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gf}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {sink: N = 148 units of the vg3 diode (w=1u l=0.5u, 25 uA), 74 fingers of 2u
(narrow fingers stay close to the 1u unit: 4u fingers ran 10 % hot);
3.7 to 4.0 mA over corners, inside the 4.0 mA budget} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MS l=0.5u w=148u ng=74 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gs}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {CF 3.75 pF: about 50 x the follower's
gate load, so the gate keeps 97 % of inp;
bottom plate (MINUS) on the driven side} 360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=gf}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=inp}
T {CS 0.73 pF against about 0.55 pF of sink gate:
k near 0.6 sets the sink's share (linearity optimum);
it also keeps inn's load near 0.3 pF} 480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CS model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=gs}
C {lab_pin.sym} 520 30 0 1 {name=l12 lab=inn}
T {follower gate bias: rhigh to vdd, 4.2 Mohm total: tau = 16 us (12 us at 125 C);
gate at vdd gives out the most headroom above the sink; a short first
segment keeps the long strip's plate capacitance off the gate} 600 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 0 0 0 {name=RF1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l13 lab=gf}
C {lab_pin.sym} 640 30 0 1 {name=l14 lab=rf1}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=RF2 w=0.5e-6 l=700e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l15 lab=rf1}
C {lab_pin.sym} 720 30 0 1 {name=l16 lab=rf2}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RF3 w=0.5e-6 l=700e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=rf2}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=vdd}
T {sink gate bias: rhigh from vg3, 11.8 Mohm: with CS + Cgg about 1.2 pF, tau = 14 us (11 us at 125 C);
no DC current, so the sink mirrors vg3 exactly} 880 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=RS1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l19 lab=gs}
C {lab_pin.sym} 900 30 0 1 {name=l20 lab=rs1}
C {sg13g2_pr/rhigh.sym} 980 0 0 0 {name=RS2 w=0.5e-6 l=1970e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -30 0 1 {name=l21 lab=rs1}
C {lab_pin.sym} 980 30 0 1 {name=l22 lab=rs2}
C {sg13g2_pr/rhigh.sym} 1060 0 0 0 {name=RS3 w=0.5e-6 l=1970e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 lab=rs2}
C {lab_pin.sym} 1060 30 0 1 {name=l24 lab=vg3}
