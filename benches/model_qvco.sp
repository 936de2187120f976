Pipit qvco in its loads at one tuning voltage: frequency, swing and quadrature for the model
.param vtune_set=1.5
.option method=gear reltol=1e-4
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

.include $ROOT/benches/qvco_loads.inc

* STIMULI
Inoise 0 ip dc 0 trrandom(2 5p 0 25u 0)

* MEASUREMENTS
* the model bench fits the last 10 ns of the tank voltages
.control
set num_threads=1
save ip in qp qn
tran 2p 40n 30n
write model_qvco.raw
.endc
.end
