v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=rfp}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=rfn}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=lop}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=lon}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=vb}
C {devices/ipin.sym} -600 -160 0 0 {name=p7 lab=vbq}
C {devices/ipin.sym} -600 -120 0 0 {name=p8 lab=vcas}
C {devices/opin.sym} -600 -80 0 0 {name=p9 lab=outp}
C {devices/opin.sym} -600 -40 0 0 {name=p10 lab=outn}
C {devices/iopin.sym} -600 0 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 40 0 0 {name=p12 lab=vlogic}
C {devices/iopin.sym} -600 80 0 0 {name=p13 lab=gnd}
T {SELF-TEST MIXER} -600 -520 0 0 0.4 0.4 {}
T {vb and vlogic are not used inside, the tail reference runs from en} -600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gate_p}
T {30 fF coupling, attenuates into the pair} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=gate_n}
T {30 fF coupling, attenuates into the pair} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5u l=38.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=vcas}
T {20k gate bias from vcas} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.5u l=38.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=vcas}
T {20k gate bias from vcas} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {input pair, 0.5 mA a side} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {input pair, 0.5 mA a side} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R3 w=1u l=1.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l17 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 300 330 0 0 {name=l18 sig_type=std_logic lab=source_n}
T {500 Ohm degeneration keeps the input linear} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M3 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=21.4u pd=21.4u}
C {devices/lab_pin.sym} 620 270 0 0 {name=l19 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 580 300 0 0 {name=l20 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 620 330 0 0 {name=l21 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {tail, 10x reference} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M4 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=21.4u pd=21.4u}
C {devices/lab_pin.sym} 920 270 0 0 {name=l23 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 880 300 0 0 {name=l24 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 920 330 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 920 300 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {tail, 10x reference} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l27 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l28 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l29 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {50 uA reference} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4 w=0.5u l=23u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l31 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 0 630 0 0 {name=l32 sig_type=std_logic lab=tail_bias}
T {12k from en sets the reference, so the mixer draws nothing with en low} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l33 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 300 630 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {1 pF ramps the current over about 10 ns, slower than the 1.3 ns output filter} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=21.4u pd=21.4u}
C {devices/lab_pin.sym} 620 570 0 0 {name=l35 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 580 600 0 0 {name=l36 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 620 630 0 0 {name=l37 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 620 600 0 0 {name=l38 sig_type=std_logic lab=drain_p}
T {cascode at vcas, body on source} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=21.4u pd=21.4u}
C {devices/lab_pin.sym} 920 570 0 0 {name=l39 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} 880 600 0 0 {name=l40 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 920 630 0 0 {name=l41 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 920 600 0 0 {name=l42 sig_type=std_logic lab=drain_n}
T {cascode at vcas, body on source} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C4 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l43 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l44 sig_type=std_logic lab=base_p}
T {120 fF coupling from the VCO} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C5 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l45 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 0 930 0 0 {name=l46 sig_type=std_logic lab=base_n}
T {120 fF coupling from the VCO} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R5 w=0.5u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l47 sig_type=std_logic lab=base_p}
C {devices/lab_pin.sym} 300 930 0 0 {name=l48 sig_type=std_logic lab=vbq}
T {10k base bias from vbq} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R6 w=0.5u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l49 sig_type=std_logic lab=base_n}
C {devices/lab_pin.sym} 600 930 0 0 {name=l50 sig_type=std_logic lab=vbq}
T {10k base bias from vbq} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 900 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 870 0 0 {name=l51 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 900 0 0 {name=l52 sig_type=std_logic lab=base_p}
C {devices/lab_pin.sym} 920 930 0 0 {name=l53 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 920 900 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {quad, 0.5 mA a pair} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l55 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l56 sig_type=std_logic lab=base_n}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l57 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l58 sig_type=std_logic lab=gnd}
T {quad, 0.5 mA a pair} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l59 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l60 sig_type=std_logic lab=base_p}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l61 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {quad, 0.5 mA a pair} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l64 sig_type=std_logic lab=base_n}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l65 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {quad, 0.5 mA a pair} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l69 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l70 sig_type=std_logic lab=gnd}
T {shared diode tracks the quad V_BE, so quad V_CE stays near 0.75 V less the load drop at any current} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=R7 w=2u l=2.96u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l71 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l72 sig_type=std_logic lab=outp}
T {420 Ohm load, 0.1 V differential at 1 mA} 940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R8 w=2u l=2.96u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l73 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l74 sig_type=std_logic lab=outn}
T {420 Ohm load, 0.1 V differential at 1 mA} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C6 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l75 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l76 sig_type=std_logic lab=gnd}
T {1 pF filter, 1.3 ns with the pad} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=C7 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l77 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l78 sig_type=std_logic lab=gnd}
T {1 pF filter, 1.3 ns with the pad} 340 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=C8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l79 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {1 pF holds vcas against Cgd kicks} 640 1430 0 0 0.2 0.2 {}
