Pipit test mode, the sequencer steps 16 states on the tester clock
* test_mode rises on a running part; state 0 holds 20 ns while the detector current ramps up,
* then each tclk edge steps one state; test_mode falls again after state 15
.param vtune_set=1.52
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/spice/vector_modulator.spice
.include $ROOT/spice/phase_detector.spice
.include $ROOT/spice/pipit.spice

* SUPPLIES
Vdd vdd 0 pwl(0 0 10n {vdd})
Vlogic vlogic 0 pwl(0 0 10n {vlogic})

* REFERENCE AND TUNING
Iref 0 iref pwl(0 0 1n 100u)
Rref iref 0 1meg
Cref iref 0 1p
Vtune vtune_source 0 {vtune_set}
Rtune vtune_source vtune 1k

* TESTER
* enter 30 ns, dwell 8 ns, first tclk edge 50 ns, leave 175 ns
Vtest test_mode_source 0 pwl(0 0 30n 0 30.05n {vlogic} 175n {vlogic} 175.05n 0)
Rtest test_mode_source test_mode 100
Vtclk tclk_source 0 pulse(0 {vlogic} 50n 50p 50p 3.95n 8n 15)
Rtclk tclk_source tclk 100
Vrst rst_n_source 0 pwl(0 0 5n 0 5.05n {vlogic})
Rrst rst_n_source rst_n 100
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

* DUT
xpipit vdd vlogic 0 iref vtune code3 code2 code1 code0 test_mode tclk rst_n lop lon stip stin stqp stqn pipit

* LOADS
Rlo lop lon 500
Clop lop 0 150f
Clon lon 0 150f
Cstip stip 0 2p
Rstip stip 0 1meg
Cstin stin 0 2p
Rstin stin 0 1meg
Cstqp stqp 0 2p
Rstqp stqp 0 1meg
Cstqn stqn 0 2p
Rstqn stqn 0 1meg

* NOISE START
Inoise 0 xpipit.ip dc 0 trrandom(2 5p 0 7u 0)

* SAVED NODES
.include $ROOT/build/saves/selftest.spice
.save v(lop) v(lon) v(xpipit.ip) v(xpipit.in) v(stip) v(stin) v(stqp) v(stqn) v(vdd) v(vlogic) i(vdd) i(vlogic)

.control
tran 2p 182n
write selftest.raw
.endc
.end
