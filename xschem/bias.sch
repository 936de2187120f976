v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -390 -120 -380 {}
N -120 -380 -120 -360 {}
N -120 -360 -120 -350 {}
N 0 -230 0 -260 {}
N 0 -260 -40 -260 {}
N -40 -260 -40 -200 {}
N -120 -290 -120 -260 {}
N -120 -260 -40 -260 {}
N -120 -260 -420 -260 {}
N 0 -170 0 -150 {}
N 0 -150 0 -130 {}
N 0 -70 0 -40 {}
N 0 20 0 120 {}
N 0 -260 60 -260 {}
N 60 -260 60 -220 {}
N 60 -220 200 -220 {}
N 200 -220 500 -220 {}
N 500 -220 800 -220 {}
N 800 -220 1100 -220 {}
N 260 -420 260 -520 {}
N 260 -360 260 -340 {}
N 260 -340 260 -310 {}
N 200 -220 200 -280 {}
N 200 -280 220 -280 {}
N 260 -250 260 -170 {}
N 260 -170 260 -150 {}
N 260 -90 260 120 {}
N 260 -170 340 -170 {}
N 340 -170 340 -150 {}
N 340 -90 340 120 {}
N 260 -170 180 -170 {}
N 180 -170 180 -100 {}
N 180 -100 40 -100 {}
N 560 -420 560 -520 {}
N 560 -360 560 -340 {}
N 560 -340 560 -310 {}
N 500 -220 500 -280 {}
N 500 -280 520 -280 {}
N 560 -250 560 -170 {}
N 560 -170 560 -150 {}
N 560 -90 560 120 {}
N 560 -170 640 -170 {}
N 640 -170 640 -150 {}
N 640 -90 640 120 {}
N 640 -170 720 -170 {}
N 860 -420 860 -520 {}
N 860 -360 860 -340 {}
N 860 -340 860 -310 {}
N 800 -220 800 -280 {}
N 800 -280 820 -280 {}
N 860 -250 860 -170 {}
N 860 -170 860 -150 {}
N 860 -90 860 120 {}
N 860 -170 940 -170 {}
N 940 -170 940 -150 {}
N 940 -90 940 120 {}
N 940 -170 1020 -170 {}
N 1160 -420 1160 -520 {}
N 1160 -360 1160 -340 {}
N 1160 -340 1160 -310 {}
N 1100 -220 1100 -280 {}
N 1100 -280 1120 -280 {}
N 1160 -250 1160 -170 {}
N 1160 -170 1160 -150 {}
N 1160 -90 1160 120 {}
N 1160 -170 1240 -170 {}
N 1240 -170 1240 -150 {}
N 1240 -90 1240 120 {}
N 1240 -170 1320 -170 {}
N 1460 -450 1460 -520 {}
N 1460 -420 1430 -420 {}
N 1430 -420 1430 -520 {}
N 1720 -450 1720 -520 {}
N 1720 -420 1750 -420 {}
N 1750 -420 1750 -520 {}
N 1900 -450 1900 -520 {}
N 1900 -420 1930 -420 {}
N 1930 -420 1930 -520 {}
N 1500 -420 1640 -420 {}
N 1640 -420 1680 -420 {}
N 1720 -390 1720 -360 {}
N 1720 -360 1640 -360 {}
N 1640 -360 1640 -420 {}
N 1720 -360 1820 -360 {}
N 1820 -360 1820 -420 {}
N 1820 -420 1860 -420 {}
N 1720 -360 1720 -300 {}
N 1720 -300 1720 -230 {}
N 1720 -170 1720 -150 {}
N 1720 -150 1720 -130 {}
N 1720 -70 1720 -40 {}
N 1720 20 1720 120 {}
N 1320 -420 1320 -520 {}
N 1320 -360 1460 -360 {}
N 1460 -390 1460 -375 {}
N 1460 -375 1460 -360 {}
N 1460 -360 1460 -330 {}
N 1460 -330 1460 -320 {}
N 1460 -330 1420 -330 {}
N 1420 -330 1420 -290 {}
N 1460 -260 1460 -245 {}
N 1460 -245 1460 -230 {}
N 1460 -170 1460 -120 {}
N 1980 -420 1980 -520 {}
N 1980 -360 1900 -360 {}
N 1900 -390 1900 -375 {}
N 1900 -375 1900 -360 {}
N 1900 -360 1900 -330 {}
N 1900 -330 1900 -320 {}
N 1900 -330 1860 -330 {}
N 1860 -330 1860 -290 {}
N 1900 -260 1900 -245 {}
N 1900 -245 1900 -230 {}
N 1900 -170 1900 -120 {}
N 2200 -460 2200 -520 {}
N 2200 -400 2200 -380 {}
N 2200 -380 2200 -360 {}
N 2200 -300 2200 -280 {}
N 2200 -280 2200 -260 {}
N 2200 -280 2140 -280 {}
N 2140 -280 2140 -230 {}
N 2140 -230 2160 -230 {}
N 2200 -200 2200 -180 {}
N 2200 -180 2200 120 {}
N 2200 -230 2230 -230 {}
N 2230 -230 2230 -180 {}
N 2230 -180 2200 -180 {}
N 2200 -380 2280 -380 {}
N 2280 -380 2280 -370 {}
N 2280 -310 2280 120 {}
N 2280 -380 2340 -380 {}
N 2660 -330 2680 -330 {}
N 2720 -460 2720 -520 {}
N 2720 -400 2720 -360 {}
N 2720 -300 2720 -280 {}
N 2720 -280 2720 -260 {}
N 2720 -200 2720 120 {}
N 2720 -280 2800 -280 {}
N 2800 -280 2800 -260 {}
N 2800 -200 2800 120 {}
N 2800 -280 2860 -280 {}
N 3080 -460 3080 -520 {}
N 3080 -400 3080 -380 {}
N 3080 -380 3080 -360 {}
N 3080 -380 3020 -380 {}
N 3020 -380 3020 -330 {}
N 3020 -330 3040 -330 {}
N 3080 -300 3080 -280 {}
N 3080 -280 3080 -260 {}
N 3080 -200 3080 -160 {}
N 3080 -100 3080 120 {}
N 3080 -400 3160 -400 {}
N 3160 -400 3240 -400 {}
N 3160 -400 3160 -370 {}
N 3240 -400 3240 -370 {}
N 3160 -310 3160 120 {}
N 3240 -310 3240 120 {}
N 3240 -400 3320 -400 {}
N 3320 -400 3320 -370 {}
N 3320 -310 3320 120 {}
N 3320 -400 3380 -400 {}
N -420 -520 -320 -520 {}
N -320 -520 -240 -520 {}
N -240 -520 -120 -520 {}
N -120 -520 260 -520 {}
N 260 -520 560 -520 {}
N 560 -520 860 -520 {}
N 860 -520 1160 -520 {}
N 1160 -520 1320 -520 {}
N 1320 -520 1430 -520 {}
N 1430 -520 1460 -520 {}
N 1460 -520 1720 -520 {}
N 1720 -520 1750 -520 {}
N 1750 -520 1900 -520 {}
N 1900 -520 1930 -520 {}
N 1930 -520 1980 -520 {}
N 1980 -520 2200 -520 {}
N 2200 -520 2560 -520 {}
N 2560 -520 2720 -520 {}
N 2720 -520 3080 -520 {}
N -420 120 0 120 {}
N 0 120 260 120 {}
N 260 120 340 120 {}
N 340 120 560 120 {}
N 560 120 640 120 {}
N 640 120 860 120 {}
N 860 120 940 120 {}
N 940 120 1160 120 {}
N 1160 120 1240 120 {}
N 1240 120 1720 120 {}
N 1720 120 2200 120 {}
N 2200 120 2280 120 {}
N 2280 120 2560 120 {}
N 2560 120 2720 120 {}
N 2720 120 2800 120 {}
N 2800 120 3080 120 {}
N 3080 120 3160 120 {}
N 3160 120 3240 120 {}
N 3240 120 3320 120 {}
T {REFERENCE} -300 -740 0 0 0.3 0.3 {}
T {Q0 diode: Q1 V_CE is one V_BE at any current, ramp included} -300 -700 0 0 0.2 0.2 {}
T {C1: 2.5 pF kick from the vdd ramp through M20, which R20 and C20 hold on while vdd rises} -300 -675 0 0 0.2 0.2 {}
T {and open 4 ns after it stops, so that C1 leaves the reference loop} -300 -655 0 0 0.2 0.2 {}
T {No capacitor from vdd to iref, which vvar and vb_vco follow} -300 -630 0 0 0.2 0.2 {}
T {Q1: 100 uA reference} -300 -60 0 0 0.2 0.2 {}
T {R2: 0.35 V degeneration} -300 -35 0 0 0.2 0.2 {}
T {BETA HELPERS} 200 -740 0 0 0.3 0.3 {}
T {Rc: V_CE margin at fast_hot} 200 -700 0 0 0.2 0.2 {}
T {Ch: 0.25 pF with Rc filters the collector supply, whose ripple C_CB would put on iref,} 200 -650 0 0 0.2 0.2 {}
T {and holds V_CE down in the ramp} 200 -630 0 0 0.2 0.2 {}
T {Rp: helper bias.  Cl: line decoupling} 200 -675 0 0 0.2 0.2 {}
T {MIRROR TO THE DACS} 1420 -740 0 0 0.3 0.3 {}
T {Q2: mirror of the reference.  Q4: cascode, base on vbq} 1420 -700 0 0 0.2 0.2 {}
T {M1: 0.3 V overdrive at 100 uA, small gate charge for a fast start} 1420 -675 0 0 0.2 0.2 {}
T {Q14, Q15 and R5, R6: one V_BE and 2.5 kOhm keep the PMOS V_SD between 0.5 and 1.2 V,} 1420 180 0 0 0.2 0.2 {}
T {and let the kick capacitor settle in 4 ns} 1420 205 0 0 0.2 0.2 {}
T {C6, C7: 0.25 pF holds the drain up in the ramp} 1420 230 0 0 0.2 0.2 {}
T {VCAS} 2160 -740 0 0 0.3 0.3 {}
T {R7: 400 uA at tt, 8 ns into the cascode gates} 2160 -700 0 0 0.2 0.2 {}
T {R8: 0.38 V at 400 uA} 2160 -675 0 0 0.2 0.2 {}
T {M5: 37.5 uA/um, the cascodes' density} 2160 180 0 0 0.2 0.2 {}
T {VVAR} 2520 -740 0 0 0.3 0.3 {}
T {Q13: vvar follower on iref, one V_BE below the reference, so vvar does not follow vdd} 2520 -700 0 0 0.2 0.2 {}
T {R12: 1 mA, so that the follower also sinks the charge} 2520 -675 0 0 0.2 0.2 {}
T {that the ramp leaves on the varactor gates} 2520 -655 0 0 0.2 0.2 {}
T {R9: V_CE margin at fast_hot} 2520 -630 0 0 0.2 0.2 {}
T {VBQ} 3040 -740 0 0 0.3 0.3 {}
T {R10: vbq = 0.85 vdd less 200 uA of the reference in 1.3 kOhm, 1.86 V at tt} 3040 -700 0 0 0.2 0.2 {}
T {Q9: keeps the sink's V_CE low.  Q10: two reference units} 3040 -675 0 0 0.2 0.2 {}
T {R15: holds vbq below the collectors while the reference starts} 3040 -655 0 0 0.2 0.2 {}
T {C4, C5: quad base decoupling} 3040 180 0 0 0.2 0.2 {}
T {BIAS} -300 -880 0 0 0.5 0.5 {}
C {devices/iopin.sym} -420 -260 0 1 {name=p4 lab=iref}
C {devices/iopin.sym} 3380 -400 0 0 {name=p50 lab=vbq}
C {devices/iopin.sym} 2340 -380 0 0 {name=p37 lab=vcas}
C {devices/iopin.sym} 2860 -280 0 0 {name=p44 lab=vvar}
C {devices/iopin.sym} 720 -170 0 0 {name=p14 lab=vb_vco}
C {devices/iopin.sym} 1020 -170 0 0 {name=p17 lab=vb_buf}
C {devices/iopin.sym} 1320 -170 0 0 {name=p20 lab=vb_pd}
C {devices/iopin.sym} 1460 -120 1 0 {name=p31 lab=iref_i}
C {devices/iopin.sym} 1900 -120 1 0 {name=p35 lab=iref_q}
C {devices/iopin.sym} -420 -520 0 1 {name=p51 lab=vdd}
C {devices/iopin.sym} -420 120 0 1 {name=p52 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -120 -420 0 0 {name=C1 model=cap_cmim w=40.25u l=40.25u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -20 -200 0 0 {name=Q0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 0 -200 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 20 -100 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l6 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -10 0 0 {name=R2 w=0.5u l=6.54u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l8 sig_type=std_logic lab=eref}
C {sg13g2_pr/rppd.sym} 260 -390 0 0 {name=Rc_ref w=0.5u l=15.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 240 -280 0 0 {name=Qh_ref model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 -340 0 0 {name=l9 sig_type=std_logic lab=ch_ref}
C {devices/lab_pin.sym} 260 -280 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 260 -120 0 0 {name=Rp_ref w=0.5u l=58.11u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 340 -310 0 0 {name=Ch_ref model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 -120 0 0 {name=Cl_ref model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l11 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} 560 -390 0 0 {name=Rc_vco w=0.5u l=15.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 540 -280 0 0 {name=Qh_vco model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 560 -340 0 0 {name=l12 sig_type=std_logic lab=ch_vco}
C {devices/lab_pin.sym} 560 -280 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 560 -120 0 0 {name=Rp_vco w=0.5u l=58.11u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 640 -310 0 0 {name=Ch_vco model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 -120 0 0 {name=Cl_vco model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 860 -390 0 0 {name=Rc_buf w=0.5u l=15.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 840 -280 0 0 {name=Qh_buf model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 -340 0 0 {name=l15 sig_type=std_logic lab=ch_buf}
C {devices/lab_pin.sym} 860 -280 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 860 -120 0 0 {name=Rp_buf w=0.5u l=58.11u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 -310 0 0 {name=Ch_buf model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 -120 0 0 {name=Cl_buf model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1160 -390 0 0 {name=Rc_pd w=0.5u l=15.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1140 -280 0 0 {name=Qh_pd model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1160 -340 0 0 {name=l18 sig_type=std_logic lab=ch_pd}
C {devices/lab_pin.sym} 1160 -280 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1160 -120 0 0 {name=Rp_pd w=0.5u l=58.11u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1240 -310 0 0 {name=Ch_pd model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 -120 0 0 {name=Cl_pd model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -420 0 1 {name=M2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=4.35p ps=30.9u pd=30.9u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -420 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=4.35p ps=30.9u pd=30.9u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -420 0 0 {name=M3 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=4.35p ps=30.9u pd=30.9u}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l21 sig_type=std_logic lab=dp}
C {sg13g2_pr/npn13G2.sym} 1700 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l22 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1700 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l24 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l25 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1720 -10 0 0 {name=R4 w=0.5u l=6.54u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 -40 0 1 {name=l27 sig_type=std_logic lab=em}
C {sg13g2_pr/cap_cmim.sym} 1320 -390 0 0 {name=C6 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1440 -290 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 -375 0 0 {name=l28 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 1460 -290 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1460 -200 0 0 {name=R5 w=0.5u l=4.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 -245 0 0 {name=l30 sig_type=std_logic lab=xdi}
C {sg13g2_pr/cap_cmim.sym} 1980 -390 0 0 {name=C7 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1880 -290 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1900 -375 0 1 {name=l32 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 1900 -290 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1900 -200 0 0 {name=R6 w=0.5u l=4.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 -245 0 1 {name=l34 sig_type=std_logic lab=xdq}
C {sg13g2_pr/rppd.sym} 2200 -430 0 0 {name=R7 w=2u l=26.97u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 -330 0 0 {name=R8 w=2u l=7.12u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -230 0 0 {name=M5 l=0.13u w=10.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=21.7u pd=21.7u}
C {devices/lab_pin.sym} 2200 -280 0 1 {name=l36 sig_type=std_logic lab=dn}
C {sg13g2_pr/cap_cmim.sym} 2280 -340 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2720 -430 0 0 {name=R9 w=2u l=3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 2700 -330 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=5}
C {devices/lab_pin.sym} 2720 -380 0 1 {name=l39 sig_type=std_logic lab=cvar}
C {devices/lab_pin.sym} 2660 -330 0 0 {name=l38 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2720 -230 0 0 {name=R12 w=2.5u l=12.03u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2800 -230 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3080 -430 0 0 {name=R10 w=2u l=12u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 3060 -330 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3080 -330 0 1 {name=l45 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3060 -230 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3080 -280 0 1 {name=l46 sig_type=std_logic lab=sbq}
C {devices/lab_pin.sym} 3040 -230 0 0 {name=l47 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3080 -230 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 3080 -130 0 0 {name=R11 w=1u l=6.54u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3080 -160 0 1 {name=l49 sig_type=std_logic lab=ebq}
C {sg13g2_pr/cap_cmim.sym} 3160 -340 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3240 -340 0 0 {name=C5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3320 -340 0 0 {name=R15 w=1u l=33.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -120 -350 -120 -290 {}
N -120 -460 -120 -450 {}
N -160 -490 -200 -490 {}
N -200 -490 -200 -430 {}
N -240 -460 -240 -430 {}
N -240 -430 -200 -430 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -490 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {devices/lab_pin.sym} -120 -490 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} -240 -490 0 0 {name=R20 w=0.5u l=38.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -200 -400 0 0 {name=C20 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -370 0 0 {name=l302 sig_type=std_logic lab=gnd}
N 260 -340 340 -340 {}
C {devices/lab_pin.sym} 340 -280 0 1 {name=l303 sig_type=std_logic lab=gnd}
N 560 -340 640 -340 {}
C {devices/lab_pin.sym} 640 -280 0 1 {name=l305 sig_type=std_logic lab=gnd}
N 860 -340 940 -340 {}
C {devices/lab_pin.sym} 940 -280 0 1 {name=l307 sig_type=std_logic lab=gnd}
N 1160 -340 1240 -340 {}
C {devices/lab_pin.sym} 1240 -280 0 1 {name=l309 sig_type=std_logic lab=gnd}
