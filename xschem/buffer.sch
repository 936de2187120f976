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
N -180 -250 -160 -250 {}
N -160 -250 -140 -250 {}
N -80 -250 -40 -250 {}
N -160 -250 -160 -205 {}
N -160 -145 -160 -100 {}
N 0 -220 0 -100 {}
N 0 -100 0 -30 {}
N 0 -100 140 -100 {}
N 140 -100 140 -30 {}
N 0 -100 -160 -100 {}
N -160 -100 -180 -100 {}
N 40 0 70 0 {}
N 70 0 100 0 {}
N 70 0 70 200 {}
N 0 30 0 60 {}
N 140 30 140 60 {}
N 700 -400 700 -420 {}
N 700 -340 700 -310 {}
N 700 -310 700 -280 {}
N 700 -340 840 -340 {}
N 880 -250 860 -250 {}
N 860 -250 840 -250 {}
N 780 -250 740 -250 {}
N 860 -250 860 -205 {}
N 860 -145 860 -100 {}
N 700 -220 700 -100 {}
N 700 -100 700 -30 {}
N 700 -100 560 -100 {}
N 560 -100 560 -30 {}
N 700 -100 860 -100 {}
N 860 -100 880 -100 {}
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
T {2 mA follower, Nx=3 for a low output impedance at 3f} 60 -240 0 0 0.2 0.2 {}
T {LO LOW-PASS} -200 -520 0 0 0.3 0.3 {}
T {R7 behind the summing load, C3 fed back from lop} -200 -490 0 0 0.2 0.2 {}
T {complex poles near 7 GHz, third harmonic down 12 dB} -200 -470 0 0 0.2 0.2 {}
T {C3 bottom plate on lop} -200 -450 0 0 0.2 0.2 {}
T {0.41 V drop holds V_CE below 1.4 V at the full LO swing} 60 -420 0 0 0.2 0.2 {}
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
C {sg13g2_pr/npn13G2.sym} -20 -250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 0 -370 0 0 {name=R1 w=4u l=2.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/npn13G2.sym} 720 -250 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 700 -370 0 0 {name=R2 w=4u l=2.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} -110 -250 1 0 {name=R7 w=2u l=11.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -160 -175 0 0 {name=C3 model=cap_cmim w=4.46u l=4.46u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 -250 3 1 {name=l27 sig_type=std_logic lab=base_p}
C {sg13g2_pr/rppd.sym} 810 -250 1 0 {name=R8 w=2u l=11.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 860 -175 0 0 {name=C4 model=cap_cmim w=4.46u l=4.46u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -250 3 0 {name=l28 sig_type=std_logic lab=base_n}
