v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -700 0 -660 {}
N 0 -660 0 -530 {}
N 0 -530 0 -400 {}
N 0 -400 0 -290 {}
N 0 -290 0 -160 {}
N 0 -160 0 -130 {}
N 900 -700 900 -600 {}
N 900 -600 900 -530 {}
N 900 -530 900 -400 {}
N 900 -400 900 -260 {}
N 900 -260 900 -160 {}
N 900 -160 900 -130 {}
N 40 -100 120 -100 {}
N 120 -100 200 -100 {}
N 200 -100 330 -100 {}
N 330 -100 400 -100 {}
N 400 -100 400 -170 {}
N 860 -100 780 -100 {}
N 780 -100 700 -100 {}
N 700 -100 570 -100 {}
N 570 -100 500 -100 {}
N 500 -100 500 -170 {}
N 400 -230 400 -260 {}
N 400 -260 900 -260 {}
N 500 -230 500 -290 {}
N 500 -290 0 -290 {}
N 200 -40 450 -40 {}
N 450 -40 700 -40 {}
N 0 -10 0 0 {}
N 0 0 450 0 {}
N 450 0 900 0 {}
N 900 0 900 -10 {}
N -180 -130 -180 -160 {}
N -180 -160 0 -160 {}
N 1080 -130 1080 -160 {}
N 1080 -160 900 -160 {}
N -180 -10 -180 40 {}
N -180 40 960 40 {}
N 960 40 1080 40 {}
N 1080 40 1080 -10 {}
N -740 -220 -640 -220 {}
N -640 -100 -550 -100 {}
N -550 -100 -470 -100 {}
N -470 -100 -380 -100 {}
N -380 -100 -270 -100 {}
N -270 -100 -220 -100 {}
N 1640 -220 1540 -220 {}
N 1540 -100 1450 -100 {}
N 1450 -100 1370 -100 {}
N 1370 -100 1280 -100 {}
N 1280 -100 1170 -100 {}
N 1170 -100 1120 -100 {}
N 450 0 450 80 {}
N 450 80 450 100 {}
N 450 100 450 120 {}
N 610 120 610 100 {}
N 610 100 450 100 {}
N 490 150 530 150 {}
N 530 150 570 150 {}
N 530 150 530 320 {}
N 450 180 450 210 {}
N 450 210 610 210 {}
N 610 210 610 180 {}
N -180 40 -180 100 {}
N -180 100 -180 120 {}
N -20 120 -20 100 {}
N -20 100 -180 100 {}
N -140 150 -100 150 {}
N -100 150 -60 150 {}
N -100 150 -100 320 {}
N -180 180 -180 210 {}
N -180 210 -20 210 {}
N -20 210 -20 180 {}
N -100 320 250 320 {}
N 250 320 530 320 {}
N 250 320 250 380 {}
N 1160 100 1160 130 {}
N 1160 190 1160 220 {}
N 1160 220 1160 250 {}
N 1160 310 1160 340 {}
N 1160 340 1160 370 {}
N 1160 190 1300 190 {}
N 1160 310 1380 310 {}
N 1300 130 1300 100 {}
N 1300 100 1160 100 {}
N 1380 250 1380 100 {}
N 1380 100 1300 100 {}
N -760 -720 -700 -720 {}
N -760 -680 -700 -680 {}
N 20 530 20 500 {}
N -20 560 -60 560 {}
N 20 590 20 620 {}
N 320 530 320 500 {}
N 280 560 240 560 {}
N 320 590 320 620 {}
N 620 530 620 500 {}
N 580 560 540 560 {}
N 620 590 620 620 {}
N 920 530 920 500 {}
N 880 560 840 560 {}
N 920 590 920 620 {}
T {QUADRATURE VCO CORE} -760 -840 0 0 0.5 0.5 {}
T {TANK} 60 -760 0 0 0.3 0.3 {}
T {Q1, Q2: switching pair, 0.7 mA each. Nx = 6 a side for less base resistance noise, as two Nx = 3 halves in a cross} 1700 -300 0 0 0.2 0.2 {}
T {RE1, RE2: 35 Ohm, gm Re = 0.9. Cuts the pair's shot and base noise by 3.6x and keeps the loop gain near 2} 1700 -275 0 0 0.2 0.2 {}
T {C1, C2: 300 fF AC cross coupling} 1700 -250 0 0 0.2 0.2 {}
T {R1, R2: 10k from the vdd - 0.4 V bias} 1700 -225 0 0 0.2 0.2 {}
T {Q3, Q4: coupling pair, 0.7 mA each (coupling ratio 1), two Nx = 1 halves a side in a cross. At a ratio of} 1700 -200 0 0 0.2 0.2 {}
T {0.3 the quadrature error of the mismatch run reached 9 deg, and at 0.8 it was 3.1 to 3.6 deg. Driven from the other core} 1700 -175 0 0 0.2 0.2 {}
T {RE3, RE4: 74 Ohm, gm Re = 2, so R3 and R4 are heard less. 2.7 um wide at the PCell's shortest rppd, 0.5 um} 1700 -150 0 0 0.2 0.2 {}
T {C3, C4: DC block from the other core} 1700 -125 0 0 0.2 0.2 {}
T {R3, R4: about 30 deg lag with C5 and the base, so Q lags I} 1700 -100 0 0 0.2 0.2 {}
T {C5, C6: phase lag C.  R5, R6: 10k from the vdd - 0.25 V bias} 1700 -75 0 0 0.2 0.2 {}
T {14 units, 1.4 mA} 680 140 0 0 0.2 0.2 {}
T {14 units, 1.4 mA} -330 140 0 0 0.2 0.2 {}
T {0.35 V degeneration} 680 240 0 0 0.2 0.2 {}
T {0.35 V degeneration} -330 240 0 0 0.2 0.2 {}
T {R9: 0.25 V at 100 uA, divider top} 1700 150 0 0 0.2 0.2 {}
T {R10: 0.15 V at 100 uA} 1700 175 0 0 0.2 0.2 {}
T {R11: divider foot, so the bases sit at fixed fractions of vdd} 1700 200 0 0 0.2 0.2 {}
T {from the first volt of the ramp} 1700 225 0 0 0.2 0.2 {}
T {C7, C8: bias bypass to vdd} 1700 250 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -700 3 0 {name=p1 lab=tp}
C {devices/iopin.sym} 900 -700 3 0 {name=p2 lab=tn}
C {devices/ipin.sym} -740 -220 0 0 {name=p27 lab=cp}
C {devices/ipin.sym} 1640 -220 0 1 {name=p33 lab=cn}
C {devices/ipin.sym} 250 380 3 0 {name=p47 lab=vb}
C {devices/iopin.sym} -760 -720 0 1 {name=p52 lab=vdd}
C {devices/iopin.sym} -760 -680 0 1 {name=p54 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 20 -100 0 1 {name=Q1A model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 880 -100 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C1 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C2 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 330 -100 0 0 {name=l14 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 570 -100 0 1 {name=l15 sig_type=std_logic lab=bn}
C {sg13g2_pr/rppd.sym} 200 -70 2 0 {name=R1 w=0.5u l=19.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -70 2 0 {name=R2 w=0.5u l=19.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 -40 0 1 {name=l16 sig_type=std_logic lab=sbias}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 0 0 0 0 {name=l21 sig_type=std_logic lab=es}
C {sg13g2_pr/npn13G2.sym} -200 -100 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1100 -100 0 1 {name=Q4A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l26 sig_type=std_logic lab=ec}
C {sg13g2_pr/cap_cmim.sym} -640 -190 0 0 {name=C3 model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -640 -130 0 0 {name=R3 w=2u l=0.965u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -640 -160 0 0 {name=l28 sig_type=std_logic lab=xp}
C {sg13g2_pr/cap_cmim.sym} -550 -70 0 0 {name=C5 model=cap_cmim w=6.0u l=6.0u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -550 -40 0 0 {name=l29 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} -380 -70 2 0 {name=R5 w=0.5u l=19.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -380 -40 0 0 {name=l31 sig_type=std_logic lab=cbias}
C {devices/lab_pin.sym} -270 -100 0 0 {name=l32 sig_type=std_logic lab=cbp}
C {sg13g2_pr/cap_cmim.sym} 1540 -190 0 0 {name=C4 model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1540 -130 0 0 {name=R4 w=2u l=0.965u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1540 -160 0 1 {name=l34 sig_type=std_logic lab=xn}
C {sg13g2_pr/cap_cmim.sym} 1450 -70 0 0 {name=C6 model=cap_cmim w=6.0u l=6.0u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -40 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1280 -70 2 0 {name=R6 w=0.5u l=19.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l37 sig_type=std_logic lab=cbias}
C {devices/lab_pin.sym} 1170 -100 0 1 {name=l38 sig_type=std_logic lab=cbn}
C {sg13g2_pr/npn13G2.sym} 470 150 0 1 {name=Q5 model=npn13G2 spiceprefix=X Nx=7}
C {sg13g2_pr/npn13G2.sym} 590 150 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=7}
C {devices/lab_pin.sym} 450 150 0 0 {name=l39 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 610 150 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 450 240 0 0 {name=R7 w=2u l=1.655u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 270 0 0 {name=l41 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 450 210 0 0 {name=l42 sig_type=std_logic lab=ts}
C {sg13g2_pr/npn13G2.sym} -160 150 0 1 {name=Q7 model=npn13G2 spiceprefix=X Nx=7}
C {sg13g2_pr/npn13G2.sym} -40 150 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=7}
C {devices/lab_pin.sym} -180 150 0 0 {name=l43 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -20 150 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} -180 240 0 0 {name=R8 w=2u l=1.655u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -180 270 0 0 {name=l45 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -180 210 0 0 {name=l46 sig_type=std_logic lab=tc}
C {sg13g2_pr/rppd.sym} 1160 160 0 0 {name=R9 w=0.5u l=4.59u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 280 0 0 {name=R10 w=0.5u l=2.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 400 0 0 {name=R11 w=0.5u l=40.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1160 220 0 0 {name=l50 sig_type=std_logic lab=cbias}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l51 sig_type=std_logic lab=sbias}
C {sg13g2_pr/cap_cmim.sym} 1300 160 2 0 {name=C7 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 280 2 0 {name=C8 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -720 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -680 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 0 -40 0 0 {name=RE1 w=2u l=8.71u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 900 -40 0 0 {name=RE2 w=2u l=8.71u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -180 -40 0 0 {name=RE3 w=2.7u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1080 -40 0 0 {name=RE4 w=2.7u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l56 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l57 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l58 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 1080 -70 0 1 {name=l59 sig_type=std_logic lab=e4}
T {QUAD HALVES: the second device of each pair, placed across the cross from the first} -60 440 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 560 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 20 500 0 1 {name=lq0c sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -60 560 0 0 {name=lq0b sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 20 620 0 1 {name=lq0e sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 20 560 0 1 {name=lq0s sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 560 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 320 500 0 1 {name=lq1c sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 240 560 0 0 {name=lq1b sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 320 620 0 1 {name=lq1e sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 320 560 0 1 {name=lq1s sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 560 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 500 0 1 {name=lq2c sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 540 560 0 0 {name=lq2b sig_type=std_logic lab=cbp}
C {devices/lab_pin.sym} 620 620 0 1 {name=lq2e sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 620 560 0 1 {name=lq2s sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 560 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 500 0 1 {name=lq3c sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 840 560 0 0 {name=lq3b sig_type=std_logic lab=cbn}
C {devices/lab_pin.sym} 920 620 0 1 {name=lq3e sig_type=std_logic lab=e4}
C {devices/lab_pin.sym} 920 560 0 1 {name=lq3s sig_type=std_logic lab=gnd}
