Pipit qvco noise current into its shorted tanks, at its DC operating point
.param vtune_set=1.25
.option method=gear reltol=1e-4
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

.include $ROOT/benches/qvco_loads.inc

* SENSE
* A noiseless 10 mOhm across each tank takes its Norton noise current. Both tanks sit at vdd through
* their centre taps, so no DC flows. The short also opens the cross-coupled loops, whose net negative
* conductance at this bias would otherwise shape the noise near resonance.
Rshort_i ip in 10m noisy=0
Rshort_q qp qn 10m noisy=0
Itest in ip dc 0 ac 1

* MEASUREMENTS
.control
set num_threads=1
* the supplies ramp from zero in transient, so their DC values are set to the ramps' ends
let ramp = @vdd[pwl]
let final = ramp[3]
alter @vdd[dc] = $&final
let ramp = @vlogic[pwl]
let final = ramp[3]
alter @vlogic[dc] = $&final
let ramp = @vlo[pwl]
let final = ramp[3]
alter @vlo[dc] = $&final
let ramp = @iref[pwl]
let final = ramp[3]
alter @iref[dc] = $&final
op
let core_supply_ma = 1e3 * i(vsense)
print core_supply_ma
noise v(ip,in) itest dec 20 1k 10g 1
setplot noise1
write pn_core_noise.raw
.endc
.end
