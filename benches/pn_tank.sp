Pipit qvco tank impedance with its loads, cores biased off
.param vtune_set=1.25
.option method=gear reltol=1e-4
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

* LOADS
* the loads of the VCO benches, with the cores' tail bias on its own node held at ground so that
* the tanks show their own loss and not the cores' negative conductance
.include $ROOT/benches/sources.inc
Vsense vdd vddq 0
XBIAS iref vbq vcas vvar vb_vco vb_buf vb_pd iref_i iref_q vdd 0 bias
Riref_i iref_i 0 5k
Riref_q iref_q 0 5k
Vtail_off vb_off 0 0
XDUT ip in qp qn vtune vvar vb_off vddq 0 qvco
XCORE ip in qp qn ei1 ei2 eq1 eq2 vbq outp outn vdd 0 vga_core
Iei1 ei1 0 1.65m
Iei2 ei2 0 0.25m
Ieq1 eq1 0 0.95m
Ieq2 eq2 0 0.95m
XPDI lop lon ip in 0 vb_pd vbq vcas stip stin vdd vlogic 0 pd_mixer
XPDQ lop lon qp qn 0 vb_pd vbq vcas stqp stqn vdd vlogic 0 pd_mixer
Vlo lo_source 0 pwl(0 0 10n 1.15)
Rlop lo_source lop 250
Rlon lo_source lon 250

* STIMULI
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
ac lin 801 4g 8g
let z = v(ip) - v(in)
wrdata pn_tank_z.txt z
let tank_supply_ma = -1e3 * i(vdd)
print tank_supply_ma[0]
.endc
.end
