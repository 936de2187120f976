DAC output capacitance: e1 against e2 at 11.6 GHz with every bit split between the halves

.option method=gear reltol=1e-4

* One DAC copy per output, each driven alone so that the other output stays at AC ground.
* Magnitude 0: every A half on e1 and every B half on e2, so both cascodes carry the same
* 0.95 mA and sit at the same drain voltage, and only the layout can set them apart.

Vlogic vlogic 0 {vlogic}
Vcas vcas_source 0 1.05
Rcas vcas_source vcas 1k
Vemitter emitter 0 0.95

.subckt dac_bench e1 e2 vcas vlogic
Iref 0 iref 100u
Rref iref 0 1meg
xdac vlogic 0 0 vlogic vlogic 0 0 vlogic vlogic 0 0 vlogic vlogic 0 0 vlogic vlogic 0 0 vlogic
+ e1 e2 iref vcas vlogic 0 dac
.ends dac_bench

Ve1 emitter e1_drive DC 0 AC 1
Ve2 emitter e2_drive DC 0 AC 1
x1 e1_drive emitter vcas vlogic dac_bench
x2 emitter e2_drive vcas vlogic dac_bench

.control
set num_threads=1
op
print i(ve1) i(ve2)
ac lin 1 11.6e9 11.6e9
let omega = 2*pi*11.6e9
let c_e1_ff = -imag(i(ve1))/omega*1e15
let c_e2_ff = -imag(i(ve2))/omega*1e15
let e_cout_diff_ff = abs(c_e1_ff - c_e2_ff)
print c_e1_ff
print c_e2_ff
print e_cout_diff_ff
.endc

.end
