v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=in}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=qp}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=qn}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=ei1}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=ei2}
C {devices/ipin.sym} -600 -160 0 0 {name=p7 lab=eq1}
C {devices/ipin.sym} -600 -120 0 0 {name=p8 lab=eq2}
C {devices/ipin.sym} -600 -80 0 0 {name=p9 lab=vbq}
C {devices/opin.sym} -600 -40 0 0 {name=p10 lab=outp}
C {devices/opin.sym} -600 0 0 0 {name=p11 lab=outn}
C {devices/iopin.sym} -600 40 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 80 0 0 {name=p13 lab=gnd}
T {VGA CORE} -600 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=2u l=1.85u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l15 sig_type=std_logic lab=outp}
T {275 Ohm load, 1.9 mA a side, sized for 0.3 V at the LO port at slow_cold} 20 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=2u l=1.85u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l17 sig_type=std_logic lab=outn}
T {275 Ohm load, 1.9 mA a side, sized for 0.3 V at the LO port at slow_cold} 320 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l19 sig_type=std_logic lab=bip}
C {devices/lab_pin.sym} 20 30 0 0 {name=l20 sig_type=std_logic lab=ei1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l21 sig_type=std_logic lab=gnd}
T {I quad, Nx=1 for least emitter capacitance} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l23 sig_type=std_logic lab=bin}
C {devices/lab_pin.sym} 320 30 0 0 {name=l24 sig_type=std_logic lab=ei1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l25 sig_type=std_logic lab=gnd}
T {I quad, Nx=1 for least emitter capacitance} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=bip}
C {devices/lab_pin.sym} 620 30 0 0 {name=l28 sig_type=std_logic lab=ei2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l29 sig_type=std_logic lab=gnd}
T {I quad, Nx=1 for least emitter capacitance} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l31 sig_type=std_logic lab=bin}
C {devices/lab_pin.sym} 920 30 0 0 {name=l32 sig_type=std_logic lab=ei2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l33 sig_type=std_logic lab=gnd}
T {I quad, Nx=1 for least emitter capacitance} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l35 sig_type=std_logic lab=bqp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l36 sig_type=std_logic lab=eq1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l37 sig_type=std_logic lab=gnd}
T {Q quad, Nx=1 for least emitter capacitance} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l39 sig_type=std_logic lab=bqn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l40 sig_type=std_logic lab=eq1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l41 sig_type=std_logic lab=gnd}
T {Q quad, Nx=1 for least emitter capacitance} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l43 sig_type=std_logic lab=bqp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l44 sig_type=std_logic lab=eq2}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l45 sig_type=std_logic lab=gnd}
T {Q quad, Nx=1 for least emitter capacitance} 1840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l46 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l47 sig_type=std_logic lab=bqn}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l48 sig_type=std_logic lab=eq2}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l49 sig_type=std_logic lab=gnd}
T {Q quad, Nx=1 for least emitter capacitance} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l50 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 0 330 0 0 {name=l51 sig_type=std_logic lab=bip}
T {150 fF, about 10x the base node} 20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 300 0 0 {name=R3 w=0.5u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 270 0 0 {name=l52 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 150 330 0 0 {name=l53 sig_type=std_logic lab=bip}
T {base bias, about 5 kOhm} 170 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l54 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 300 330 0 0 {name=l55 sig_type=std_logic lab=bin}
T {150 fF, about 10x the base node} 320 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 300 0 0 {name=R4 w=0.5u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 270 0 0 {name=l56 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 450 330 0 0 {name=l57 sig_type=std_logic lab=bin}
T {base bias, about 5 kOhm} 470 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l58 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 600 330 0 0 {name=l59 sig_type=std_logic lab=bqp}
T {150 fF, about 10x the base node} 620 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 300 0 0 {name=R5 w=0.5u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 750 270 0 0 {name=l60 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 750 330 0 0 {name=l61 sig_type=std_logic lab=bqp}
T {base bias, about 5 kOhm} 770 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l62 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 900 330 0 0 {name=l63 sig_type=std_logic lab=bqn}
T {150 fF, about 10x the base node} 920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 300 0 0 {name=R6 w=0.5u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1050 270 0 0 {name=l64 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 1050 330 0 0 {name=l65 sig_type=std_logic lab=bqn}
T {base bias, about 5 kOhm} 1070 250 0 0 0.2 0.2 {}
