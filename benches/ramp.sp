Pipit power-up, the supply ramp with the quads and the VCO starting
.param vtune_set=1.5
.include $ROOT/benches/pipit_bench.inc

* CONTROL INPUTS
* state 0 throughout, tclk static
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vtest test_mode 0 0
Vtclk tclk 0 0
* reset released halfway up the supply ramp
Vrst rst_n_source 0 pwl(0 0 {ramp / 2} 0 {ramp / 2 + 50p} {vlogic})
Rrst rst_n_source rst_n 100

* RUN
* through the supply ramp and 20 ns after it
.csparam tstop={ramp + 20n}

.control
set num_threads=1
* 2.5 ps step. An off detector npn stops the run with a timestep too small at some steps
* (slow_cold, 2.625 V): at 2 ps before the LO low-pass, and at 1.5 ps after it. 2.5 ps and 1.25 ps
* both ran after it, with V_CE equal within 0.1 mV.
tran 2.5p $&tstop
write ramp.raw
.endc
.end
