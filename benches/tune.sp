Pipit qvco frequency at one tuning voltage, for the tuning search
.param vtune_set=1.5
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
tran 2p 40n
let vi = v(ip) - v(in)
meas tran t_first when vi=0 rise=1 td=30n
meas tran t_last when vi=0 rise=41 td=30n
let f_ghz = 40e-9 / (t_last - t_first)
print f_ghz
.endc
.end
