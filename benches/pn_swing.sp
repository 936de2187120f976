Pipit qvco swing and frequency at one tuning voltage, for the phase-noise estimate
.param vtune_set=1.25
.option method=gear reltol=1e-4
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

.include $ROOT/benches/qvco_loads.inc

* STIMULI
Inoise 0 ip dc 0 trrandom(2 5p 0 25u 0)

* MEASUREMENTS
.control
set num_threads=1
save ip in
tran 2p 30n
write pn_swing.raw v(ip) v(in)
.endc
.end
