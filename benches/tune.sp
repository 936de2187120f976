Pipit qvco frequency, swing and quadrature at one tuning voltage, for the tuning searches
.param vtune_set=1.5
.option method=gear reltol=1e-4
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

.include $ROOT/benches/qvco_loads.inc

* STIMULI
Inoise 0 ip dc 0 trrandom(2 5p 0 25u 0)
* The search starts powered, with the I tank kicked, because vco_start covers the start-up. After a
* supply ramp the varactor gates were still moving at 37 ns and read 3.7 MHz low. From the kick the
* frequency holds within 0.2 MHz of its value at 30 ns from 5 ns on.
.ic v(ip)={vdd + supply_step + 0.02} v(in)={vdd + supply_step - 0.02}

* MEASUREMENTS
* the model bench fits the tank voltages from 5 ns on
.control
set num_threads=1
alterparam powered=1
reset
save ip in qp qn
tran 2p 13.5n
write tune.raw
let vi = v(ip) - v(in)
meas tran t_first when vi=0 rise=1 td=5n
meas tran t_last when vi=0 rise=41 td=5n
let f_ghz = 40e-9 / (t_last - t_first)
print f_ghz
rusage all
.endc
.end
