* the bench's supplies, reference current and tuning source, shared by every bench that runs the
* bias cell

* SUPPLIES
* powered = 1 holds the supplies, reference and LO port at their final levels from the start, for
* runs that leave out the supply ramp
.param powered=0
* supply_step moves vdd off the corner's value, for the pushing bench
.param supply_step=0
* ramp is the rise time of vdd and vlogic from 0, for the runs that start unpowered
.param ramp=10n
Vdd vdd 0 pwl(0 {powered * (vdd + supply_step)} {ramp} {vdd + supply_step})
Vlogic vlogic 0 pwl(0 {powered * vlogic} {ramp} {vlogic})

* REFERENCE AND TUNING
* iref_rise is the rise time of the reference current from 0, for the runs that start unpowered
.param iref_rise=1n
Iref 0 iref pwl(0 {powered * 100u} {iref_rise} 100u)
Rref iref 0 1meg
Cref iref 0 1p
* the loop filter's output: its shunt capacitor holds vtune, so the source is 100 Ohm. Through
* 1 kOhm the varactor wells' charge from the supply ramp held vtune 50 mV off for 15 ns
Vtune vtune_source 0 {vtune_set}
Rtune vtune_source vtune 100
