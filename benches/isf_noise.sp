Pipit qvco noise current into both shorted tanks, cores on or biased off, for the ISF estimate
.param vtune_set=1.25 cores=1
.option method=gear reltol=1e-4
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

.include $ROOT/benches/sources.inc
Vsense vdd vddq 0

* BIAS
XBIAS iref vbq vcas vvar vb_vco vb_buf vb_pd iref_i iref_q vdd 0 bias
Riref_i iref_i 0 5k
Riref_q iref_q 0 5k

* DUT
* cores = 0 holds the tail line at ground, as the loaded-tank bench does, so that only the tanks'
* own losses and loads make noise
Rcore_on vb_vco vb_core {1m + (1 - cores) * 1t} noisy=0
Rcore_off vb_core 0 {1m + cores * 1t} noisy=0
XDUT ip in qp qn vtune vvar vb_core vddq 0 qvco

* LOADS
XCORE ip in qp qn ei1 ei2 eq1 eq2 vbq outp outn vdd 0 vga_core
Iei1 ei1 0 1.65m
Iei2 ei2 0 0.25m
Ieq1 eq1 0 0.95m
Ieq2 eq2 0 0.95m
XPDI lop lon ip in 0 vb_pd vbq vcas stip stin vdd vlogic 0 pd_mixer
XPDQ lop lon qp qn 0 vb_pd vbq vcas stqp stqn vdd vlogic 0 pd_mixer
Vlo lo_source 0 pwl(0 {powered * 1.15} 10n 1.15)
Rlop lo_source lop 250
Rlon lo_source lon 250

* SENSE
* noiseless shorts take each tank's Norton noise current, as in the core noise bench
Rshort_i ip in 10m noisy=0
Rshort_q qp qn 10m noisy=0
Itest_i in ip dc 0 ac 1
Itest_q qn qp dc 0 ac 1

* MEASUREMENTS
.control
set num_threads=1
alterparam powered=1
reset
op
noise v(ip,in) itest_i dec 20 1k 10g 1
setplot noise1
write isf_noise_i.raw
noise v(qp,qn) itest_q dec 20 1k 10g 1
setplot noise3
write isf_noise_q.raw
.endc
.end
