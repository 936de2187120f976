VCO core port capacitance: tank and coupling ports at 5.8 GHz at the core's own bias

.option method=gear reltol=1e-4

* One core copy per port, each driven alone so that the other ports stay at AC ground.
* The tank ports sit at vdd as the inductor's centre tap holds them, and vb gives each tail
* about 1.4 mA as the bias cell does.

Vdd vdd 0 {vdd}
Vb vb 0 1.18

.subckt port_bench tp tn cp cn vb vdd
xcore tp tn cp cn vb vdd 0 vco_core
.ends port_bench

Vtp tp vdd DC 0 AC 1
Vtn tn vdd DC 0 AC 1
Vcp cp vdd DC 0 AC 1
Vcn cn vdd DC 0 AC 1
xtp tp vdd vdd vdd vb vdd port_bench
xtn vdd tn vdd vdd vb vdd port_bench
xcp vdd vdd cp vdd vb vdd port_bench
xcn vdd vdd vdd cn vb vdd port_bench

.control
set num_threads=1
ac lin 1 5.8e9 5.8e9
let omega = 2*pi*5.8e9
let tp_ff = imag(-i(vtp))/omega*1e15
let tn_ff = imag(-i(vtn))/omega*1e15
let cp_ff = imag(-i(vcp))/omega*1e15
let cn_ff = imag(-i(vcn))/omega*1e15
let tank_cap_diff_ff = abs(tp_ff - tn_ff)
let coupling_cap_diff_ff = abs(cp_ff - cn_ff)
print tp_ff
print tn_ff
print cp_ff
print cn_ff
print tank_cap_diff_ff
print coupling_cap_diff_ff
.endc

.end
