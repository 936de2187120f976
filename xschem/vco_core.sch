v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=tn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=cp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=cn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vtune}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vvar}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=es}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {switching pair, 0.65 mA each} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=tn}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=bn}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=es}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=tn}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=bp}
T {300 fF AC cross coupling} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=tp}
C {lab_pin.sym} 600 30 0 0 {name=l12 sig_type=std_logic lab=bn}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5u l=19.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=bp}
T {10k from the vdd - 0.4 V bias} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=0.5u l=19.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1000 30 0 0 {name=l16 sig_type=std_logic lab=bn}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=ec}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {coupling pair, 0.65 mA each} 30 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 1 {name=l21 sig_type=std_logic lab=tn}
C {lab_pin.sym} 180 300 0 0 {name=l22 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 220 330 0 1 {name=l23 sig_type=std_logic lab=ec}
C {lab_pin.sym} 220 300 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C3 model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l25 sig_type=std_logic lab=cp}
C {lab_pin.sym} 400 330 0 0 {name=l26 sig_type=std_logic lab=xp}
T {DC block from the other core} 430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C4 model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l27 sig_type=std_logic lab=cn}
C {lab_pin.sym} 600 330 0 0 {name=l28 sig_type=std_logic lab=xn}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R3 w=2u l=0.964u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l29 sig_type=std_logic lab=xp}
C {lab_pin.sym} 800 330 0 0 {name=l30 sig_type=std_logic lab=cbp}
T {about 30 deg lag with C5 and the base, so Q lags I} 830 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R4 w=2u l=0.964u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l31 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 330 0 0 {name=l32 sig_type=std_logic lab=cbn}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C5 model=cap_cmim w=6.0u l=6.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l33 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1200 330 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {phase lag C} 1230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C6 model=cap_cmim w=6.0u l=6.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l35 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1400 330 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R5 w=0.5u l=19.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l37 sig_type=std_logic lab=cbias}
C {lab_pin.sym} 1600 330 0 0 {name=l38 sig_type=std_logic lab=cbp}
T {10k from the vdd - 0.25 V bias} 1630 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R6 w=0.5u l=19.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l39 sig_type=std_logic lab=cbias}
C {lab_pin.sym} 1800 330 0 0 {name=l40 sig_type=std_logic lab=cbn}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=es}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=ts}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {13 units, 1.3 mA} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 220 570 0 1 {name=l45 sig_type=std_logic lab=es}
C {lab_pin.sym} 180 600 0 0 {name=l46 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 630 0 1 {name=l47 sig_type=std_logic lab=ts}
C {lab_pin.sym} 220 600 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R7 w=2u l=1.81u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l49 sig_type=std_logic lab=ts}
C {lab_pin.sym} 400 630 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {0.35 V degeneration} 430 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} 620 570 0 1 {name=l51 sig_type=std_logic lab=ec}
C {lab_pin.sym} 580 600 0 0 {name=l52 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 630 0 1 {name=l53 sig_type=std_logic lab=tc}
C {lab_pin.sym} 620 600 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {13 units, 1.3 mA} 630 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 820 570 0 1 {name=l55 sig_type=std_logic lab=ec}
C {lab_pin.sym} 780 600 0 0 {name=l56 sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 630 0 1 {name=l57 sig_type=std_logic lab=tc}
C {lab_pin.sym} 820 600 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R8 w=2u l=1.81u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l59 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1000 630 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {0.35 V degeneration} 1030 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R9 w=0.5u l=4.59u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 930 0 0 {name=l62 sig_type=std_logic lab=cbias}
T {0.25 V at 100 uA, divider top} 30 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=R10 w=0.5u l=2.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l63 sig_type=std_logic lab=cbias}
C {lab_pin.sym} 200 930 0 0 {name=l64 sig_type=std_logic lab=sbias}
T {0.15 V at 100 uA} 230 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R11 w=0.5u l=40.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l65 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 400 930 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {divider foot, so the bases sit at fixed fractions of vdd from the first volt of the ramp} 430 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C7 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l73 sig_type=std_logic lab=cbias}
C {lab_pin.sym} 800 930 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {bias bypass to vdd} 830 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=C8 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l75 sig_type=std_logic lab=sbias}
C {lab_pin.sym} 1000 930 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C9 model=cap_cmim w=43.92u l=43.92u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l77 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 1230 0 0 {name=l78 sig_type=std_logic lab=gp}
T {close to the gate-side C, so power-up leaves the gates near vvar} 30 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=C10 model=cap_cmim w=43.92u l=43.92u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l79 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 1230 0 0 {name=l80 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R12 w=0.5u l=9.46u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l81 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 400 1230 0 0 {name=l82 sig_type=std_logic lab=gp}
T {5k gate bias from vvar} 430 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R13 w=0.5u l=9.46u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l83 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 600 1230 0 0 {name=l84 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_svaricap.sym} 100 1500 0 0 {name=CV1 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {lab_pin.sym} 60 1500 0 0 {name=l85 sig_type=std_logic lab=gn}
C {lab_pin.sym} 100 1470 0 0 {name=l86 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 140 1500 0 1 {name=l87 sig_type=std_logic lab=gp}
C {lab_pin.sym} 100 1530 0 0 {name=l88 sig_type=std_logic lab=vtune}
T {one of ten, own mismatch draw} 130 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_svaricap.sym} 300 1500 0 0 {name=CV2 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {lab_pin.sym} 260 1500 0 0 {name=l89 sig_type=std_logic lab=gn}
C {lab_pin.sym} 300 1470 0 0 {name=l90 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 340 1500 0 1 {name=l91 sig_type=std_logic lab=gp}
C {lab_pin.sym} 300 1530 0 0 {name=l92 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_svaricap.sym} 500 1500 0 0 {name=CV3 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {lab_pin.sym} 460 1500 0 0 {name=l93 sig_type=std_logic lab=gn}
C {lab_pin.sym} 500 1470 0 0 {name=l94 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 540 1500 0 1 {name=l95 sig_type=std_logic lab=gp}
C {lab_pin.sym} 500 1530 0 0 {name=l96 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_svaricap.sym} 700 1500 0 0 {name=CV4 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {lab_pin.sym} 660 1500 0 0 {name=l97 sig_type=std_logic lab=gn}
C {lab_pin.sym} 700 1470 0 0 {name=l98 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 740 1500 0 1 {name=l99 sig_type=std_logic lab=gp}
C {lab_pin.sym} 700 1530 0 0 {name=l100 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_svaricap.sym} 900 1500 0 0 {name=CV5 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {lab_pin.sym} 860 1500 0 0 {name=l101 sig_type=std_logic lab=gn}
C {lab_pin.sym} 900 1470 0 0 {name=l102 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 940 1500 0 1 {name=l103 sig_type=std_logic lab=gp}
C {lab_pin.sym} 900 1530 0 0 {name=l104 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_svaricap.sym} 1100 1500 0 0 {name=CV6 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {lab_pin.sym} 1060 1500 0 0 {name=l105 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1100 1470 0 0 {name=l106 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1140 1500 0 1 {name=l107 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1100 1530 0 0 {name=l108 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_svaricap.sym} 1300 1500 0 0 {name=CV7 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {lab_pin.sym} 1260 1500 0 0 {name=l109 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1300 1470 0 0 {name=l110 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1340 1500 0 1 {name=l111 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1300 1530 0 0 {name=l112 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_svaricap.sym} 1500 1500 0 0 {name=CV8 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {lab_pin.sym} 1460 1500 0 0 {name=l113 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1500 1470 0 0 {name=l114 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1540 1500 0 1 {name=l115 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1500 1530 0 0 {name=l116 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_svaricap.sym} 1700 1500 0 0 {name=CV9 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {lab_pin.sym} 1660 1500 0 0 {name=l117 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1700 1470 0 0 {name=l118 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1740 1500 0 1 {name=l119 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1700 1530 0 0 {name=l120 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_svaricap.sym} 1900 1500 0 0 {name=CV10 model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {lab_pin.sym} 1860 1500 0 0 {name=l121 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1900 1470 0 0 {name=l122 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1940 1500 0 1 {name=l123 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1900 1530 0 0 {name=l124 sig_type=std_logic lab=vtune}
T {Own format: the kit symbol lists its pins out of subckt order.} 100 1580 0 0 0.2 0.2 {}
T {bn is on vtune because the kit substrate diode (vj = 0.1 V) stops transients above 52 C} 100 1610 0 0 0.2 0.2 {}
T {with the well above the substrate. It only loads vtune, so the tank is not affected.} 100 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C12 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l125 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1200 1230 0 0 {name=l126 sig_type=std_logic lab=gnd}
T {balances the power-up step on the gates} 1230 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=C13 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l127 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1400 1230 0 0 {name=l128 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=C11 model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l129 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1800 1230 0 0 {name=l130 sig_type=std_logic lab=tn}
T {tank centring trim} 1830 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l131 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 1830 0 0 {name=l132 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l133 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 1830 0 0 {name=l134 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l135 sig_type=std_logic lab=bp}
C {lab_pin.sym} 400 1830 0 0 {name=l136 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l137 sig_type=std_logic lab=bn}
C {lab_pin.sym} 600 1830 0 0 {name=l138 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l139 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 800 1830 0 0 {name=l140 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1000 1800 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l141 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 1000 1830 0 0 {name=l142 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CP7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l143 sig_type=std_logic lab=es}
C {lab_pin.sym} 1200 1830 0 0 {name=l144 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1400 1800 0 0 {name=CP8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l145 sig_type=std_logic lab=ec}
C {lab_pin.sym} 1400 1830 0 0 {name=l146 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 1800 0 0 {name=CP9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l147 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1600 1830 0 0 {name=l148 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=CP10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l149 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1800 1830 0 0 {name=l150 sig_type=std_logic lab=gnd}
T {estimated wire loads} 0 1860 0 0 0.2 0.2 {}
