v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 10 {}
N 20 10 60 10 {}
N 60 10 180 10 {}
N 180 10 220 10 {}
N 180 30 180 10 {}
N 20 60 60 60 {}
N 60 60 60 10 {}
N 180 60 220 60 {}
N 220 60 220 10 {}
N 20 90 20 120 {}
N 20 120 180 120 {}
N 180 120 180 90 {}
N 20 120 20 150 {}
N 20 210 20 225 {}
N 20 225 20 240 {}
N 20 180 70 180 {}
N 20 270 -10 270 {}
N -10 270 -10 320 {}
N 20 225 -100 225 {}
N -100 225 -160 225 {}
N -160 225 -160 240 {}
N -160 300 -160 320 {}
N -160 320 -10 320 {}
N -10 320 20 320 {}
N 20 320 20 300 {}
N -20 60 -40 60 {}
N -40 60 -40 120 {}
N -40 120 -40 180 {}
N -40 180 -20 180 {}
N 140 60 120 60 {}
N 120 60 120 270 {}
N 120 270 60 270 {}
N 180 120 250 120 {}
N 250 120 290 120 {}
N 290 120 340 120 {}
N 290 120 290 420 {}
N 400 30 400 10 {}
N 400 10 440 10 {}
N 440 10 440 60 {}
N 440 60 400 60 {}
N 400 90 400 120 {}
N 400 120 400 150 {}
N 400 210 400 240 {}
N 400 240 440 240 {}
N 440 240 440 180 {}
N 440 180 400 180 {}
N 360 60 340 60 {}
N 340 60 340 120 {}
N 340 120 340 180 {}
N 340 180 360 180 {}
N 700 30 700 10 {}
N 700 10 740 10 {}
N 740 10 860 10 {}
N 860 10 900 10 {}
N 860 30 860 10 {}
N 700 60 740 60 {}
N 740 60 740 10 {}
N 860 60 900 60 {}
N 900 60 900 10 {}
N 700 90 700 120 {}
N 700 120 860 120 {}
N 860 120 860 90 {}
N 700 120 700 150 {}
N 700 210 700 225 {}
N 700 225 700 240 {}
N 700 180 750 180 {}
N 700 270 670 270 {}
N 670 270 670 320 {}
N 700 225 580 225 {}
N 580 225 520 225 {}
N 520 225 520 240 {}
N 520 300 520 320 {}
N 520 320 670 320 {}
N 670 320 700 320 {}
N 700 320 700 300 {}
N 660 60 640 60 {}
N 640 60 640 120 {}
N 640 120 640 180 {}
N 640 180 660 180 {}
N 820 60 800 60 {}
N 800 60 800 270 {}
N 800 270 740 270 {}
N 400 120 640 120 {}
N 1300 30 1300 10 {}
N 1300 10 1340 10 {}
N 1340 10 1460 10 {}
N 1460 10 1500 10 {}
N 1460 30 1460 10 {}
N 1300 60 1340 60 {}
N 1340 60 1340 10 {}
N 1460 60 1500 60 {}
N 1500 60 1500 10 {}
N 1300 90 1300 120 {}
N 1300 120 1460 120 {}
N 1460 120 1460 90 {}
N 1300 120 1300 150 {}
N 1300 210 1300 225 {}
N 1300 225 1300 240 {}
N 1300 180 1350 180 {}
N 1300 270 1270 270 {}
N 1270 270 1270 320 {}
N 1300 225 1180 225 {}
N 1180 225 1120 225 {}
N 1120 225 1120 240 {}
N 1120 300 1120 320 {}
N 1120 320 1270 320 {}
N 1270 320 1300 320 {}
N 1300 320 1300 300 {}
N 1260 60 1240 60 {}
N 1240 60 1240 180 {}
N 1240 180 1260 180 {}
N 1420 60 1400 60 {}
N 1400 60 1400 270 {}
N 1400 270 1340 270 {}
N 250 120 250 -40 {}
N 250 -40 1240 -40 {}
N 1240 -40 1240 60 {}
N 860 120 920 120 {}
N 920 120 920 400 {}
N 920 400 1400 400 {}
N 1400 400 1400 270 {}
N 1460 120 1520 120 {}
N 1520 120 1520 440 {}
N 1520 440 800 440 {}
N 800 440 800 270 {}
N 1520 120 1600 120 {}
N 1400 400 1600 400 {}
N 120 270 120 360 {}
N 120 360 -320 360 {}
N 20 650 20 630 {}
N 20 630 60 630 {}
N 60 630 180 630 {}
N 180 630 220 630 {}
N 180 650 180 630 {}
N 20 680 60 680 {}
N 60 680 60 630 {}
N 180 680 220 680 {}
N 220 680 220 630 {}
N 20 710 20 740 {}
N 20 740 180 740 {}
N 180 740 180 710 {}
N 20 740 20 770 {}
N 20 830 20 845 {}
N 20 845 20 860 {}
N 20 800 70 800 {}
N 20 890 -10 890 {}
N -10 890 -10 940 {}
N 20 845 -100 845 {}
N -100 845 -160 845 {}
N -160 845 -160 860 {}
N -160 920 -160 940 {}
N -160 940 -10 940 {}
N -10 940 20 940 {}
N 20 940 20 920 {}
N -20 680 -40 680 {}
N -40 680 -40 740 {}
N -40 740 -40 800 {}
N -40 800 -20 800 {}
N 140 680 120 680 {}
N 120 680 120 890 {}
N 120 890 60 890 {}
N 180 740 250 740 {}
N 250 740 290 740 {}
N 290 740 340 740 {}
N 290 740 290 1040 {}
N 400 650 400 630 {}
N 400 630 440 630 {}
N 440 630 440 680 {}
N 440 680 400 680 {}
N 400 710 400 740 {}
N 400 740 400 770 {}
N 400 830 400 860 {}
N 400 860 440 860 {}
N 440 860 440 800 {}
N 440 800 400 800 {}
N 360 680 340 680 {}
N 340 680 340 740 {}
N 340 740 340 800 {}
N 340 800 360 800 {}
N 700 650 700 630 {}
N 700 630 740 630 {}
N 740 630 860 630 {}
N 860 630 900 630 {}
N 860 650 860 630 {}
N 700 680 740 680 {}
N 740 680 740 630 {}
N 860 680 900 680 {}
N 900 680 900 630 {}
N 700 710 700 740 {}
N 700 740 860 740 {}
N 860 740 860 710 {}
N 700 740 700 770 {}
N 700 830 700 845 {}
N 700 845 700 860 {}
N 700 800 750 800 {}
N 700 890 670 890 {}
N 670 890 670 940 {}
N 700 845 580 845 {}
N 580 845 520 845 {}
N 520 845 520 860 {}
N 520 920 520 940 {}
N 520 940 670 940 {}
N 670 940 700 940 {}
N 700 940 700 920 {}
N 660 680 640 680 {}
N 640 680 640 740 {}
N 640 740 640 800 {}
N 640 800 660 800 {}
N 820 680 800 680 {}
N 800 680 800 890 {}
N 800 890 740 890 {}
N 400 740 640 740 {}
N 1300 650 1300 630 {}
N 1300 630 1340 630 {}
N 1340 630 1460 630 {}
N 1460 630 1500 630 {}
N 1460 650 1460 630 {}
N 1300 680 1340 680 {}
N 1340 680 1340 630 {}
N 1460 680 1500 680 {}
N 1500 680 1500 630 {}
N 1300 710 1300 740 {}
N 1300 740 1460 740 {}
N 1460 740 1460 710 {}
N 1300 740 1300 770 {}
N 1300 830 1300 845 {}
N 1300 845 1300 860 {}
N 1300 800 1350 800 {}
N 1300 890 1270 890 {}
N 1270 890 1270 940 {}
N 1300 845 1180 845 {}
N 1180 845 1120 845 {}
N 1120 845 1120 860 {}
N 1120 920 1120 940 {}
N 1120 940 1270 940 {}
N 1270 940 1300 940 {}
N 1300 940 1300 920 {}
N 1260 680 1240 680 {}
N 1240 680 1240 800 {}
N 1240 800 1260 800 {}
N 1420 680 1400 680 {}
N 1400 680 1400 890 {}
N 1400 890 1340 890 {}
N 250 740 250 580 {}
N 250 580 1240 580 {}
N 1240 580 1240 680 {}
N 860 740 920 740 {}
N 920 740 920 1020 {}
N 920 1020 1400 1020 {}
N 1400 1020 1400 890 {}
N 1460 740 1520 740 {}
N 1520 740 1520 1060 {}
N 1520 1060 800 1060 {}
N 800 1060 800 890 {}
N 1520 740 1600 740 {}
N 1400 1020 1600 1020 {}
N 120 890 120 980 {}
N 120 980 -320 980 {}
N -40 120 -240 120 {}
N -240 120 -240 740 {}
N -240 740 -40 740 {}
N -240 120 -320 120 {}
N -320 -160 -260 -160 {}
N -320 -120 -260 -120 {}
T {DAC BIT DRIVER} -320 -300 0 0 0.4 0.4 {}
T {The switch pair on each half unit is driven by a cross-coupled NAND pair, so the new switch turns on before the old one turns off.} -320 -250 0 0 0.25 0.25 {}
T {Inputs switching together couple the series node between two NMOS below ground, which once put 1.54 V across the upper device.} -320 1160 0 0 0.25 0.25 {}
T {The input NANDs are small (0.3 um NMOS, 0.5 um PMOS) to couple less charge, and their outputs carry 15 fF and the series nodes 20 fF (input) and 40 fF (cross-coupled).} -320 1185 0 0 0.25 0.25 {}
T {HALF A, SIGN s} -320 -60 0 0 0.3 0.3 {}
T {HALF B, SIGN sb} -320 560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -320 120 0 0 {name=p41 lab=m}
C {devices/ipin.sym} -320 360 0 0 {name=p19 lab=s}
C {devices/ipin.sym} -320 980 0 0 {name=p39 lab=sb}
C {devices/opin.sym} 1600 400 0 0 {name=p18 lab=ga1}
C {devices/opin.sym} 1600 120 0 0 {name=p17 lab=ga2}
C {devices/opin.sym} 1600 740 0 0 {name=p37 lab=gb1}
C {devices/opin.sym} 1600 1020 0 0 {name=p38 lab=gb2}
C {devices/iopin.sym} -320 -160 0 1 {name=p42 lab=vlogic}
C {devices/iopin.sym} -320 -120 0 1 {name=p44 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {devices/lab_pin.sym} 220 10 0 1 {name=l1 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 270 0 1 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {devices/lab_pin.sym} 70 180 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -160 270 0 0 {name=C1 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 225 0 0 {name=l3 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -160 320 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 290 450 0 0 {name=C2 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 290 480 0 0 {name=l5 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 180 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 440 10 0 1 {name=l6 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} 440 240 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 400 120 0 1 {name=l8 sig_type=std_logic lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 60 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 900 10 0 1 {name=l9 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 180 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 270 0 1 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 750 180 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 270 0 0 {name=C3 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 225 0 0 {name=l11 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 520 320 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 60 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 60 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 1500 10 0 1 {name=l13 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 180 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 270 0 1 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 1350 180 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1120 270 0 0 {name=C4 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 225 0 0 {name=l15 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 250 -40 0 0 {name=l20 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 680 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {devices/lab_pin.sym} 220 630 0 1 {name=l21 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 890 0 1 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {devices/lab_pin.sym} 70 800 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -160 890 0 0 {name=C5 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 845 0 0 {name=l23 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -160 940 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 290 1070 0 0 {name=C6 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 290 1100 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 680 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 800 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 440 630 0 1 {name=l26 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} 440 860 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 400 740 0 1 {name=l28 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 680 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 680 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 900 630 0 1 {name=l29 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 800 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 890 0 1 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 750 800 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 890 0 0 {name=C7 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 845 0 0 {name=l31 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 520 940 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 680 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 680 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l33 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 890 0 1 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 1350 800 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1120 890 0 0 {name=C8 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 845 0 0 {name=l35 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1120 940 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 250 580 0 0 {name=l40 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -260 -160 0 1 {name=l43 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} -260 -120 0 1 {name=l45 sig_type=std_logic lab=gnd}
