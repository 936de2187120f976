v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1670 -930 -1670 -960 {lab=vdd}
N -1670 -960 -1180 -960 {lab=vdd}
N -1180 -960 -1180 -930 {lab=vdd}
N -1630 -900 -1300 -900 {lab=mirror_gate}
N -1300 -900 -1220 -900 {lab=mirror_gate}
N -1670 -870 -1670 -810 {lab=mirror_drain}
N -1670 -750 -1670 -720 {lab=mirror_gate}
N -1670 -720 -1670 -680 {lab=mirror_gate}
N -1670 -720 -1300 -720 {lab=mirror_gate}
N -1300 -720 -1300 -900 {lab=mirror_gate}
N -1180 -870 -1180 -810 {lab=mirror_out}
N -1180 -750 -1180 -690 {lab=cascode_upper}
N -1180 -630 -1180 -570 {lab=cascode_lower}
N -1180 -510 -1180 -480 {lab=gate_bias}
N -1180 -480 -1180 -460 {lab=gate_bias}
N -1180 -480 -1100 -480 {lab=gate_bias}
N -1180 -400 -1180 -380 {lab=tail_bias}
N -1180 -380 -1180 -360 {lab=tail_bias}
N -1220 -330 -1240 -330 {lab=tail_bias}
N -1240 -330 -1240 -380 {lab=tail_bias}
N -1240 -380 -1180 -380 {lab=tail_bias}
N -1240 -330 -1240 -250 {lab=tail_bias}
N -1240 -250 -1060 -250 {lab=tail_bias}
N -1060 -250 -1060 -230 {lab=tail_bias}
N -1670 -620 -1670 -570 {lab=ref_collector}
N -1670 -510 -1670 -480 {lab=ref_emitter}
N -1670 -420 -1670 -380 {lab=ref_switch}
N -1280 -20 -1280 -5 {lab=en_n}
N -1280 -5 -1280 10 {lab=en_n}
N -1280 -5 -1220 -5 {lab=en_n}
N -1220 -5 -1160 -5 {lab=en_n}
N -1220 -5 -1220 10 {lab=en_n}
N -1320 -50 -1340 -50 {lab=en}
N -1340 -50 -1340 -5 {lab=en}
N -1340 -5 -1340 40 {lab=en}
N -1340 40 -1320 40 {lab=en}
N -1340 -5 -1400 -5 {lab=en}
N -300 -670 -300 -590 {lab=drain_p}
N -300 -530 -300 -490 {lab=source_p}
N -300 -490 -300 -450 {lab=source_p}
N -300 -490 -30 -490 {lab=source_p}
N -340 -560 -400 -560 {lab=gate_p}
N -400 -560 -440 -560 {lab=gate_p}
N -400 -560 -400 -530 {lab=gate_p}
N -500 -560 -560 -560 {lab=rfp}
N 300 -670 300 -590 {lab=drain_n}
N 300 -530 300 -490 {lab=source_n}
N 300 -490 300 -450 {lab=source_n}
N 300 -490 30 -490 {lab=source_n}
N 340 -560 400 -560 {lab=gate_n}
N 400 -560 440 -560 {lab=gate_n}
N 400 -560 400 -530 {lab=gate_n}
N 500 -560 560 -560 {lab=rfn}
N -340 -420 -360 -420 {lab=tail_bias}
N -360 -420 -360 -250 {lab=tail_bias}
N 340 -420 360 -420 {lab=tail_bias}
N 360 -420 360 -250 {lab=tail_bias}
N -1060 -250 -360 -250 {lab=tail_bias}
N -360 -250 360 -250 {lab=tail_bias}
N -560 -950 -560 -990 {lab=outn}
N -600 -920 -600 -860 {lab=base_p}
N -560 -890 -560 -820 {lab=emitter_p}
N -490 -950 -490 -990 {lab=outn}
N -530 -920 -530 -860 {lab=base_p}
N -490 -890 -490 -820 {lab=emitter_p}
N -420 -950 -420 -990 {lab=outn}
N -460 -920 -460 -860 {lab=base_p}
N -420 -890 -420 -820 {lab=emitter_p}
N -350 -950 -350 -990 {lab=outn}
N -390 -920 -390 -860 {lab=base_p}
N -350 -890 -350 -820 {lab=emitter_p}
N -560 -990 -490 -990 {lab=outn}
N -490 -990 -420 -990 {lab=outn}
N -420 -990 -350 -990 {lab=outn}
N -600 -860 -530 -860 {lab=base_p}
N -530 -860 -460 -860 {lab=base_p}
N -460 -860 -390 -860 {lab=base_p}
N -280 -950 -280 -990 {lab=outp}
N -320 -920 -320 -860 {lab=base_n}
N -280 -890 -280 -820 {lab=emitter_p}
N -210 -950 -210 -990 {lab=outp}
N -250 -920 -250 -860 {lab=base_n}
N -210 -890 -210 -820 {lab=emitter_p}
N -140 -950 -140 -990 {lab=outp}
N -180 -920 -180 -860 {lab=base_n}
N -140 -890 -140 -820 {lab=emitter_p}
N -70 -950 -70 -990 {lab=outp}
N -110 -920 -110 -860 {lab=base_n}
N -70 -890 -70 -820 {lab=emitter_p}
N -280 -990 -210 -990 {lab=outp}
N -210 -990 -140 -990 {lab=outp}
N -140 -990 -70 -990 {lab=outp}
N -320 -860 -250 -860 {lab=base_n}
N -250 -860 -180 -860 {lab=base_n}
N -180 -860 -110 -860 {lab=base_n}
N 80 -950 80 -990 {lab=outp}
N 40 -920 40 -860 {lab=base_p}
N 80 -890 80 -820 {lab=emitter_n}
N 150 -950 150 -990 {lab=outp}
N 110 -920 110 -860 {lab=base_p}
N 150 -890 150 -820 {lab=emitter_n}
N 220 -950 220 -990 {lab=outp}
N 180 -920 180 -860 {lab=base_p}
N 220 -890 220 -820 {lab=emitter_n}
N 290 -950 290 -990 {lab=outp}
N 250 -920 250 -860 {lab=base_p}
N 290 -890 290 -820 {lab=emitter_n}
N 80 -990 150 -990 {lab=outp}
N 150 -990 220 -990 {lab=outp}
N 220 -990 290 -990 {lab=outp}
N 40 -860 110 -860 {lab=base_p}
N 110 -860 180 -860 {lab=base_p}
N 180 -860 250 -860 {lab=base_p}
N 360 -950 360 -990 {lab=outn}
N 320 -920 320 -860 {lab=base_n}
N 360 -890 360 -820 {lab=emitter_n}
N 430 -950 430 -990 {lab=outn}
N 390 -920 390 -860 {lab=base_n}
N 430 -890 430 -820 {lab=emitter_n}
N 500 -950 500 -990 {lab=outn}
N 460 -920 460 -860 {lab=base_n}
N 500 -890 500 -820 {lab=emitter_n}
N 570 -950 570 -990 {lab=outn}
N 530 -920 530 -860 {lab=base_n}
N 570 -890 570 -820 {lab=emitter_n}
N 360 -990 430 -990 {lab=outn}
N 430 -990 500 -990 {lab=outn}
N 500 -990 570 -990 {lab=outn}
N 320 -860 390 -860 {lab=base_n}
N 390 -860 460 -860 {lab=base_n}
N 460 -860 530 -860 {lab=base_n}
N -560 -820 -490 -820 {lab=emitter_p}
N -490 -820 -420 -820 {lab=emitter_p}
N -420 -820 -350 -820 {lab=emitter_p}
N -350 -820 -300 -820 {lab=emitter_p}
N -300 -820 -280 -820 {lab=emitter_p}
N -280 -820 -210 -820 {lab=emitter_p}
N -210 -820 -140 -820 {lab=emitter_p}
N -140 -820 -70 -820 {lab=emitter_p}
N -300 -820 -300 -730 {lab=emitter_p}
N 80 -820 150 -820 {lab=emitter_n}
N 150 -820 220 -820 {lab=emitter_n}
N 220 -820 290 -820 {lab=emitter_n}
N 290 -820 300 -820 {lab=emitter_n}
N 300 -820 360 -820 {lab=emitter_n}
N 360 -820 430 -820 {lab=emitter_n}
N 430 -820 500 -820 {lab=emitter_n}
N 500 -820 570 -820 {lab=emitter_n}
N 300 -820 300 -730 {lab=emitter_n}
N -280 -990 -280 -1020 {lab=outp}
N -280 -1020 0 -1020 {lab=outp}
N 0 -1020 290 -1020 {lab=outp}
N 290 -1020 290 -990 {lab=outp}
N -560 -990 -560 -1140 {lab=outn}
N 570 -990 570 -1140 {lab=outn}
N 570 -1140 -560 -1140 {lab=outn}
N -560 -1250 -240 -1250 {lab=load_top}
N -240 -1250 0 -1250 {lab=load_top}
N -560 -1230 -560 -1250 {lab=load_top}
N 0 -1230 0 -1250 {lab=load_top}
N -240 -1290 -240 -1250 {lab=load_top}
N -280 -1320 -280 -1380 {lab=vdd}
N -280 -1380 -240 -1380 {lab=vdd}
N -240 -1380 -240 -1350 {lab=vdd}
N -560 -1170 -560 -1140 {lab=outn}
N 0 -1170 0 -1100 {lab=outp}
N 0 -1100 0 -1020 {lab=outp}
N 0 -1100 500 -1100 {lab=outp}
N 500 -1100 500 -1070 {lab=outp}
N 570 -1140 700 -1140 {lab=outn}
N 700 -1140 700 -1070 {lab=outn}
N 1020 -820 900 -820 {lab=base_p}
N 900 -820 900 -790 {lab=base_p}
N 900 -820 820 -820 {lab=base_p}
N 1020 -620 900 -620 {lab=base_n}
N 900 -620 900 -590 {lab=base_n}
N 900 -620 820 -620 {lab=base_n}
N 1080 -820 1160 -820 {lab=lop}
N 1080 -620 1160 -620 {lab=lon}
C {devices/ipin.sym} -560 -560 0 0 {name=p38 lab=rfp}
C {devices/ipin.sym} 560 -560 2 0 {name=p45 lab=rfn}
C {devices/ipin.sym} 1160 -820 2 0 {name=p76 lab=lop}
C {devices/ipin.sym} 1160 -620 2 0 {name=p77 lab=lon}
C {devices/ipin.sym} 1160 -260 0 0 {name=p80 lab=en}
C {devices/ipin.sym} 1160 -220 0 0 {name=p81 lab=vb}
C {devices/ipin.sym} 1160 -180 0 0 {name=p82 lab=vbq}
C {devices/ipin.sym} 1160 -140 0 0 {name=p83 lab=vcas}
C {devices/opin.sym} 500 -1100 0 0 {name=p70 lab=outp}
C {devices/opin.sym} 700 -1140 0 0 {name=p71 lab=outn}
C {devices/iopin.sym} 1160 -100 0 0 {name=p84 lab=vdd}
C {devices/iopin.sym} 1160 -60 0 0 {name=p85 lab=vlogic}
C {devices/iopin.sym} 1160 -20 0 0 {name=p86 lab=gnd}
T {SELF-TEST MIXER} -1800 -1450 0 0 0.5 0.5 {}
T {Off with en low: the reference npn has no emitter path and en_n holds the tail gates at gnd.} -1800 -1390 0 0 0.25 0.25 {}
T {TAIL REFERENCE} -1800 -1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1650 -900 0 1 {name=M9 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=6.8p ps=32u pd=21.4u}
T {mirror, 100 uA} -1560 -955 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -900 0 0 {name=M10 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=6.8p ps=32u pd=21.4u}
T {copy, 100 uA} -1060 -910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1650 -780 0 1 {name=M11 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=6.8p ps=32u pd=21.4u}
T {on vbq like M12, so M9 and M10 match} -1560 -835 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -780 0 0 {name=M12 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=6.8p ps=32u pd=21.4u}
T {cascodes on vbq, vcas and ref_emitter} -1060 -790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -660 0 0 {name=M13 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=6.8p ps=32u pd=21.4u}
T {share the drop from vdd to gate_bias, on and off} -1060 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -540 0 0 {name=M14 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=6.8p ps=32u pd=21.4u}
T {ref_emitter is 0.3 V on and 0.55 V off} -1060 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -1650 -650 0 1 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
T {cascode on vbq, V_CE below 1.5 V} -1560 -695 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -1650 -540 0 1 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
T {unit on vb: 100 uA as in the bias cell} -1560 -585 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -1670 -450 0 0 {name=R4 w=0.5u l=6.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3.5 kOhm less the switch} -1560 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1650 -350 0 1 {name=M8 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=11.4u pd=5.68u}
T {en low opens the emitter} -1560 -395 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -1180 -430 0 0 {name=R5 w=0.5u l=7.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {4 kOhm: 0.4 V puts the input gates below vcas} -1040 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -330 0 0 {name=M5 l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.04p ps=13.4u pd=6.68u}
T {tail reference, 1:5 to M3 and M4} -1060 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 -200 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {tail gates to gnd when off} -1040 -160 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -1450 -960 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1670 -900 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1180 -900 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1670 -780 0 0 {name=l4 sig_type=std_logic lab=mirror_drain}
C {devices/lab_pin.sym} -1630 -780 0 1 {name=l5 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} -1220 -780 0 0 {name=l6 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} -1180 -780 0 1 {name=l7 sig_type=std_logic lab=mirror_out}
C {devices/lab_pin.sym} -1180 -660 0 1 {name=l8 sig_type=std_logic lab=cascode_upper}
C {devices/lab_pin.sym} -1220 -660 0 0 {name=l9 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -1180 -540 0 1 {name=l10 sig_type=std_logic lab=cascode_lower}
C {devices/lab_pin.sym} -1220 -540 0 0 {name=l11 sig_type=std_logic lab=ref_emitter}
C {devices/lab_pin.sym} -1100 -480 0 1 {name=l12 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} -1180 -300 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1180 -330 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1060 -170 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1060 -200 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1100 -200 0 0 {name=l17 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -1630 -650 0 1 {name=l18 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} -1670 -650 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1630 -540 0 1 {name=l20 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -1670 -540 0 0 {name=l21 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1630 -350 0 1 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -1670 -320 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1670 -350 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {ENABLE} -1800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -50 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {inverter on vlogic} -1260 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 40 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -1160 -5 0 1 {name=l25 sig_type=std_logic lab=en_n}
C {sg13g2_pr/cap_cmim.sym} -1220 40 0 0 {name=C8 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {10 fF: en edges kick en_n less than 20 mV past vlogic} -1180 90 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -1220 70 0 0 {name=l26 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1400 -5 0 0 {name=l27 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -1280 -80 0 1 {name=l28 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} -1280 -50 0 1 {name=l29 sig_type=std_logic lab=vlogic}
C {devices/lab_pin.sym} -1280 70 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -1280 40 0 1 {name=l31 sig_type=std_logic lab=gnd}
T {INPUT PAIR AND CASCODES} -660 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -700 0 0 {name=M6 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=6.8p ps=28.4u pd=22.7u}
T {cascode on vcas, body on source} -580 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -560 0 0 {name=M1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=4.08p ps=20u pd=13.4u}
T {24 um for a low V_GS, so V_DS is 0.3 V at tt} -740 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -420 0 0 {name=M3 l=0.3u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=10.2p ps=42.7u pd=32u}
T {0.5 mA at 0.2 V V_DS} -560 -420 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -300 -700 0 1 {name=l32 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -340 -700 0 0 {name=l33 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -300 -560 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -300 -420 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -300 -390 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -470 -560 1 0 {name=C1 model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
T {80 fF from the LO port} -530 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -400 -500 0 0 {name=R1 w=0.5u l=38.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {20k from gate_bias} -550 -460 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -400 -470 0 0 {name=l37 sig_type=std_logic lab=gate_bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -700 0 1 {name=M7 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=6.8p ps=28.4u pd=22.7u}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -560 0 1 {name=M2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=4.08p ps=20u pd=13.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -420 0 1 {name=M4 l=0.3u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=10.2p ps=42.7u pd=32u}
C {devices/lab_pin.sym} 300 -700 0 0 {name=l39 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 340 -700 0 1 {name=l40 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l41 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 300 -420 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 300 -390 0 0 {name=l43 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 470 -560 1 0 {name=C2 model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=R2 w=0.5u l=38.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -470 0 1 {name=l44 sig_type=std_logic lab=gate_bias}
C {sg13g2_pr/rppd.sym} 0 -490 1 0 {name=R3 w=1u l=1.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {330 Ohm degeneration} -70 -570 0 0 0.25 0.25 {}
T {QUAD, 4 npn13G2 in parallel at each position} -660 -1080 0 0 0.3 0.3 {}
T {each instance draws its own area mismatch, so four halve the pair offset} -660 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -580 -920 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -560 -920 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -510 -920 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -490 -920 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -440 -920 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -420 -920 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -370 -920 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -350 -920 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -600 -860 0 0 {name=l50 sig_type=std_logic lab=base_p}
C {sg13g2_pr/npn13G2.sym} -300 -920 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -280 -920 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -230 -920 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -210 -920 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -160 -920 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -140 -920 0 1 {name=l53 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -90 -920 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -70 -920 0 1 {name=l54 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -320 -860 0 0 {name=l55 sig_type=std_logic lab=base_n}
C {sg13g2_pr/npn13G2.sym} 60 -920 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 80 -920 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 130 -920 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 150 -920 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -920 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -920 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 270 -920 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 290 -920 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 40 -860 0 0 {name=l60 sig_type=std_logic lab=base_p}
C {sg13g2_pr/npn13G2.sym} 340 -920 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 360 -920 0 1 {name=l61 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 410 -920 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 430 -920 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 480 -920 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 -920 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 550 -920 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 570 -920 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 320 -860 0 0 {name=l65 sig_type=std_logic lab=base_n}
T {LOAD AND FILTER} 660 -1400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -560 -1200 0 0 {name=R8 w=4u l=5.92u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {420 Ohm, 24 um2 for 0.3 % matching} -980 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=R9 w=4u l=5.92u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -260 -1320 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=10}
T {diode Nx=10 tracks the quad V_BE} -220 -1350 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -240 -1380 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 -1320 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 500 -1040 0 0 {name=C5 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF: with the 2 pF pad, 1.3 ns} 460 -980 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -1040 0 0 {name=C6 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1010 0 0 {name=l68 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 700 -1010 0 0 {name=l69 sig_type=std_logic lab=gnd}
T {LO FROM THE VCO} 820 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -820 1 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {300 fF keeps the VCO swing at the bases} 880 -910 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -620 1 0 {name=C4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 -760 0 0 {name=R6 w=0.5u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {10k from vbq} 930 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 -560 0 0 {name=R7 w=0.5u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -820 0 0 {name=l72 sig_type=std_logic lab=base_p}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l73 sig_type=std_logic lab=base_n}
C {devices/lab_pin.sym} 900 -730 0 0 {name=l74 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l75 sig_type=std_logic lab=vbq}
C {sg13g2_pr/cap_cmim.sym} 1100 -420 0 0 {name=C7 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF holds vcas against gate kicks} 1140 -430 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1100 -450 0 0 {name=l78 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1100 -390 0 0 {name=l79 sig_type=std_logic lab=gnd}
T {PORTS} 1100 -300 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -1300 -720 0 0 {name=l87 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} -1670 -870 0 0 {name=l88 sig_type=std_logic lab=mirror_drain}
C {devices/lab_pin.sym} -1180 -870 0 1 {name=l89 sig_type=std_logic lab=mirror_out}
C {devices/lab_pin.sym} -1180 -750 0 1 {name=l90 sig_type=std_logic lab=cascode_upper}
C {devices/lab_pin.sym} -1180 -630 0 1 {name=l91 sig_type=std_logic lab=cascode_lower}
C {devices/lab_pin.sym} -1670 -620 0 0 {name=l92 sig_type=std_logic lab=ref_collector}
C {devices/lab_pin.sym} -1670 -510 0 0 {name=l93 sig_type=std_logic lab=ref_emitter}
C {devices/lab_pin.sym} -1670 -420 0 0 {name=l94 sig_type=std_logic lab=ref_switch}
C {devices/lab_pin.sym} -400 -560 0 0 {name=l95 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} -300 -590 0 1 {name=l96 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 300 -590 0 0 {name=l97 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 400 -560 0 1 {name=l98 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} -300 -490 0 0 {name=l99 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 300 -490 0 1 {name=l100 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} -300 -820 0 0 {name=l101 sig_type=std_logic lab=emitter_p}
C {devices/lab_pin.sym} 300 -820 0 1 {name=l102 sig_type=std_logic lab=emitter_n}
C {devices/lab_pin.sym} -240 -1250 0 1 {name=l103 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} -1060 -250 0 1 {name=l104 sig_type=std_logic lab=tail_bias}
