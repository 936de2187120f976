v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vbq}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vcas}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vvar}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vb_vco}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vb_buf}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vb_pd}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=iref_i}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=iref_q}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=gnd}
C {lab_pin.sym} 20 -230 0 1 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -200 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -170 0 1 {name=l14 sig_type=std_logic lab=cref}
C {lab_pin.sym} 20 -200 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q0 model=npn13G2 spiceprefix=X Nx=1}
T {diode: Q1 V_CE is one V_BE at any current, ramp included} 40 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l16 sig_type=std_logic lab=cref}
C {lab_pin.sym} -20 -100 0 0 {name=l17 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 -70 0 1 {name=l18 sig_type=std_logic lab=eref}
C {lab_pin.sym} 20 -100 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {100 uA reference} 40 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l20 sig_type=std_logic lab=eref}
C {lab_pin.sym} 20 30 0 0 {name=l21 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=R2 w=0.5u l=6.54u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.35 V degeneration} 60 -15 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -230 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -170 0 0 {name=l23 sig_type=std_logic lab=kick}
C {sg13g2_pr/cap_cmim.sym} -120 -200 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {2 pF kick from the vdd ramp, steered through Q16 so that it leaves the reference loop once vdd is up} -80 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l25 sig_type=std_logic lab=ch_ref}
C {sg13g2_pr/rppd.sym} 220 -300 0 0 {name=Rc_ref w=0.5u l=15.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {V_CE margin at fast_hot} 260 -315 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 1 {name=l26 sig_type=std_logic lab=ch_ref}
C {lab_pin.sym} 180 -200 0 0 {name=l27 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 -170 0 1 {name=l28 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 -200 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Qh_ref model=npn13G2 spiceprefix=X Nx=1}
T {beta helper} 240 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l30 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 -70 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 220 -100 0 0 {name=Rp_ref w=0.5u l=58.11u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {helper bias} 260 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -130 0 0 {name=l32 sig_type=std_logic lab=vref}
C {lab_pin.sym} 300 -70 0 0 {name=l33 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=Cl_ref model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {line decoupling} 340 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l35 sig_type=std_logic lab=ch_vco}
C {sg13g2_pr/rppd.sym} 420 -300 0 0 {name=Rc_vco w=0.5u l=15.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {V_CE margin at fast_hot} 460 -315 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l36 sig_type=std_logic lab=ch_vco}
C {lab_pin.sym} 380 -200 0 0 {name=l37 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 -170 0 1 {name=l38 sig_type=std_logic lab=vb_vco}
C {lab_pin.sym} 420 -200 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Qh_vco model=npn13G2 spiceprefix=X Nx=1}
T {beta helper} 440 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l40 sig_type=std_logic lab=vb_vco}
C {lab_pin.sym} 420 -70 0 0 {name=l41 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 420 -100 0 0 {name=Rp_vco w=0.5u l=58.11u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {helper bias} 460 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -130 0 0 {name=l42 sig_type=std_logic lab=vb_vco}
C {lab_pin.sym} 500 -70 0 0 {name=l43 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=Cl_vco model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {line decoupling} 540 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l45 sig_type=std_logic lab=ch_buf}
C {sg13g2_pr/rppd.sym} 620 -300 0 0 {name=Rc_buf w=0.5u l=15.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {V_CE margin at fast_hot} 660 -315 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 1 {name=l46 sig_type=std_logic lab=ch_buf}
C {lab_pin.sym} 580 -200 0 0 {name=l47 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 -170 0 1 {name=l48 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 620 -200 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Qh_buf model=npn13G2 spiceprefix=X Nx=1}
T {beta helper} 640 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l50 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 620 -70 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 620 -100 0 0 {name=Rp_buf w=0.5u l=58.11u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {helper bias} 660 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -130 0 0 {name=l52 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 700 -70 0 0 {name=l53 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=Cl_buf model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {line decoupling} 740 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l55 sig_type=std_logic lab=ch_pd}
C {sg13g2_pr/rppd.sym} 820 -300 0 0 {name=Rc_pd w=0.5u l=15.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {V_CE margin at fast_hot} 860 -315 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l56 sig_type=std_logic lab=ch_pd}
C {lab_pin.sym} 780 -200 0 0 {name=l57 sig_type=std_logic lab=iref}
C {lab_pin.sym} 820 -170 0 1 {name=l58 sig_type=std_logic lab=vb_pd}
C {lab_pin.sym} 820 -200 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=Qh_pd model=npn13G2 spiceprefix=X Nx=1}
T {beta helper} 840 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 0 {name=l60 sig_type=std_logic lab=vb_pd}
C {lab_pin.sym} 820 -70 0 0 {name=l61 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 820 -100 0 0 {name=Rp_pd w=0.5u l=58.11u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {helper bias} 860 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -130 0 0 {name=l62 sig_type=std_logic lab=vb_pd}
C {lab_pin.sym} 900 -70 0 0 {name=l63 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=Cl_pd model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {line decoupling} 940 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l64 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 200 0 0 {name=l65 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 20 230 0 1 {name=l66 sig_type=std_logic lab=cm}
C {lab_pin.sym} 20 200 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, base on vbq} 40 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l68 sig_type=std_logic lab=cm}
C {lab_pin.sym} -20 300 0 0 {name=l69 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 330 0 1 {name=l70 sig_type=std_logic lab=em}
C {lab_pin.sym} 20 300 0 1 {name=l71 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {mirror of the reference} 40 285 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l72 sig_type=std_logic lab=em}
C {lab_pin.sym} 20 430 0 0 {name=l73 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 20 400 0 0 {name=R4 w=0.5u l=6.54u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 230 0 1 {name=l74 sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 200 0 0 {name=l75 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 170 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=4.35p ps=30.9u pd=30.9u}
T {0.3 V overdrive at 100 uA, small gate charge for a fast start} 240 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 1 {name=l78 sig_type=std_logic lab=di}
C {lab_pin.sym} 380 200 0 0 {name=l79 sig_type=std_logic lab=dp}
C {lab_pin.sym} 420 170 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=4.35p ps=30.9u pd=30.9u}
C {lab_pin.sym} 420 270 0 0 {name=l82 sig_type=std_logic lab=xdi}
C {lab_pin.sym} 420 330 0 0 {name=l83 sig_type=std_logic lab=iref_i}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=R5 w=0.5u l=4.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {takes the drop that would overstress M2} 460 285 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 230 0 1 {name=l84 sig_type=std_logic lab=dq}
C {lab_pin.sym} 580 200 0 0 {name=l85 sig_type=std_logic lab=dp}
C {lab_pin.sym} 620 170 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M3 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=4.35p ps=30.9u pd=30.9u}
C {lab_pin.sym} 620 270 0 0 {name=l88 sig_type=std_logic lab=xdq}
C {lab_pin.sym} 620 330 0 0 {name=l89 sig_type=std_logic lab=iref_q}
C {sg13g2_pr/rppd.sym} 620 300 0 0 {name=R6 w=0.5u l=4.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 130 0 0 {name=l91 sig_type=std_logic lab=di}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=C6 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
T {0.25 pF holds the drain up in the ramp} 540 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 70 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 130 0 0 {name=l93 sig_type=std_logic lab=dq}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=C7 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l95 sig_type=std_logic lab=vcas}
C {sg13g2_pr/rppd.sym} 820 300 0 0 {name=R7 w=2u l=26.97u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {400 uA at tt, 8 ns into the cascode gates} 860 285 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 0 {name=l96 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 820 430 0 0 {name=l97 sig_type=std_logic lab=dn}
C {sg13g2_pr/rppd.sym} 820 400 0 0 {name=R8 w=2u l=7.12u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.38 V at 400 uA} 860 385 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 470 0 1 {name=l98 sig_type=std_logic lab=dn}
C {lab_pin.sym} 780 500 0 0 {name=l99 sig_type=std_logic lab=dn}
C {lab_pin.sym} 820 530 0 1 {name=l100 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 500 0 1 {name=l101 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M5 l=0.13u w=10.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=21.7u pd=21.7u}
T {37.5 uA/um, the cascodes' density} 840 485 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 0 0 {name=l102 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 430 0 0 {name=l103 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 920 400 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l105 sig_type=std_logic lab=vvb}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=R9 w=0.5u l=24.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {vvb = vdd / 2 + one V_BE, 36 uA} 1060 -15 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -210 0 1 {name=l210 sig_type=std_logic lab=vvb}
C {lab_pin.sym} 1000 -180 0 0 {name=l211 sig_type=std_logic lab=vvb}
C {lab_pin.sym} 1040 -150 0 1 {name=l212 sig_type=std_logic lab=vd1}
C {lab_pin.sym} 1040 -180 0 1 {name=l213 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1020 -180 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -210 0 1 {name=l214 sig_type=std_logic lab=vd1}
C {lab_pin.sym} 1100 -180 0 0 {name=l215 sig_type=std_logic lab=vd1}
C {lab_pin.sym} 1140 -150 0 1 {name=l216 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 1140 -180 0 1 {name=l217 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1120 -180 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1240 -210 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -180 0 0 {name=l219 sig_type=std_logic lab=vvb}
C {lab_pin.sym} 1240 -150 0 1 {name=l220 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1240 -180 0 1 {name=l221 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1220 -180 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=5}
T {vvar follower, 200 uA at the diodes' density, so the gate networks settle with the ramp} 1280 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 -110 0 0 {name=l222 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1240 -50 0 0 {name=l223 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1240 -80 0 0 {name=R12 w=0.5u l=12.03u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 70 0 0 {name=l106 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 1020 130 0 0 {name=l107 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1020 100 0 0 {name=R13 w=0.5u l=24.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 70 0 0 {name=l108 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1120 130 0 0 {name=l109 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1120 100 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 230 0 0 {name=l111 sig_type=std_logic lab=vbq}
C {sg13g2_pr/rppd.sym} 1020 200 0 0 {name=R10 w=2u l=12u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {vbq = 0.85 vdd less 200 uA of the reference in 1.3 kOhm, 1.86 V at tt} 1060 185 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 240 0 1 {name=l112 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 1000 270 0 0 {name=l113 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 1040 300 0 1 {name=l200 sig_type=std_logic lab=sbq}
C {lab_pin.sym} 1040 270 0 1 {name=l201 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1020 270 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
T {keeps the sink's V_CE low} 1060 255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 340 0 1 {name=l202 sig_type=std_logic lab=sbq}
C {lab_pin.sym} 1000 370 0 0 {name=l203 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1040 400 0 1 {name=l204 sig_type=std_logic lab=ebq}
C {lab_pin.sym} 1040 370 0 1 {name=l205 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1020 370 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
T {two reference units} 1060 355 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 430 0 0 {name=l206 sig_type=std_logic lab=ebq}
C {lab_pin.sym} 1040 490 0 0 {name=l207 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1040 460 0 0 {name=R11 w=1u l=6.54u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 270 0 0 {name=l114 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 1120 330 0 0 {name=l115 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1120 300 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {quad base decoupling} 1160 285 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l116 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 1220 330 0 0 {name=l117 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1220 300 0 0 {name=C5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l230 sig_type=std_logic lab=di}
C {lab_pin.sym} 400 170 0 0 {name=l231 sig_type=std_logic lab=di}
C {lab_pin.sym} 440 200 0 1 {name=l232 sig_type=std_logic lab=xdi}
C {lab_pin.sym} 440 170 0 1 {name=l233 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 170 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 140 0 1 {name=l240 sig_type=std_logic lab=dq}
C {lab_pin.sym} 600 170 0 0 {name=l241 sig_type=std_logic lab=dq}
C {lab_pin.sym} 640 200 0 1 {name=l242 sig_type=std_logic lab=xdq}
C {lab_pin.sym} 640 170 0 1 {name=l243 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 170 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
T {One V_BE and 2.5 kOhm keep the PMOS V_SD between 0.5 and 1.2 V, and let the kick capacitor settle in 4 ns} 420 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 430 0 0 {name=l250 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 1140 490 0 0 {name=l251 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1140 460 0 0 {name=R15 w=1u l=33.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {holds vbq below the collectors while the reference starts} 1180 445 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -330 0 1 {name=l260 sig_type=std_logic lab=kick}
C {lab_pin.sym} -240 -300 0 0 {name=l261 sig_type=std_logic lab=kick}
C {lab_pin.sym} -200 -270 0 1 {name=l262 sig_type=std_logic lab=iref}
C {lab_pin.sym} -200 -300 0 1 {name=l263 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -220 -300 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -320 -230 0 0 {name=l264 sig_type=std_logic lab=kick}
C {lab_pin.sym} -320 -170 0 0 {name=l265 sig_type=std_logic lab=vvar}
C {sg13g2_pr/rppd.sym} -320 -200 0 0 {name=R14 w=0.5u l=96u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {returns the kick node to vvar, 0.6 V of reverse V_BE on Q16} -280 -215 0 0 0.2 0.2 {}
