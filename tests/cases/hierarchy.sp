two-level netlist for the device walk
.subckt pair a b tail sub
xq1 a in1 tail sub npn13G2 Nx=2
xq2 b in2 tail sub npn13G2 Nx=2
xm1 tail in1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends
.subckt top_cell outp outn vdd gnd
xpair outp outn t gnd pair
xr1 vdd outp gnd rppd w=1u l=2u
.ends
x1 lop lon vdd 0 top_cell
vdd vdd 0 2.5
.control
tran 1p 1n
.endc
.end
