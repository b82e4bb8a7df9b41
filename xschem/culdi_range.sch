v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {culdi_range: degenerated common-source pair with a switched degeneration; the sensor places it twice (A, B).
Both gates are driven in anti-phase from the stage before, each through 4.8 pF of cap_cmim with 2.1 Mohm of rhigh to
vg2 (tau about 10 us at 27 C, design review D6), so the DC level and offset of the stage before never reach this one.
Each source has its own degenerated sink from vr; the degeneration joins the two sources and carries no DC. RD to vdd
on both drains gives outp (in phase with inp) and outn. range = 1 selects fine: MSW puts RSF and RSG across RSW.
G = 1.43 wide and 2.11 fine at tt (corner-by-block table, schematic). vr comes from the constant-gm reference of
culdi_bias, so the sinks' current follows 1/R there; G falls 6 to 7 % at slow_hot, where the amplifier's rsil load
rises 11 %, and the product of the two holds.} -600 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -380 0 0 {name=p3 lab=vr}
C {ipin.sym} -560 -350 0 0 {name=p4 lab=vg2}
C {ipin.sym} -560 -320 0 0 {name=p5 lab=range}
C {ipin.sym} -560 -290 0 0 {name=p6 lab=inp}
C {ipin.sym} -560 -260 0 0 {name=p7 lab=inn}
C {opin.sym} -520 -230 0 0 {name=p8 lab=outp}
C {opin.sym} -520 -200 0 0 {name=p9 lab=outn}
T {CC1, CC2: 40 um x 80 um cap_cmim, 4.81 pF, about 50 x the gate they drive; bottom plate (MINUS) on the gate.
Flat in band: a rhigh chain with tau >= 10 us is an RC line, electrically long at 1 MHz (0.7 mm at 0.5 um), whose gate
end looks like sqrt(j w c/r), about 70 fF at 1 MHz and 7 fF at 100 MHz (half of it conductance), whatever its length:
with 2.4 pF and 1.6 mm the gate kept 1.5 % less at 1 MHz than at 20 MHz (extracted, tt), and stage B the same again.
Twice the capacitance needs half the chain for the same tau; 0.65 mm is only partly long at 1 MHz, and the droop falls
to 0.2 % a stage. Each cap has about 45 fF to substrate (37 fF on the gate's plate, with the chain under it), twice
the 2.4 pF cap's; the cap is a short at the band's top, so all of it loads the node that drives it: 4 to 5 % of the
wide bandwidth (the layout's wider output buses give it back). 7.2 pF would leave 0.07 % a stage, for 5 % more of the bandwidth.} -700 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 0 0 0 {name=CC1 model=cap_cmim w=40e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -600 30 0 1 {name=l2 lab=gp}
C {sg13g2_pr/cap_cmim.sym} -520 0 0 0 {name=CC2 model=cap_cmim w=40e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -30 0 1 {name=l3 lab=inn}
C {lab_pin.sym} -520 30 0 1 {name=l4 lab=gn}
T {RCP1-RCP4, RCN1-RCN4: gate bias from vg2, 0.65 mm of 0.5 um rhigh a gate, 2.11 Mohm (the kit's card: 3.24 kohm/um
at 0.5 um); with CC, tau = 10.1 us at 27 C and 8.1 us at 125 C (D6; rhigh -2300 ppm/K). No DC current flows, so their
mismatch does not matter. Written in segments growing away from the gate (20, 60, 180, 390 um), as layout/culdi_range.tcl
draws them (units of 10, 30, 45 and 65 um): each kit rhigh puts half its capacitance at its ends, so short segments near
the gate model the distributed strip; one 1.6 mm device put 76 fF on the gate, with no droop on the schematic.
Each chain lies under its own cap, its gate end at the cell's outer edge.} -1160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1000 0 0 0 {name=RCP1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -30 0 1 {name=l5 lab=cp1}
C {lab_pin.sym} -1000 30 0 1 {name=l6 lab=gp}
C {sg13g2_pr/rhigh.sym} -920 0 0 0 {name=RCP2 w=0.5e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -920 -30 0 1 {name=l49 lab=cp2}
C {lab_pin.sym} -920 30 0 1 {name=l50 lab=cp1}
C {sg13g2_pr/rhigh.sym} -840 0 0 0 {name=RCP3 w=0.5e-6 l=180e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -840 -30 0 1 {name=l51 lab=cp3}
C {lab_pin.sym} -840 30 0 1 {name=l52 lab=cp2}
C {sg13g2_pr/rhigh.sym} -760 0 0 0 {name=RCP4 w=0.5e-6 l=390e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -760 -30 0 1 {name=l53 lab=vg2}
C {lab_pin.sym} -760 30 0 1 {name=l54 lab=cp3}
C {sg13g2_pr/rhigh.sym} -1000 160 0 0 {name=RCN1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 130 0 1 {name=l7 lab=cn1}
C {lab_pin.sym} -1000 190 0 1 {name=l8 lab=gn}
C {sg13g2_pr/rhigh.sym} -920 160 0 0 {name=RCN2 w=0.5e-6 l=60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -920 130 0 1 {name=l55 lab=cn2}
C {lab_pin.sym} -920 190 0 1 {name=l56 lab=cn1}
C {sg13g2_pr/rhigh.sym} -840 160 0 0 {name=RCN3 w=0.5e-6 l=180e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -840 130 0 1 {name=l57 lab=cn3}
C {lab_pin.sym} -840 190 0 1 {name=l58 lab=cn2}
C {sg13g2_pr/rhigh.sym} -760 160 0 0 {name=RCN4 w=0.5e-6 l=390e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -760 130 0 1 {name=l59 lab=vg2}
C {lab_pin.sym} -760 190 0 1 {name=l60 lab=cn3}
T {MA, MB: 36 um / 0.13 um in 18 fingers of 2 um, 0.75 mA each at tt (21 uA/um, gm/Id about 10): narrow, so the
drain node before them and their own drain carry little gate and junction capacitance (stage A's pole 2.5 to
3.2 GHz over the corners, stage B's with the driver 3.4 to 5.4 GHz)} -300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MA l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l9 lab=outn}
C {lab_pin.sym} -220 100 0 0 {name=l10 lab=gp}
C {lab_pin.sym} -180 130 0 1 {name=l11 lab=sp}
C {lab_pin.sym} -180 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MB l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 80 100 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 120 130 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 120 100 0 1 {name=l16 lab=vss}
T {RD: rsil 1 um x 2 um in series with rppd 4 um x 5.87 um: 421 ohm at tt, 0.32 V of drop at 0.75 mA; mostly rppd
for a small temperature coefficient; no PMOS current-source loads (design review D15). Behind 4.8 pF the gate keeps
about 2 % more of the signal than behind 2.4 pF; the stage's gain is kept as it was by 1.2 % less RD (426 ohm before)
and 3 % more degeneration (RSW, RSF, RSG): RD alone raised the fine linearity error at slow_cold by 0.05 % FS (more
current swing), the degeneration alone cost stage B's sinks 1.6 mV of room at slow_hot (more source swing)} -300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -180 -260 0 0 {name=RD1 w=1e-6 l=2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -180 -230 0 1 {name=l18 lab=hn}
C {sg13g2_pr/rppd.sym} -180 -170 0 0 {name=RE1 w=4e-6 l=5.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -200 0 1 {name=l19 lab=hn}
C {lab_pin.sym} -180 -140 0 1 {name=l20 lab=outn}
C {sg13g2_pr/rsil.sym} 120 -260 0 0 {name=RD2 w=1e-6 l=2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -290 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 -230 0 1 {name=l22 lab=hp}
C {sg13g2_pr/rppd.sym} 120 -170 0 0 {name=RE2 w=4e-6 l=5.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -200 0 1 {name=l23 lab=hp}
C {lab_pin.sym} 120 -140 0 1 {name=l24 lab=outp}
T {RSW: rsil 1 um x 7.72 um in series with rppd 4 um x 2.37 um: 233 ohm at tt between the sources, the wide range's
degeneration (G 1.43); the rsil share trims G's temperature drift (227 ohm behind CC of 2.4 pF, see RD)} 250 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 -260 0 0 {name=RSW w=1e-6 l=7.72e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -290 0 1 {name=l25 lab=sp}
C {lab_pin.sym} 300 -230 0 1 {name=l26 lab=sw}
C {sg13g2_pr/rppd.sym} 300 -170 0 0 {name=RSP w=4e-6 l=2.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -200 0 1 {name=l27 lab=sw}
C {lab_pin.sym} 300 -140 0 1 {name=l28 lab=sn}
T {MSW: 240 um / 0.13 um switch (120 fingers), a few ohm on with the sources near 0.28 V; RSF (rsil 2 um x 6.95 um) in
series with RSG (rppd 8 um x 1.0 um), 70 ohm at tt: the fine range (G 2.11; 62 ohm behind CC of 2.4 pF, see RD)} 250 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MSW l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l29 lab=sp}
C {lab_pin.sym} 380 100 0 0 {name=l30 lab=range}
C {lab_pin.sym} 420 130 0 1 {name=l31 lab=xf}
C {lab_pin.sym} 420 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rsil.sym} 500 100 0 0 {name=RSF w=2e-6 l=6.95e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 1 {name=l33 lab=xf}
C {lab_pin.sym} 500 130 0 1 {name=l34 lab=yf}
C {sg13g2_pr/rppd.sym} 580 100 0 0 {name=RSG w=8e-6 l=1.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 70 0 1 {name=l47 lab=yf}
C {lab_pin.sym} 580 130 0 1 {name=l48 lab=sn}
T {M7, M8: sinks of 80 fingers of 2 um x 0.25 um (five times the vr diode MV of culdi_bias), 0.75 mA each at tt, with
R7, R8 (rsil 2 um x 2 um, 11 ohm): 4.3 x MV's current; wide, so Vdsat stays near 0.14 V and they keep room under the
sources (0.28 V) at the full-scale swing} 600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M7 l=0.25u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l35 lab=sp}
C {lab_pin.sym} 680 0 0 0 {name=l36 lab=vr}
C {lab_pin.sym} 720 30 0 1 {name=l37 lab=t7}
C {lab_pin.sym} 720 0 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rsil.sym} 800 60 0 0 {name=R7 w=2e-6 l=2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 30 0 1 {name=l39 lab=t7}
C {lab_pin.sym} 800 90 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M8 l=0.25u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l41 lab=sn}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=vr}
C {lab_pin.sym} 920 30 0 1 {name=l43 lab=t8}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rsil.sym} 1000 60 0 0 {name=R8 w=2e-6 l=2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 30 0 1 {name=l45 lab=t8}
C {lab_pin.sym} 1000 90 0 1 {name=l46 lab=vss}
