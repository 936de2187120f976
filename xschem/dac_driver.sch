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
N -100 225 -100 240 {}
N -100 300 -100 320 {}
N -100 320 -10 320 {}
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
N 290 120 290 150 {}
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
N 640 30 640 10 {}
N 640 10 680 10 {}
N 680 10 800 10 {}
N 800 10 840 10 {}
N 800 30 800 10 {}
N 640 60 680 60 {}
N 680 60 680 10 {}
N 800 60 840 60 {}
N 840 60 840 10 {}
N 640 90 640 120 {}
N 640 120 800 120 {}
N 800 120 800 90 {}
N 640 120 640 150 {}
N 640 210 640 225 {}
N 640 225 640 240 {}
N 640 180 690 180 {}
N 640 270 610 270 {}
N 610 270 610 320 {}
N 640 225 520 225 {}
N 520 225 520 240 {}
N 520 300 520 320 {}
N 520 320 610 320 {}
N 610 320 640 320 {}
N 640 320 640 300 {}
N 600 60 580 60 {}
N 580 60 580 120 {}
N 580 120 580 180 {}
N 580 180 600 180 {}
N 760 60 740 60 {}
N 740 60 740 270 {}
N 740 270 680 270 {}
N 400 120 580 120 {}
N 1060 30 1060 10 {}
N 1060 10 1100 10 {}
N 1100 10 1220 10 {}
N 1220 10 1260 10 {}
N 1220 30 1220 10 {}
N 1060 60 1100 60 {}
N 1100 60 1100 10 {}
N 1220 60 1260 60 {}
N 1260 60 1260 10 {}
N 1060 90 1060 120 {}
N 1060 120 1220 120 {}
N 1220 120 1220 90 {}
N 1060 120 1060 150 {}
N 1060 210 1060 225 {}
N 1060 225 1060 240 {}
N 1060 180 1110 180 {}
N 1060 270 1030 270 {}
N 1030 270 1030 320 {}
N 1060 225 940 225 {}
N 940 225 940 240 {}
N 940 300 940 320 {}
N 940 320 1030 320 {}
N 1030 320 1060 320 {}
N 1060 320 1060 300 {}
N 1020 60 1000 60 {}
N 1000 60 1000 180 {}
N 1000 180 1020 180 {}
N 1180 60 1160 60 {}
N 1160 60 1160 270 {}
N 1160 270 1100 270 {}
N 250 120 250 -40 {}
N 250 -40 1000 -40 {}
N 1000 -40 1000 60 {}
N 800 120 860 120 {}
N 860 120 860 400 {}
N 860 400 1160 400 {}
N 1160 400 1160 270 {}
N 1220 120 1280 120 {}
N 1280 120 1280 440 {}
N 1280 440 740 440 {}
N 740 440 740 270 {}
N 1280 120 1360 120 {}
N 1160 400 1360 400 {}
N 120 270 120 360 {}
N 120 360 -260 360 {}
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
N -100 845 -100 860 {}
N -100 920 -100 940 {}
N -100 940 -10 940 {}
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
N 290 740 290 770 {}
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
N 640 650 640 630 {}
N 640 630 680 630 {}
N 680 630 800 630 {}
N 800 630 840 630 {}
N 800 650 800 630 {}
N 640 680 680 680 {}
N 680 680 680 630 {}
N 800 680 840 680 {}
N 840 680 840 630 {}
N 640 710 640 740 {}
N 640 740 800 740 {}
N 800 740 800 710 {}
N 640 740 640 770 {}
N 640 830 640 845 {}
N 640 845 640 860 {}
N 640 800 690 800 {}
N 640 890 610 890 {}
N 610 890 610 940 {}
N 640 845 520 845 {}
N 520 845 520 860 {}
N 520 920 520 940 {}
N 520 940 610 940 {}
N 610 940 640 940 {}
N 640 940 640 920 {}
N 600 680 580 680 {}
N 580 680 580 740 {}
N 580 740 580 800 {}
N 580 800 600 800 {}
N 760 680 740 680 {}
N 740 680 740 890 {}
N 740 890 680 890 {}
N 400 740 580 740 {}
N 1060 650 1060 630 {}
N 1060 630 1100 630 {}
N 1100 630 1220 630 {}
N 1220 630 1260 630 {}
N 1220 650 1220 630 {}
N 1060 680 1100 680 {}
N 1100 680 1100 630 {}
N 1220 680 1260 680 {}
N 1260 680 1260 630 {}
N 1060 710 1060 740 {}
N 1060 740 1220 740 {}
N 1220 740 1220 710 {}
N 1060 740 1060 770 {}
N 1060 830 1060 845 {}
N 1060 845 1060 860 {}
N 1060 800 1110 800 {}
N 1060 890 1030 890 {}
N 1030 890 1030 940 {}
N 1060 845 940 845 {}
N 940 845 940 860 {}
N 940 920 940 940 {}
N 940 940 1030 940 {}
N 1030 940 1060 940 {}
N 1060 940 1060 920 {}
N 1020 680 1000 680 {}
N 1000 680 1000 800 {}
N 1000 800 1020 800 {}
N 1180 680 1160 680 {}
N 1160 680 1160 890 {}
N 1160 890 1100 890 {}
N 250 740 250 580 {}
N 250 580 1000 580 {}
N 1000 580 1000 680 {}
N 800 740 860 740 {}
N 860 740 860 1020 {}
N 860 1020 1160 1020 {}
N 1160 1020 1160 890 {}
N 1220 740 1280 740 {}
N 1280 740 1280 1060 {}
N 1280 1060 740 1060 {}
N 740 1060 740 890 {}
N 1280 740 1360 740 {}
N 1160 1020 1360 1020 {}
N 120 890 120 980 {}
N 120 980 -260 980 {}
N -40 120 -180 120 {}
N -180 120 -180 740 {}
N -180 740 -40 740 {}
N -180 120 -260 120 {}
N -260 -160 -200 -160 {}
N -260 -120 -200 -120 {}
T {DAC BIT DRIVER} -260 -300 0 0 0.4 0.4 {}
T {The switch pair on each half unit is driven by a cross-coupled NAND pair, so the new switch turns on before the old one turns off.} -260 -250 0 0 0.25 0.25 {}
T {Each series node between two NMOS, and each input NAND output, gets 10 fF, because inputs switching together} -260 1120 0 0 0.25 0.25 {}
T {otherwise couple the series node to -0.4 V and put 1.54 V across the upper device.} -260 1145 0 0 0.25 0.25 {}
T {HALF A, SIGN s} -260 -60 0 0 0.3 0.3 {}
T {HALF B, SIGN sb} -260 560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -260 120 0 0 {name=p41 lab=m}
C {devices/ipin.sym} -260 360 0 0 {name=p19 lab=s}
C {devices/ipin.sym} -260 980 0 0 {name=p39 lab=sb}
C {devices/opin.sym} 1360 400 0 0 {name=p18 lab=ga1}
C {devices/opin.sym} 1360 120 0 0 {name=p17 lab=ga2}
C {devices/opin.sym} 1360 740 0 0 {name=p37 lab=gb1}
C {devices/opin.sym} 1360 1020 0 0 {name=p38 lab=gb2}
C {devices/iopin.sym} -260 -160 0 1 {name=p42 lab=vlogic}
C {devices/iopin.sym} -260 -120 0 1 {name=p44 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {devices/lab_pin.sym} 220 10 0 1 {name=l1 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 270 0 1 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {devices/lab_pin.sym} 70 180 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -100 270 0 0 {name=C1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 225 0 0 {name=l3 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -100 320 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 290 180 0 0 {name=C2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 290 210 0 0 {name=l5 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 180 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 440 10 0 1 {name=l6 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} 440 240 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 400 120 0 1 {name=l8 sig_type=std_logic lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 60 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 840 10 0 1 {name=l9 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 180 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 270 0 1 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 690 180 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 270 0 0 {name=C3 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 225 0 0 {name=l11 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 520 320 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 1260 10 0 1 {name=l13 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 270 0 1 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 1110 180 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 940 270 0 0 {name=C4 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 225 0 0 {name=l15 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 940 320 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 250 -40 0 0 {name=l20 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 680 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {devices/lab_pin.sym} 220 630 0 1 {name=l21 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 890 0 1 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {devices/lab_pin.sym} 70 800 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -100 890 0 0 {name=C5 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 845 0 0 {name=l23 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -100 940 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 290 800 0 0 {name=C6 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 290 830 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 680 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 800 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 440 630 0 1 {name=l26 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} 440 860 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 400 740 0 1 {name=l28 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 680 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 680 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 840 630 0 1 {name=l29 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 890 0 1 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 690 800 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 890 0 0 {name=C7 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 845 0 0 {name=l31 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 520 940 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 680 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l33 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 890 0 1 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {devices/lab_pin.sym} 1110 800 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 940 890 0 0 {name=C8 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 845 0 0 {name=l35 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 940 940 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 250 580 0 0 {name=l40 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -200 -160 0 1 {name=l43 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} -200 -120 0 1 {name=l45 sig_type=std_logic lab=gnd}
