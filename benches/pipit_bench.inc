* the whole circuit with its supplies, reference, loads and noise start, for the transient benches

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
* the loop filter's output: its shunt capacitor holds vtune, so the source is 100 Ohm. Through
* 1 kOhm the varactor wells' charge from the supply ramp held vtune 50 mV off for 15 ns
Vtune vtune_source 0 {vtune_set}
Rtune vtune_source vtune 100

* DUT
xpipit vdd vlogic 0 iref vtune code3 code2 code1 code0 test_mode tclk rst_n lop lon stip stin stqp stqn pipit

* LOADS
* LO port of the up-converter
Rlo lop lon 500
Clop lop 0 150f
Clon lon 0 150f
* self-test pads and tester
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
.include $ROOT/build/saves/pipit.spice
.save v(lop) v(lon) v(xpipit.ip) v(xpipit.in) v(stip) v(stin) v(stqp) v(stqn) v(vdd) v(vlogic) i(vdd) i(vlogic)
