v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 20 -20 100 {}
N 120 20 120 100 {}
N 300 20 300 100 {}
N 440 20 440 100 {}
N 210 20 210 60 {}
N 210 -180 210 -200 {}
N -80 -120 -100 -120 {}
N -100 -120 -100 -260 {}
N -80 -80 -120 -80 {}
N -120 -80 -120 -280 {}
N -80 -40 -140 -40 {}
N -140 -40 -140 -360 {}
N 660 20 660 100 {}
N 800 20 800 100 {}
N 980 20 980 100 {}
N 1120 20 1120 100 {}
N 890 20 890 60 {}
N 890 -180 890 -200 {}
N 600 -120 580 -120 {}
N 580 -120 580 -260 {}
N 600 -80 560 -80 {}
N 560 -80 560 -280 {}
N 600 -40 540 -40 {}
N 540 -40 540 -360 {}
N 1340 20 1340 100 {}
N 1480 20 1480 100 {}
N 1660 20 1660 100 {}
N 1800 20 1800 100 {}
N 1570 20 1570 60 {}
N 1570 -180 1570 -200 {}
N 1280 -120 1260 -120 {}
N 1260 -120 1260 -260 {}
N 1280 -80 1240 -80 {}
N 1240 -80 1240 -280 {}
N 1280 -40 1220 -40 {}
N 1220 -40 1220 -360 {}
N 2020 20 2020 100 {}
N 2160 20 2160 100 {}
N 2340 20 2340 100 {}
N 2480 20 2480 100 {}
N 2250 20 2250 60 {}
N 2250 -180 2250 -200 {}
N 1960 -120 1940 -120 {}
N 1940 -120 1940 -260 {}
N 1960 -80 1920 -80 {}
N 1920 -80 1920 -280 {}
N 1960 -40 1900 -40 {}
N 1900 -40 1900 -360 {}
N 2700 20 2700 100 {}
N 2840 20 2840 100 {}
N 3020 20 3020 100 {}
N 3160 20 3160 100 {}
N 2930 20 2930 60 {}
N 2930 -180 2930 -200 {}
N 2640 -120 2620 -120 {}
N 2620 -120 2620 -260 {}
N 2640 -80 2600 -80 {}
N 2600 -80 2600 -280 {}
N 2640 -40 2580 -40 {}
N 2580 -40 2580 -360 {}
N -500 -280 -120 -280 {}
N -120 -280 560 -280 {}
N 560 -280 1240 -280 {}
N 1240 -280 1920 -280 {}
N 1920 -280 2600 -280 {}
N -340 -260 -100 -260 {}
N -100 -260 580 -260 {}
N 580 -260 1260 -260 {}
N 1260 -260 1940 -260 {}
N 1940 -260 2620 -260 {}
N -480 -500 -500 -500 {}
N -500 -500 -500 -450 {}
N -500 -450 -500 -400 {}
N -500 -400 -480 -400 {}
N -500 -400 -500 -280 {}
N -500 -450 -600 -450 {}
N -440 -470 -440 -450 {}
N -440 -450 -440 -430 {}
N -440 -450 -340 -450 {}
N -340 -450 -340 -260 {}
N -440 -530 -440 -550 {}
N -440 -550 -410 -550 {}
N -410 -550 -410 -500 {}
N -410 -500 -440 -500 {}
N -440 -370 -440 -350 {}
N -440 -350 -410 -350 {}
N -410 -350 -410 -400 {}
N -410 -400 -440 -400 {}
N -880 -640 -820 -640 {}
N -880 -600 -820 -600 {}
T {BIT 0} -20 -440 0 0 0.4 0.4 {}
T {BIT 1} 660 -440 0 0 0.4 0.4 {}
T {20 fF on sb, because a short sign glitch otherwise kicks it 0.1 V past vlogic} -480 -320 0 0 0.2 0.2 {}
T {BIT 2} 1340 -440 0 0 0.4 0.4 {}
T {BIT 3} 2020 -440 0 0 0.4 0.4 {}
T {BIT 4} 2700 -440 0 0 0.4 0.4 {}
T {DAC BIT DRIVERS} -880 -760 0 0 0.5 0.5 {}
T {Kept as a schematic, because it is level logic with nothing to match beside the drawn array, switches and cascodes of dac.} -880 -700 0 0 0.2 0.2 {}
C {devices/ipin.sym} 2580 -360 1 0 {name=p79 lab=m4}
C {devices/ipin.sym} 1900 -360 1 0 {name=p62 lab=m3}
C {devices/ipin.sym} 1220 -360 1 0 {name=p45 lab=m2}
C {devices/ipin.sym} 540 -360 1 0 {name=p28 lab=m1}
C {devices/ipin.sym} -140 -360 1 0 {name=p11 lab=m0}
C {devices/ipin.sym} -600 -450 0 0 {name=p97 lab=s}
C {devices/opin.sym} 2700 100 1 0 {name=poga1_4 lab=ga1_4}
C {devices/opin.sym} 2840 100 1 0 {name=poga2_4 lab=ga2_4}
C {devices/opin.sym} 3020 100 1 0 {name=pogb1_4 lab=gb1_4}
C {devices/opin.sym} 3160 100 1 0 {name=pogb2_4 lab=gb2_4}
C {devices/opin.sym} 2020 100 1 0 {name=poga1_3 lab=ga1_3}
C {devices/opin.sym} 2160 100 1 0 {name=poga2_3 lab=ga2_3}
C {devices/opin.sym} 2340 100 1 0 {name=pogb1_3 lab=gb1_3}
C {devices/opin.sym} 2480 100 1 0 {name=pogb2_3 lab=gb2_3}
C {devices/opin.sym} 1340 100 1 0 {name=poga1_2 lab=ga1_2}
C {devices/opin.sym} 1480 100 1 0 {name=poga2_2 lab=ga2_2}
C {devices/opin.sym} 1660 100 1 0 {name=pogb1_2 lab=gb1_2}
C {devices/opin.sym} 1800 100 1 0 {name=pogb2_2 lab=gb2_2}
C {devices/opin.sym} 660 100 1 0 {name=poga1_1 lab=ga1_1}
C {devices/opin.sym} 800 100 1 0 {name=poga2_1 lab=ga2_1}
C {devices/opin.sym} 980 100 1 0 {name=pogb1_1 lab=gb1_1}
C {devices/opin.sym} 1120 100 1 0 {name=pogb2_1 lab=gb2_1}
C {devices/opin.sym} -20 100 1 0 {name=poga1_0 lab=ga1_0}
C {devices/opin.sym} 120 100 1 0 {name=poga2_0 lab=ga2_0}
C {devices/opin.sym} 300 100 1 0 {name=pogb1_0 lab=gb1_0}
C {devices/opin.sym} 440 100 1 0 {name=pogb2_0 lab=gb2_0}
C {devices/iopin.sym} -880 -640 0 1 {name=p106 lab=vlogic}
C {devices/iopin.sym} -880 -600 0 1 {name=p108 lab=gnd}
C {dac_driver.sym} -20 0 0 0 {name=xdrv0}
C {devices/lab_pin.sym} 210 60 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 210 -200 3 1 {name=l10 sig_type=std_logic lab=vlogic}
C {dac_driver.sym} 660 0 0 0 {name=xdrv1}
C {devices/lab_pin.sym} 890 60 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 890 -200 3 1 {name=l27 sig_type=std_logic lab=vlogic}
C {dac_driver.sym} 1340 0 0 0 {name=xdrv2}
C {devices/lab_pin.sym} 1570 60 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1570 -200 3 1 {name=l44 sig_type=std_logic lab=vlogic}
C {dac_driver.sym} 2020 0 0 0 {name=xdrv3}
C {devices/lab_pin.sym} 2250 60 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2250 -200 3 1 {name=l61 sig_type=std_logic lab=vlogic}
C {dac_driver.sym} 2700 0 0 0 {name=xdrv4}
C {devices/lab_pin.sym} 2930 60 0 1 {name=l77 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2930 -200 3 1 {name=l78 sig_type=std_logic lab=vlogic}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -500 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {devices/lab_pin.sym} -340 -450 0 1 {name=l98 sig_type=std_logic lab=sb}
C {sg13g2_pr/cap_cmim.sym} -280 -400 0 0 {name=C5 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l110 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l111 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -440 -550 0 0 {name=l99 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} -440 -350 0 0 {name=l100 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -820 -640 0 1 {name=l107 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} -820 -600 0 1 {name=l109 sig_type=std_logic lab=gnd}
