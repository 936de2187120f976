v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 100 -20 250 {}
N 20 250 70 250 {}
N 120 100 120 250 {}
N 160 250 210 250 {}
N 300 100 300 250 {}
N 340 250 390 250 {}
N 440 100 440 250 {}
N 480 250 530 250 {}
N 20 220 20 160 {}
N 160 220 160 190 {}
N 340 220 340 160 {}
N 480 220 480 190 {}
N 20 280 20 310 {}
N 20 310 90 310 {}
N 90 310 160 310 {}
N 160 310 160 280 {}
N 90 310 90 390 {}
N 50 420 30 420 {}
N 30 420 30 500 {}
N 90 450 90 475 {}
N 90 420 140 420 {}
N 340 280 340 310 {}
N 340 310 410 310 {}
N 410 310 480 310 {}
N 480 310 480 280 {}
N 410 310 410 390 {}
N 370 420 350 420 {}
N 350 420 350 500 {}
N 410 450 410 475 {}
N 410 420 460 420 {}
N 660 100 660 250 {}
N 700 250 750 250 {}
N 800 100 800 250 {}
N 840 250 890 250 {}
N 980 100 980 250 {}
N 1020 250 1070 250 {}
N 1120 100 1120 250 {}
N 1160 250 1210 250 {}
N 700 220 700 160 {}
N 840 220 840 190 {}
N 1020 220 1020 160 {}
N 1160 220 1160 190 {}
N 700 280 700 310 {}
N 700 310 770 310 {}
N 770 310 840 310 {}
N 840 310 840 280 {}
N 770 310 770 390 {}
N 730 420 710 420 {}
N 710 420 710 500 {}
N 770 450 770 475 {}
N 770 420 820 420 {}
N 1020 280 1020 310 {}
N 1020 310 1090 310 {}
N 1090 310 1160 310 {}
N 1160 310 1160 280 {}
N 1090 310 1090 390 {}
N 1050 420 1030 420 {}
N 1030 420 1030 500 {}
N 1090 450 1090 475 {}
N 1090 420 1140 420 {}
N 1340 100 1340 250 {}
N 1380 250 1430 250 {}
N 1480 100 1480 250 {}
N 1520 250 1570 250 {}
N 1660 100 1660 250 {}
N 1700 250 1750 250 {}
N 1800 100 1800 250 {}
N 1840 250 1890 250 {}
N 1380 220 1380 160 {}
N 1520 220 1520 190 {}
N 1700 220 1700 160 {}
N 1840 220 1840 190 {}
N 1380 280 1380 310 {}
N 1380 310 1450 310 {}
N 1450 310 1520 310 {}
N 1520 310 1520 280 {}
N 1450 310 1450 390 {}
N 1410 420 1390 420 {}
N 1390 420 1390 500 {}
N 1450 450 1450 475 {}
N 1450 420 1500 420 {}
N 1700 280 1700 310 {}
N 1700 310 1770 310 {}
N 1770 310 1840 310 {}
N 1840 310 1840 280 {}
N 1770 310 1770 390 {}
N 1730 420 1710 420 {}
N 1710 420 1710 500 {}
N 1770 450 1770 475 {}
N 1770 420 1820 420 {}
N 2020 100 2020 250 {}
N 2060 250 2110 250 {}
N 2160 100 2160 250 {}
N 2200 250 2250 250 {}
N 2340 100 2340 250 {}
N 2380 250 2430 250 {}
N 2480 100 2480 250 {}
N 2520 250 2570 250 {}
N 2060 220 2060 160 {}
N 2200 220 2200 190 {}
N 2380 220 2380 160 {}
N 2520 220 2520 190 {}
N 2060 280 2060 310 {}
N 2060 310 2130 310 {}
N 2130 310 2200 310 {}
N 2200 310 2200 280 {}
N 2130 310 2130 390 {}
N 2090 420 2070 420 {}
N 2070 420 2070 500 {}
N 2130 450 2130 475 {}
N 2130 420 2180 420 {}
N 2380 280 2380 310 {}
N 2380 310 2450 310 {}
N 2450 310 2520 310 {}
N 2520 310 2520 280 {}
N 2450 310 2450 390 {}
N 2410 420 2390 420 {}
N 2390 420 2390 500 {}
N 2450 450 2450 475 {}
N 2450 420 2500 420 {}
N 2700 100 2700 250 {}
N 2740 250 2790 250 {}
N 2840 100 2840 250 {}
N 2880 250 2930 250 {}
N 3020 100 3020 250 {}
N 3060 250 3110 250 {}
N 3160 100 3160 250 {}
N 3200 250 3250 250 {}
N 2740 220 2740 160 {}
N 2880 220 2880 190 {}
N 3060 220 3060 160 {}
N 3200 220 3200 190 {}
N 2740 280 2740 310 {}
N 2740 310 2810 310 {}
N 2810 310 2880 310 {}
N 2880 310 2880 280 {}
N 2810 310 2810 390 {}
N 2770 420 2750 420 {}
N 2750 420 2750 500 {}
N 2810 450 2810 475 {}
N 2810 420 2860 420 {}
N 3060 280 3060 310 {}
N 3060 310 3130 310 {}
N 3130 310 3200 310 {}
N 3200 310 3200 280 {}
N 3130 310 3130 390 {}
N 3090 420 3070 420 {}
N 3070 420 3070 500 {}
N 3130 450 3130 475 {}
N 3130 420 3180 420 {}
N -520 160 -480 160 {}
N -480 160 20 160 {}
N 20 160 340 160 {}
N 340 160 700 160 {}
N 700 160 1020 160 {}
N 1020 160 1380 160 {}
N 1380 160 1700 160 {}
N 1700 160 2060 160 {}
N 2060 160 2380 160 {}
N 2380 160 2740 160 {}
N 2740 160 3060 160 {}
N 3060 160 3460 160 {}
N -360 190 -300 190 {}
N -300 190 160 190 {}
N 160 190 480 190 {}
N 480 190 840 190 {}
N 840 190 1160 190 {}
N 1160 190 1520 190 {}
N 1520 190 1840 190 {}
N 1840 190 2200 190 {}
N 2200 190 2520 190 {}
N 2520 190 2880 190 {}
N 2880 190 3200 190 {}
N 3200 190 3640 190 {}
N -740 500 -580 500 {}
N -580 500 -420 500 {}
N -420 500 30 500 {}
N 30 500 350 500 {}
N 350 500 710 500 {}
N 710 500 1030 500 {}
N 1030 500 1390 500 {}
N 1390 500 1710 500 {}
N 1710 500 2070 500 {}
N 2070 500 2390 500 {}
N 2390 500 2750 500 {}
N 2750 500 3070 500 {}
N -680 390 -680 360 {}
N -680 360 -740 360 {}
N -740 360 -740 420 {}
N -740 420 -720 420 {}
N -740 420 -740 500 {}
N -740 360 -840 360 {}
N -560 420 -580 420 {}
N -580 420 -580 500 {}
N -520 390 -520 160 {}
N -400 420 -420 420 {}
N -420 420 -420 500 {}
N -360 390 -360 190 {}
N -680 450 -680 475 {}
N -680 420 -630 420 {}
N -520 450 -520 475 {}
N -520 420 -470 420 {}
N -360 450 -360 475 {}
N -360 420 -310 420 {}
N 3500 0 3550 0 {}
N 3550 0 3600 0 {}
N 3550 0 3550 -200 {}
N 3460 30 3460 60 {}
N 3460 60 3460 160 {}
N 3460 0 3420 0 {}
N 3420 0 3420 60 {}
N 3420 60 3460 60 {}
N 3460 -30 3460 -120 {}
N 3460 -120 3460 -200 {}
N 3640 30 3640 60 {}
N 3640 60 3640 190 {}
N 3640 0 3680 0 {}
N 3680 0 3680 60 {}
N 3680 60 3640 60 {}
N 3640 -30 3640 -120 {}
N 3640 -120 3640 -200 {}
N -880 -640 -820 -640 {}
N -880 -600 -820 -600 {}
T {BIT 0} -20 -440 0 0 0.4 0.4 {}
T {1 + 1 half units of 26 uA, each its own mismatch draw} -20 530 0 0 0.2 0.2 {}
T {switches 1.5 um wide, 1.5 um per half unit, triode} -20 555 0 0 0.2 0.2 {}
T {BIT 1} 660 -440 0 0 0.4 0.4 {}
T {2 + 2 half units of 26 uA, each its own mismatch draw} 660 530 0 0 0.2 0.2 {}
T {switches 3 um wide, 1.5 um per half unit, triode} 660 555 0 0 0.2 0.2 {}
T {BIT 2} 1340 -440 0 0 0.4 0.4 {}
T {4 + 4 half units of 26 uA, each its own mismatch draw} 1340 530 0 0 0.2 0.2 {}
T {switches 6 um wide, 1.5 um per half unit, triode} 1340 555 0 0 0.2 0.2 {}
T {BIT 3} 2020 -440 0 0 0.4 0.4 {}
T {8 + 8 half units of 26 uA, each its own mismatch draw} 2020 530 0 0 0.2 0.2 {}
T {switches 12 um wide, 1.5 um per half unit, triode} 2020 555 0 0 0.2 0.2 {}
T {BIT 4} 2700 -440 0 0 0.4 0.4 {}
T {16 + 16 half units of 26 uA, each its own mismatch draw} 2700 530 0 0 0.2 0.2 {}
T {switches 24 um wide, 1.5 um per half unit, triode} 2700 555 0 0 0.2 0.2 {}
T {100 uA diode, 0.87 of four units for a 15 % larger full scale} -760 530 0 0 0.2 0.2 {}
T {0.29 mA keep-alive} -560 555 0 0 0.2 0.2 {}
T {body on source for a 1.5 V drain, in an isolated p-well,} 3420 95 0 0 0.2 0.2 {}
T {about 28 fF at the drain at 11.6 GHz} 3420 118 0 0 0.2 0.2 {}
T {SIGN-MAGNITUDE CURRENT DAC} -880 -760 0 0 0.5 0.5 {}
T {half units and diode 0.71 um long at the same W/L: twice the first area halves the unit mismatch variance, the largest share of vm_phase under mismatch} -880 -700 0 0 0.2 0.2 {}
C {devices/ipin.sym} 2700 100 0 1 {name=pgga1_4 lab=ga1_4}
C {devices/ipin.sym} 2840 100 0 1 {name=pgga2_4 lab=ga2_4}
C {devices/ipin.sym} 3020 100 0 1 {name=pggb1_4 lab=gb1_4}
C {devices/ipin.sym} 3160 100 0 1 {name=pggb2_4 lab=gb2_4}
C {devices/ipin.sym} 2020 100 0 1 {name=pgga1_3 lab=ga1_3}
C {devices/ipin.sym} 2160 100 0 1 {name=pgga2_3 lab=ga2_3}
C {devices/ipin.sym} 2340 100 0 1 {name=pggb1_3 lab=gb1_3}
C {devices/ipin.sym} 2480 100 0 1 {name=pggb2_3 lab=gb2_3}
C {devices/ipin.sym} 1340 100 0 1 {name=pgga1_2 lab=ga1_2}
C {devices/ipin.sym} 1480 100 0 1 {name=pgga2_2 lab=ga2_2}
C {devices/ipin.sym} 1660 100 0 1 {name=pggb1_2 lab=gb1_2}
C {devices/ipin.sym} 1800 100 0 1 {name=pggb2_2 lab=gb2_2}
C {devices/ipin.sym} 660 100 0 1 {name=pgga1_1 lab=ga1_1}
C {devices/ipin.sym} 800 100 0 1 {name=pgga2_1 lab=ga2_1}
C {devices/ipin.sym} 980 100 0 1 {name=pggb1_1 lab=gb1_1}
C {devices/ipin.sym} 1120 100 0 1 {name=pggb2_1 lab=gb2_1}
C {devices/ipin.sym} -20 100 0 1 {name=pgga1_0 lab=ga1_0}
C {devices/ipin.sym} 120 100 0 1 {name=pgga2_0 lab=ga2_0}
C {devices/ipin.sym} 300 100 0 1 {name=pggb1_0 lab=gb1_0}
C {devices/ipin.sym} 440 100 0 1 {name=pggb2_0 lab=gb2_0}
C {devices/iopin.sym} 3460 -200 3 0 {name=p102 lab=e1}
C {devices/iopin.sym} 3640 -200 3 0 {name=p104 lab=e2}
C {devices/ipin.sym} -840 360 0 0 {name=p88 lab=iref}
C {devices/ipin.sym} 3550 -200 1 0 {name=p101 lab=vcas}
C {devices/iopin.sym} -880 -640 0 1 {name=p106 lab=vlogic}
C {devices/iopin.sym} -880 -600 0 1 {name=p108 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.435p ad=0.435p ps=3.58u pd=3.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 250 0 0 {name=M37 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.435p ad=0.435p ps=3.58u pd=3.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 250 0 0 {name=M38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.435p ad=0.435p ps=3.58u pd=3.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 250 0 0 {name=M39 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.435p ad=0.435p ps=3.58u pd=3.58u}
C {devices/lab_pin.sym} 70 250 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 210 250 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 390 250 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 530 250 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 420 0 0 {name=MU0A l=0.71u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3393p ad=0.3393p ps=2.92u pd=2.92u}
C {devices/lab_pin.sym} 20 310 0 0 {name=l12 sig_type=std_logic lab=ha_0}
C {devices/lab_pin.sym} 90 475 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 140 420 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 420 0 0 {name=MU0B l=0.71u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3393p ad=0.3393p ps=2.92u pd=2.92u}
C {devices/lab_pin.sym} 340 310 0 0 {name=l15 sig_type=std_logic lab=hb_0}
C {devices/lab_pin.sym} 410 475 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 460 420 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 250 0 0 {name=M68 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 250 0 0 {name=M69 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=M70 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 250 0 0 {name=M71 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {devices/lab_pin.sym} 750 250 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 890 250 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1070 250 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1210 250 0 1 {name=l25 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 420 0 0 {name=MU1A[1:0] l=0.71u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3393p ad=0.3393p ps=2.92u pd=2.92u}
C {devices/lab_pin.sym} 700 310 0 0 {name=l29 sig_type=std_logic lab=ha_1}
C {devices/lab_pin.sym} 770 475 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 420 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1070 420 0 0 {name=MU1B[1:0] l=0.71u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3393p ad=0.3393p ps=2.92u pd=2.92u}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l32 sig_type=std_logic lab=hb_1}
C {devices/lab_pin.sym} 1090 475 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1140 420 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 250 0 0 {name=M100 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=0.87p ps=7.16u pd=0.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=M101 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=0.87p ps=7.16u pd=0.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 250 0 0 {name=M102 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=0.87p ps=7.16u pd=0.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 250 0 0 {name=M103 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=0.87p ps=7.16u pd=0.58u}
C {devices/lab_pin.sym} 1430 250 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1570 250 0 1 {name=l38 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1750 250 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1890 250 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 420 0 0 {name=MU2A[3:0] l=0.71u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3393p ad=0.3393p ps=2.92u pd=2.92u}
C {devices/lab_pin.sym} 1380 310 0 0 {name=l46 sig_type=std_logic lab=ha_2}
C {devices/lab_pin.sym} 1450 475 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 420 0 0 {name=MU2B[3:0] l=0.71u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3393p ad=0.3393p ps=2.92u pd=2.92u}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l49 sig_type=std_logic lab=hb_2}
C {devices/lab_pin.sym} 1770 475 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 250 0 0 {name=M132 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.61p ad=1.74p ps=7.74u pd=1.16u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 250 0 0 {name=M133 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.61p ad=1.74p ps=7.74u pd=1.16u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 250 0 0 {name=M134 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.61p ad=1.74p ps=7.74u pd=1.16u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 250 0 0 {name=M135 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.61p ad=1.74p ps=7.74u pd=1.16u}
C {devices/lab_pin.sym} 2110 250 0 1 {name=l53 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2250 250 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2430 250 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2570 250 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2110 420 0 0 {name=MU3A[7:0] l=0.71u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3393p ad=0.3393p ps=2.92u pd=2.92u}
C {devices/lab_pin.sym} 2060 310 0 0 {name=l63 sig_type=std_logic lab=ha_3}
C {devices/lab_pin.sym} 2130 475 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2180 420 0 1 {name=l65 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2430 420 0 0 {name=MU3B[7:0] l=0.71u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3393p ad=0.3393p ps=2.92u pd=2.92u}
C {devices/lab_pin.sym} 2380 310 0 0 {name=l66 sig_type=std_logic lab=hb_3}
C {devices/lab_pin.sym} 2450 475 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2500 420 0 1 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 250 0 0 {name=M164 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=3.48p ps=8.9u pd=2.32u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 250 0 0 {name=M165 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=3.48p ps=8.9u pd=2.32u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 250 0 0 {name=M166 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=3.48p ps=8.9u pd=2.32u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 250 0 0 {name=M167 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.35p ad=3.48p ps=8.9u pd=2.32u}
C {devices/lab_pin.sym} 2790 250 0 1 {name=l70 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2930 250 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3110 250 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3250 250 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2790 420 0 0 {name=MU4A[15:0] l=0.71u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3393p ad=0.3393p ps=2.92u pd=2.92u}
C {devices/lab_pin.sym} 2740 310 0 0 {name=l80 sig_type=std_logic lab=ha_4}
C {devices/lab_pin.sym} 2810 475 0 1 {name=l81 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2860 420 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3110 420 0 0 {name=MU4B[15:0] l=0.71u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3393p ad=0.3393p ps=2.92u pd=2.92u}
C {devices/lab_pin.sym} 3060 310 0 0 {name=l83 sig_type=std_logic lab=hb_4}
C {devices/lab_pin.sym} 3130 475 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3180 420 0 1 {name=l85 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -520 160 0 0 {name=l86 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -360 190 0 0 {name=l87 sig_type=std_logic lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 420 0 0 {name=M1 l=0.71u w=4.07u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.1803p ad=0.5902p ps=5.23u pd=0.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 420 0 0 {name=M2 l=0.5u w=9.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.001p ad=1.334p ps=6.34u pd=1.16u}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 420 0 0 {name=M3 l=0.5u w=9.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.001p ad=1.334p ps=6.34u pd=1.16u}
C {devices/lab_pin.sym} -680 475 0 1 {name=l89 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -630 420 0 1 {name=l90 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -520 475 0 1 {name=l91 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -470 420 0 1 {name=l92 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -360 475 0 1 {name=l93 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -310 420 0 1 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 0 0 1 {name=M4 l=0.13u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.96p ad=6.38p ps=10.96u pd=6.38u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 0 0 0 {name=M5 l=0.13u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.96p ad=6.38p ps=10.96u pd=6.38u}
C {devices/lab_pin.sym} -820 -640 0 1 {name=l107 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} -820 -600 0 1 {name=l109 sig_type=std_logic lab=gnd}
