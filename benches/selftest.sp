Pipit test mode, the sequencer steps 16 states on the tester clock
.param vtune_set=1.52
.option method=gear reltol=1e-3
.include $ROOT/benches/pipit_bench.inc

* TESTER
* test_mode rises on the running part at 30 ns and state 0 holds 20 ns while the detector current
* ramps up. Each tclk edge from 50 ns steps one state, the 16th back to state 0 for a second reading.
Vtest test_mode_source 0 pwl(0 0 30n 0 30.05n {vlogic} 146n {vlogic} 146.05n 0)
Rtest test_mode_source test_mode 100
Vtclk tclk_source 0 pulse(0 {vlogic} 50n 50p 50p 2.95n 6n 16)
Rtclk tclk_source tclk 100
Vrst rst_n_source 0 pwl(0 0 5n 0 5.05n {vlogic})
Rrst rst_n_source rst_n 100
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

.control
set num_threads=1
tran 2p 153n
write selftest.raw
rusage all
.endc
.end
