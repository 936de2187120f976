v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -400 0 -420 {}
N 0 -340 0 -310 {}
N 0 -310 0 -280 {}
N 0 -340 -140 -340 {}
N -40 -250 -180 -250 {}
N 0 -220 0 -100 {}
N 0 -100 0 -30 {}
N 0 -100 140 -100 {}
N 140 -100 140 -30 {}
N 0 -100 -180 -100 {}
N 40 0 70 0 {}
N 70 0 100 0 {}
N 70 0 70 200 {}
N 0 30 0 60 {}
N 140 30 140 60 {}
N 700 -400 700 -420 {}
N 700 -340 700 -310 {}
N 700 -310 700 -280 {}
N 700 -340 840 -340 {}
N 740 -250 880 -250 {}
N 700 -220 700 -100 {}
N 700 -100 700 -30 {}
N 700 -100 560 -100 {}
N 560 -100 560 -30 {}
N 700 -100 880 -100 {}
N 660 0 630 0 {}
N 630 0 600 0 {}
N 630 0 630 200 {}
N 700 30 700 60 {}
N 560 30 560 60 {}
N 0 -420 700 -420 {}
N -200 -420 0 -420 {}
N 70 0 70 200 {}
N 70 200 350 200 {}
N 350 200 630 200 {}
N 350 200 350 260 {}
N -200 260 -140 260 {}
T {OUTPUT BUFFER} -200 -560 0 0 0.4 0.4 {}
T {2 mA follower, Nx=2 keeps V_BE low at cold} 60 -240 0 0 0.2 0.2 {}
T {0.32 V drop holds V_CE below 1.4 V at cold} 60 -420 0 0 0.2 0.2 {}
T {2 pF collector bypass} -330 -230 0 0 0.2 0.2 {}
T {two 1 mA tails, 10 units each} 190 -40 0 0 0.2 0.2 {}
T {350 Ohm, 3.5k/10} 190 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -180 -250 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 880 -250 0 1 {name=p15 lab=inn}
C {devices/opin.sym} -180 -100 0 1 {name=p5 lab=lop}
C {devices/opin.sym} 880 -100 0 0 {name=p16 lab=lon}
C {devices/ipin.sym} 350 260 3 0 {name=p24 lab=vb}
C {devices/iopin.sym} -200 -420 0 1 {name=p23 lab=vdd}
C {devices/iopin.sym} -200 260 0 1 {name=p25 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -20 -250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 0 -370 0 0 {name=R1 w=4u l=2.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -140 -310 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -280 0 0 {name=l1 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l3 sig_type=std_logic lab=collector_p}
C {sg13g2_pr/npn13G2.sym} 20 0 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 0 0 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 90 0 0 {name=R3 w=2u l=2.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 90 0 0 {name=R4 w=2u l=2.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 60 0 0 {name=l8 sig_type=std_logic lab=tail_p1}
C {devices/lab_pin.sym} 140 60 0 1 {name=l9 sig_type=std_logic lab=tail_p2}
C {devices/lab_pin.sym} 0 120 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 140 120 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 720 -250 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 700 -370 0 0 {name=R2 w=4u l=2.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 840 -310 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -280 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 700 -250 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 700 -310 0 0 {name=l14 sig_type=std_logic lab=collector_n}
C {sg13g2_pr/npn13G2.sym} 680 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 580 0 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 700 0 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 560 0 0 0 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 700 90 0 0 {name=R5 w=2u l=2.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 90 0 0 {name=R6 w=2u l=2.42u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 60 0 1 {name=l19 sig_type=std_logic lab=tail_n1}
C {devices/lab_pin.sym} 560 60 0 0 {name=l20 sig_type=std_logic lab=tail_n2}
C {devices/lab_pin.sym} 700 120 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 560 120 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -140 260 0 1 {name=l26 sig_type=std_logic lab=gnd}
