v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -700 0 -660 {}
N 0 -660 0 -530 {}
N 900 -700 900 -600 {}
N 900 -600 900 -530 {}
N 0 -530 80 -530 {}
N 900 -530 820 -530 {}
N 80 -470 140 -470 {}
N 140 -470 290 -470 {}
N 290 -470 390 -470 {}
N 390 -470 410 -470 {}
N 490 -470 510 -470 {}
N 510 -470 610 -470 {}
N 610 -470 760 -470 {}
N 760 -470 820 -470 {}
N 450 -500 450 -530 {}
N 450 -440 450 -420 {}
N 140 -410 140 -370 {}
N 760 -410 760 -370 {}
N 140 -370 450 -370 {}
N 450 -370 760 -370 {}
N 450 -370 450 -330 {}
N -160 -680 -100 -680 {}
T {VARACTOR NETWORK} -160 -840 0 0 0.5 0.5 {}
T {A leaf of its own, kept as a schematic: Magic cannot extract the kit's varicaps, and the kit's substrate diode stops hot runs} 1000 -720 0 0 0.2 0.2 {}
T {with the substrate pin on gnd, where silicon and a layout put it} 1000 -695 0 0 0.2 0.2 {}
T {CV: eleven varactors, each its own mismatch draw. Own format, because the kit symbol lists its pins} 1000 -640 0 0 0.2 0.2 {}
T {out of subckt order. bn is on vtune because the kit substrate diode (vj = 0.1 V) stops transients} 1000 -615 0 0 0.2 0.2 {}
T {above 52 C with the well above the substrate. It only loads vtune, so the tank is not affected.} 1000 -590 0 0 0.2 0.2 {}
T {C9, C10: 3.6 pF, sized for a tuning range that spans the passives' spread} 1000 -550 0 0 0.2 0.2 {}
T {R12, R13: 625 Ohm gate bias from vvar: the gates settle in 4 ns after the ramp. 2 kOhm moved state 0 by 0.6 deg in top} 1000 -525 0 0 0.2 0.2 {}
T {CP9, CP10: estimated wiring of the varactor gates} 1000 -485 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -700 3 0 {name=p1 lab=tp}
C {devices/iopin.sym} 900 -700 3 0 {name=p2 lab=tn}
C {devices/ipin.sym} 450 -530 1 0 {name=p5 lab=vtune}
C {devices/ipin.sym} 450 -330 3 0 {name=p7 lab=vvar}
C {devices/iopin.sym} -160 -680 0 1 {name=p54 lab=gnd}
C {devices/lab_pin.sym} -100 -680 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 80 -500 0 0 {name=C9 model=cap_cmim w=49.1u l=49.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 820 -500 0 0 {name=C10 model=cap_cmim w=49.1u l=49.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_svaricap.sym} 450 -470 0 1 {name=CV[10:0] model=sg13_hv_svaricap w=9.74u l=0.8u Nx=8 spiceprefix=X
format="@spiceprefix@name @@G1 @@NW @@G2 @@bn @model w=@w l=@l Nx=@Nx"}
C {devices/lab_pin.sym} 390 -470 0 0 {name=l3 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 510 -470 0 1 {name=l4 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 450 -420 0 1 {name=l6 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 140 -440 2 0 {name=R12 w=4u l=9.46u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 -440 2 0 {name=R13 w=4u l=9.46u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 290 -500 2 0 {name=CP9 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 290 -530 0 0 {name=l9 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 610 -500 2 0 {name=CP10 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 610 -530 0 1 {name=l10 sig_type=std_logic lab=gnd}
