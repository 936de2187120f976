Emitter node at 11.6 GHz: the quads' emitter nodes with both DACs, the core and the route between them

.include $ROOT/spice/vector_modulator.spice
.option method=gear reltol=1e-4

* The quads are held off (bases at 0.3 V) and every emitter node is held at 0.95 V, where it sits in
* operation, so the cascodes carry their current. The I DAC is at +31 and the Q DAC at -31, so each
* side has one cascode at full scale and one at its keep-alive current. One copy of the circuit per
* emitter node drives that node alone, the others staying at AC ground.
* Bare npn13G2 pairs at the same bias give the quads' own emitter junctions, which are taken off:
* the figure is the cascode drains and the wiring, the budget of the code-dependent phase.

Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vlogic}
Vbase base 0 0.3
Vcas vcas_source 0 1.05
Rcas vcas_source vcas 1k
Vhold hold 0 0.95

.subckt node_bench ei1 ei2 eq1 eq2 vdd vlogic base vcas
Iref_i 0 iref_i 100u
Rref_i iref_i 0 1meg
Iref_q 0 iref_q 100u
Rref_q iref_q 0 1meg
xcore vdd vdd vdd vdd ei1 ei2 eq1 eq2 base outp outn vdd 0 vga_core
xroute_i ei1 ei2 0 emitter_route
xroute_q eq1 eq2 0 emitter_route
xlogic_i vlogic vlogic vlogic vlogic vlogic 0 i_ga1_4 i_ga2_4 i_gb1_4 i_gb2_4 i_ga1_3 i_ga2_3 i_gb1_3 i_gb2_3
+ i_ga1_2 i_ga2_2 i_gb1_2 i_gb2_2 i_ga1_1 i_ga2_1 i_gb1_1 i_gb2_1 i_ga1_0 i_ga2_0 i_gb1_0 i_gb2_0 vlogic 0 dac_logic
xdac_i i_ga1_4 i_ga2_4 i_gb1_4 i_gb2_4 i_ga1_3 i_ga2_3 i_gb1_3 i_gb2_3 i_ga1_2 i_ga2_2 i_gb1_2 i_gb2_2
+ i_ga1_1 i_ga2_1 i_gb1_1 i_gb2_1 i_ga1_0 i_ga2_0 i_gb1_0 i_gb2_0 ei1 ei2 iref_i vcas vlogic 0 dac
xlogic_q vlogic vlogic vlogic vlogic vlogic vlogic q_ga1_4 q_ga2_4 q_gb1_4 q_gb2_4 q_ga1_3 q_ga2_3 q_gb1_3 q_gb2_3
+ q_ga1_2 q_ga2_2 q_gb1_2 q_gb2_2 q_ga1_1 q_ga2_1 q_gb1_1 q_gb2_1 q_ga1_0 q_ga2_0 q_gb1_0 q_gb2_0 vlogic 0 dac_logic
xdac_q q_ga1_4 q_ga2_4 q_gb1_4 q_gb2_4 q_ga1_3 q_ga2_3 q_gb1_3 q_gb2_3 q_ga1_2 q_ga2_2 q_gb1_2 q_gb2_2
+ q_ga1_1 q_ga2_1 q_gb1_1 q_gb2_1 q_ga1_0 q_ga2_0 q_gb1_0 q_gb2_0 eq1 eq2 iref_q vcas vlogic 0 dac
.ends node_bench

Vei1 hold ei1_drive DC 0 AC 1
Vei2 hold ei2_drive DC 0 AC 1
Veq1 hold eq1_drive DC 0 AC 1
Veq2 hold eq2_drive DC 0 AC 1
xei1 ei1_drive hold hold hold vdd vlogic base vcas node_bench
xei2 hold ei2_drive hold hold vdd vlogic base vcas node_bench
xeq1 hold hold eq1_drive hold vdd vlogic base vcas node_bench
xeq2 hold hold hold eq2_drive vdd vlogic base vcas node_bench

* JUNCTIONS
Vjunction hold junction DC 0 AC 1
xq1 vdd base junction 0 npn13G2 Nx=1
xq2 vdd base junction 0 npn13G2 Nx=1

.control
set num_threads=1
op
print i(vei1) i(vei2) i(veq1) i(veq2)
ac lin 1 11.6e9 11.6e9
let omega = 2*pi*11.6e9
let junction_ff = -imag(i(vjunction))/omega*1e15
let ei1_ff = -imag(i(vei1))/omega*1e15 - junction_ff
let ei2_ff = -imag(i(vei2))/omega*1e15 - junction_ff
let eq1_ff = -imag(i(veq1))/omega*1e15 - junction_ff
let eq2_ff = -imag(i(veq2))/omega*1e15 - junction_ff
let e1_ff = (ei1_ff + eq1_ff + abs(ei1_ff - eq1_ff))/2
let e2_ff = (ei2_ff + eq2_ff + abs(ei2_ff - eq2_ff))/2
print junction_ff ei1_ff ei2_ff eq1_ff eq2_ff
print e1_ff e2_ff
.endc

.end
