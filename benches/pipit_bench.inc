* the whole circuit with its supplies, reference, loads and noise start, for the transient benches

.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/spice/vector_modulator.spice
.include $ROOT/spice/phase_detector.spice
.include $ROOT/spice/pipit.spice

.include $ROOT/benches/sources.inc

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
