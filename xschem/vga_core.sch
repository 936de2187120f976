v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 60 {}
N 20 60 80 60 {}
N 80 60 140 60 {}
N 140 60 140 30 {}
N 20 0 80 0 {}
N 80 0 140 0 {}
N 80 60 80 260 {}
N 340 30 340 60 {}
N 340 60 400 60 {}
N 400 60 460 60 {}
N 460 60 460 30 {}
N 340 0 400 0 {}
N 400 0 460 0 {}
N 400 60 400 260 {}
N 20 -30 20 -100 {}
N 340 -30 340 -100 {}
N 140 -30 140 -70 {}
N 460 -30 460 -70 {}
N 180 0 240 0 {}
N 240 0 300 0 {}
N -20 0 -60 0 {}
N -60 0 -60 120 {}
N -60 120 540 120 {}
N 540 120 540 0 {}
N 540 0 500 0 {}
N 860 30 860 60 {}
N 860 60 920 60 {}
N 920 60 980 60 {}
N 980 60 980 30 {}
N 860 0 920 0 {}
N 920 0 980 0 {}
N 920 60 920 260 {}
N 1180 30 1180 60 {}
N 1180 60 1240 60 {}
N 1240 60 1300 60 {}
N 1300 60 1300 30 {}
N 1180 0 1240 0 {}
N 1240 0 1300 0 {}
N 1240 60 1240 260 {}
N 860 -30 860 -100 {}
N 1180 -30 1180 -100 {}
N 980 -30 980 -70 {}
N 1300 -30 1300 -70 {}
N 1020 0 1080 0 {}
N 1080 0 1140 0 {}
N 820 0 780 0 {}
N 780 0 780 120 {}
N 780 120 1380 120 {}
N 1380 120 1380 0 {}
N 1380 0 1340 0 {}
N 20 -100 340 -100 {}
N 340 -100 600 -100 {}
N 600 -100 860 -100 {}
N 860 -100 1180 -100 {}
N 1180 -100 1560 -100 {}
N 140 -70 460 -70 {}
N 460 -70 700 -70 {}
N 700 -70 980 -70 {}
N 980 -70 1300 -70 {}
N 1300 -70 1560 -70 {}
N 600 -140 600 -100 {}
N 700 -140 700 -70 {}
N 600 -200 600 -230 {}
N 700 -200 700 -230 {}
N -900 -230 600 -230 {}
N 600 -230 700 -230 {}
N -900 340 -830 340 {}
N -770 340 -610 340 {}
N -610 340 -540 340 {}
N -540 280 -360 280 {}
N -900 490 -830 490 {}
N -770 490 -610 490 {}
N -610 490 -540 490 {}
N -540 430 -360 430 {}
N -900 640 -830 640 {}
N -770 640 -610 640 {}
N -610 640 -540 640 {}
N -540 580 -360 580 {}
N -900 790 -830 790 {}
N -770 790 -610 790 {}
N -610 790 -540 790 {}
N -540 730 -360 730 {}
N -360 280 -360 430 {}
N -360 430 -360 580 {}
N -360 580 -360 730 {}
N -360 730 -360 840 {}
N -900 -170 -840 -170 {}
T {275 Ohm loads, 2.2 mA a side} 560 -330 0 0 0.2 0.2 {}
T {at the LO port at slow_cold} 560 -310 0 0 0.2 0.2 {}
T {150 fF, about 10x the base node} -900 230 0 0 0.2 0.2 {}
T {base bias from vbq, about 5 kOhm} -900 255 0 0 0.2 0.2 {}
T {VGA CORE} -900 -400 0 0 0.5 0.5 {}
T {LO INPUT COUPLING} -900 180 0 0 0.3 0.3 {}
T {I QUAD} 160 -200 0 0 0.4 0.4 {}
T {Q QUAD} 1000 -200 0 0 0.4 0.4 {}
T {Nx=1 for least emitter capacitance} 100 330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 340 0 0 {name=p16 lab=ip}
C {devices/ipin.sym} -900 490 0 0 {name=p18 lab=in}
C {devices/ipin.sym} -900 640 0 0 {name=p20 lab=qp}
C {devices/ipin.sym} -900 790 0 0 {name=p22 lab=qn}
C {devices/ipin.sym} 80 260 3 0 {name=p2 lab=ei1}
C {devices/ipin.sym} 400 260 3 0 {name=p4 lab=ei2}
C {devices/ipin.sym} 920 260 3 0 {name=p8 lab=eq1}
C {devices/ipin.sym} 1240 260 3 0 {name=p10 lab=eq2}
C {devices/ipin.sym} -360 840 3 0 {name=p24 lab=vbq}
C {devices/opin.sym} 1560 -70 0 0 {name=p13 lab=outp}
C {devices/opin.sym} 1560 -100 0 0 {name=p14 lab=outn}
C {devices/iopin.sym} -900 -230 0 1 {name=p15 lab=vdd}
C {devices/iopin.sym} -900 -170 0 1 {name=p25 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 160 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 0 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 0 0 1 {name=l1 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 400 0 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=bin}
C {devices/lab_pin.sym} -60 0 0 0 {name=l6 sig_type=std_logic lab=bip}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1160 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1320 0 0 1 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l11 sig_type=std_logic lab=bqn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 sig_type=std_logic lab=bqp}
C {sg13g2_pr/rppd.sym} 600 -170 0 0 {name=R2 w=2u l=1.85u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -170 0 0 {name=R1 w=2u l=1.85u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -800 340 3 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -540 310 0 0 {name=R3 w=0.5u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -610 340 0 1 {name=l17 sig_type=std_logic lab=bip}
C {sg13g2_pr/cap_cmim.sym} -800 490 3 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -540 460 0 0 {name=R4 w=0.5u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -610 490 0 1 {name=l19 sig_type=std_logic lab=bin}
C {sg13g2_pr/cap_cmim.sym} -800 640 3 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -540 610 0 0 {name=R5 w=0.5u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -610 640 0 1 {name=l21 sig_type=std_logic lab=bqp}
C {sg13g2_pr/cap_cmim.sym} -800 790 3 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -540 760 0 0 {name=R6 w=0.5u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -610 790 0 1 {name=l23 sig_type=std_logic lab=bqn}
C {devices/lab_pin.sym} -840 -170 0 1 {name=l26 sig_type=std_logic lab=gnd}
