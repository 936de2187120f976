Pipit qvco swing and frequency at one tuning voltage, for the phase-noise estimate
.param vtune_set=1.25
.option method=gear reltol=1e-4
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

.include $ROOT/benches/qvco_loads.inc

* STIMULI
Inoise 0 ip dc 0 trrandom(2 5p 0 25u 0)
* powered with the I tank kicked, as in the tuning search, so that the swing is read at the frequency
* that the search found. From a supply ramp the varactor gates were still settling at 30 ns, and the
* tank ran 51 MHz below the search's frequency at tt.
.ic v(ip)={vdd + 0.02} v(in)={vdd - 0.02}

* MEASUREMENTS
.control
set num_threads=1
alterparam powered=1
reset
save ip in
tran 2p 30n
write pn_swing.raw v(ip) v(in)
.endc
.end
