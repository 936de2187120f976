Pipit normal mode, 16 phase states in one transient
.param vtune_set=1.52 first=40n dwell=3n
.option method=gear reltol=1e-3
.include $ROOT/benches/pipit_bench.inc

* CONTROL INPUTS
* code counts up one state a dwell from first and wraps to state 0 for a second reading. tclk stays
* static, as in the array.
* Bit k changes k * skew after the state's start, so that every bit reaches the logic in a time
* step of its own. ngspice 45's d_cosim loses inputs or outputs when bits switched at one instant
* reach it a few femtoseconds apart, as rounding at the bridge threshold can make them (state 15
* to state 0 read as state 9 at fast_hot). tests/cases/cosim_simultaneous_inputs.sp shows it.
.param skew=40p
Vcode0 code0_source 0 pulse(0 {vlogic} {first + dwell} 50p 50p {dwell - 50p} {2 * dwell})
Vcode1 code1_source 0 pulse(0 {vlogic} {first + 2 * dwell + skew} 50p 50p {2 * dwell - 50p} {4 * dwell})
Vcode2 code2_source 0 pulse(0 {vlogic} {first + 4 * dwell + 2 * skew} 50p 50p {4 * dwell - 50p} {8 * dwell})
Vcode3 code3_source 0 pulse(0 {vlogic} {first + 8 * dwell + 3 * skew} 50p 50p {8 * dwell - 50p} {16 * dwell})
Rcode0 code0_source code0 100
Rcode1 code1_source code1 100
Rcode2 code2_source code2 100
Rcode3 code3_source code3 100
Vtest test_mode 0 0
Vtclk tclk 0 0
Vrst rst_n_source 0 pwl(0 0 5n 0 5.05n {vlogic})
Rrst rst_n_source rst_n 100

.control
set num_threads=1
tran 2p 91n
write top.raw
rusage all
.endc
.end
