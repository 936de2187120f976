v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -320 0 0 {name=p3 lab=lop}
C {devices/opin.sym} -600 -280 0 0 {name=p4 lab=lon}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=vb}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=gnd}
T {OUTPUT BUFFER} -600 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=collector_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {2 mA follower, Nx=2 keeps V_BE low at cold} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=collector_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {2 mA follower} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=4u l=2.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=collector_p}
T {0.32 V drop holds V_CE below 1.4 V at cold} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=4u l=2.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=collector_n}
T {0.32 V collector drop} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=collector_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {2 pF collector bypass} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l15 sig_type=std_logic lab=collector_n}
C {devices/lab_pin.sym} 0 330 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {2 pF collector bypass} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 320 270 0 0 {name=l17 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 280 300 0 0 {name=l18 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 320 330 0 0 {name=l19 sig_type=std_logic lab=tail_p1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {10 units, 1 mA} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 620 270 0 0 {name=l21 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 620 330 0 0 {name=l23 sig_type=std_logic lab=tail_p2}
C {devices/lab_pin.sym} 620 300 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {10 units, 1 mA} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 920 270 0 0 {name=l25 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 880 300 0 0 {name=l26 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 920 330 0 0 {name=l27 sig_type=std_logic lab=tail_n1}
C {devices/lab_pin.sym} 920 300 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {10 units, 1 mA} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l31 sig_type=std_logic lab=tail_n2}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {10 units, 1 mA} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=2u l=2.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l33 sig_type=std_logic lab=tail_p1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {350 Ohm, 3.5k/10} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R4 w=2u l=2.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l35 sig_type=std_logic lab=tail_p2}
C {devices/lab_pin.sym} 300 630 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {350 Ohm, 3.5k/10} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R5 w=2u l=2.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l37 sig_type=std_logic lab=tail_n1}
C {devices/lab_pin.sym} 600 630 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {350 Ohm, 3.5k/10} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R6 w=2u l=2.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l39 sig_type=std_logic lab=tail_n2}
C {devices/lab_pin.sym} 900 630 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {350 Ohm, 3.5k/10} 940 530 0 0 0.2 0.2 {}
