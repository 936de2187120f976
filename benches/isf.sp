Pipit qvco phase shift left by charge impulses into one tank node, for the impulse sensitivity function
.param vtune_set=1.5 stop=64n
.option method=gear reltol=1e-4
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

.include $ROOT/benches/qvco_loads.inc

* STIMULI
* The run starts powered with the I tank kicked, as in the tuning search. isf_lines.inc is written
* beside the deck for each run: the impulse source on its node and the saved device currents.
.ic v(ip)={vdd + 0.02} v(in)={vdd - 0.02}
.include isf_lines.inc
.csparam stop={stop}

* MEASUREMENTS
.control
set num_threads=1
alterparam powered=1
reset
* collector currents at the operating point, for the noise-modulating functions
op
print all
tran 2p $&stop
write isf.raw
rusage all
.endc
.end
