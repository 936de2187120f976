v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdrv0"
}
V {}
S {}
E {}
L 4 -40 -160 500 -160 {}
L 4 500 -160 500 0 {}
L 4 500 0 -40 0 {}
L 4 -40 0 -40 -160 {}
L 4 -60 -120 -40 -120 {}
L 4 -60 -80 -40 -80 {}
L 4 -60 -40 -40 -40 {}
L 4 0 0 0 20 {}
L 4 140 0 140 20 {}
L 4 320 0 320 20 {}
L 4 460 0 460 20 {}
L 4 230 0 230 20 {}
L 4 230 -180 230 -160 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=m dir=in}
B 5 -62.5 -82.5 -57.5 -77.5 {name=s dir=in}
B 5 -62.5 -122.5 -57.5 -117.5 {name=sb dir=in}
B 5 -2.5 17.5 2.5 22.5 {name=ga1 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=ga2 dir=out}
B 5 317.5 17.5 322.5 22.5 {name=gb1 dir=out}
B 5 457.5 17.5 462.5 22.5 {name=gb2 dir=out}
B 5 227.5 -182.5 232.5 -177.5 {name=vlogic dir=inout}
B 5 227.5 17.5 232.5 22.5 {name=gnd dir=inout}
T {@symname} 150 -110 0 0 0.3 0.3 {}
T {make before break} 150 -75 0 0 0.2 0.2 {}
T {@name} -40 -185 0 0 0.2 0.2 {}
T {m} -35 -47 0 0 0.2 0.2 {}
T {s} -35 -87 0 0 0.2 0.2 {}
T {sb} -35 -127 0 0 0.2 0.2 {}
T {ga1} -10 -22 0 0 0.2 0.2 {}
T {ga2} 130 -22 0 0 0.2 0.2 {}
T {gb1} 310 -22 0 0 0.2 0.2 {}
T {gb2} 450 -22 0 0 0.2 0.2 {}
T {gnd} 220 -22 0 0 0.15 0.15 {}
T {vlogic} 212 -155 0 0 0.2 0.2 {}
