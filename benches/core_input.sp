VGA core input capacitance: I and Q inputs at 5.8 GHz with the bias of state 2

.option method=gear reltol=1e-4

* One core copy per input, each driven alone so that the others stay at AC ground.
* Emitter currents of state 2 (code 22 on both DACs): 1.45 mA and 0.45 mA on each quad.

Vdd vdd 0 {vdd}
Vbq vbq_source 0 {vdd-0.75}
Vlo lo 0 {vdd}

.subckt core_bench ip in qp qn vdd vbq_source
Rbq vbq_source vbq 1k
xcore ip in qp qn ei1 ei2 eq1 eq2 vbq outp outn vdd 0 vga_core
Iei1 ei1 0 1.45m
Iei2 ei2 0 0.45m
Ieq1 eq1 0 1.45m
Ieq2 eq2 0 0.45m
xcoutp outp 0 cparasitic C=30f
xcoutn outn 0 cparasitic C=30f
.ends core_bench

Vip ip lo DC 0 AC 1
Vin in lo DC 0 AC 1
Vqp qp lo DC 0 AC 1
Vqn qn lo DC 0 AC 1
xip ip lo lo lo vdd vbq_source core_bench
xin lo in lo lo vdd vbq_source core_bench
xqp lo lo qp lo vdd vbq_source core_bench
xqn lo lo lo qn vdd vbq_source core_bench

.control
set num_threads=1
ac lin 1 5.8e9 5.8e9
let omega = 2*pi*5.8e9
let cin_ip_ff = imag(-i(vip))/omega*1e15
let cin_in_ff = imag(-i(vin))/omega*1e15
let cin_qp_ff = imag(-i(vqp))/omega*1e15
let cin_qn_ff = imag(-i(vqn))/omega*1e15
let positive = abs(cin_ip_ff - cin_qp_ff)
let negative = abs(cin_in_ff - cin_qn_ff)
let iq_cin_diff_ff = (positive + negative + abs(positive - negative))/2
print cin_ip_ff
print cin_in_ff
print cin_qp_ff
print cin_qn_ff
print iq_cin_diff_ff
.endc

.end
