Vector modulator: phase and amplitude of the 16 states against the I input

.include $ROOT/spice/vector_modulator.spice
.option method=gear reltol=1e-3

* SUPPLIES
* The supplies rise in 2 ns, because the run judges the states and not the power-up, which the ramp
* bench covers. Held at their levels from the start, the operating point failed at slow_cold.
Vdd vdd 0 PWL(0 0 2n {vdd})
Vlogic vlogic 0 PWL(0 0 2n {vlogic})
Vlo lo_supply 0 PWL(0 0 2n {vdd})
Vbuf buf_supply 0 PWL(0 0 2n {vdd})

* BIAS
Vbq vbq_source 0 PWL(0 0 2n {vdd-0.75})
Rbq vbq_source vbq 1k
Vcas vcas_source 0 PWL(0 0 2n 1.05)
Rcas vcas_source vcas 1k
Iref_i 0 iref_i 100u
Rref_i iref_i 0 1Meg
Iref_q 0 iref_q 100u
Rref_q iref_q 0 1Meg

* DUT
xdut ip in qp qn i_s i_m4 i_m3 i_m2 i_m1 i_m0 q_s q_m4 q_m3 q_m2 q_m1 q_m0
+ vbq vcas iref_i iref_q outp outn vdd vlogic 0 vector_modulator

* LOADS
* The follower replica has its own supply to keep its 4 mA out of the core current.
xcout outp 0 cparasitic C=30f
xcoutn outn 0 cparasitic C=30f
xqfp buf_supply outp lop 0 npn13G2 Nx=2
xqfn buf_supply outn lon 0 npn13G2 Nx=2
Rfp lop 0 590
Rfn lon 0 590
Rlo lop lon 500
Clop lop 0 150f
Clon lon 0 150f

* STIMULI
* Quadrature source around vdd, Q lagging I
Vip ip_source lo_supply SIN(0 0.18 5.8g 0 0 0)
Vin in_source lo_supply SIN(0 0.18 5.8g 0 0 180)
Vqp qp_source lo_supply SIN(0 0.18 5.8g 0 0 -90)
Vqn qn_source lo_supply SIN(0 0.18 5.8g 0 0 90)
Rip ip_source ip 100
Rin in_source in 100
Rqp qp_source qp 100
Rqn qn_source qn 100

* State k starts at 6 + 3k ns with the product's code table
.include $ROOT/benches/vm_codes.inc

* MEASUREMENTS
.save v(outp) v(outn) v(ip) v(in) v(qp) v(qn) v(lop) v(lon)
+ v(ip_source) v(in_source) v(qp_source) v(qn_source) v(vcas) v(vlogic)
+ v(xdut.ei1) v(xdut.ei2) v(xdut.eq1) v(xdut.eq2)
+ v(xdut.xdac_i.a1) v(xdut.xdac_i.a2) v(xdut.xdac_q.a1) v(xdut.xdac_q.a2)
+ i(Vdd) i(Vlogic)
+ v(xdut.xdac_i.ha_0) v(xdut.xdac_i.hb_0)
+ v(xdut.xdac_i.ha_1) v(xdut.xdac_i.hb_1)
+ v(xdut.xdac_i.ha_2) v(xdut.xdac_i.hb_2)
+ v(xdut.xdac_i.ha_3) v(xdut.xdac_i.hb_3)
+ v(xdut.xdac_i.ha_4) v(xdut.xdac_i.hb_4)
+ v(xdut.xdac_q.ha_0) v(xdut.xdac_q.hb_0)
+ v(xdut.xdac_q.ha_1) v(xdut.xdac_q.hb_1)
+ v(xdut.xdac_q.ha_2) v(xdut.xdac_q.hb_2)
+ v(xdut.xdac_q.ha_3) v(xdut.xdac_q.hb_3)
+ v(xdut.xdac_q.ha_4) v(xdut.xdac_q.hb_4)
.tran 0.862069p 54n 0 3p

.control
set num_threads=1
run
rusage all

* HEADROOM
let vce_all = vector(8)
let vce_all[0] = vecmax(v(outn) - v(xdut.ei1))
let vce_all[1] = vecmax(v(outp) - v(xdut.ei1))
let vce_all[2] = vecmax(v(outp) - v(xdut.ei2))
let vce_all[3] = vecmax(v(outn) - v(xdut.ei2))
let vce_all[4] = vecmax(v(outn) - v(xdut.eq1))
let vce_all[5] = vecmax(v(outp) - v(xdut.eq1))
let vce_all[6] = vecmax(v(outp) - v(xdut.eq2))
let vce_all[7] = vecmax(v(outn) - v(xdut.eq2))
let vce_max_v = vecmax(vce_all)

* Cascode drain, gate and source pairs, then the logic supply
let lv = vector(13)
let lv[0] = vecmax(v(xdut.ei1) - v(xdut.xdac_i.a1))
let lv[1] = vecmax(v(xdut.ei2) - v(xdut.xdac_i.a2))
let lv[2] = vecmax(v(xdut.eq1) - v(xdut.xdac_q.a1))
let lv[3] = vecmax(v(xdut.eq2) - v(xdut.xdac_q.a2))
let lv[4] = vecmax(v(xdut.ei1) - v(vcas))
let lv[5] = vecmax(v(xdut.ei2) - v(vcas))
let lv[6] = vecmax(v(xdut.eq1) - v(vcas))
let lv[7] = vecmax(v(xdut.eq2) - v(vcas))
let lv[8] = vecmax(v(vcas) - v(xdut.xdac_i.a1))
let lv[9] = vecmax(v(vcas) - v(xdut.xdac_i.a2))
let lv[10] = vecmax(v(vcas) - v(xdut.xdac_q.a1))
let lv[11] = vecmax(v(vcas) - v(xdut.xdac_q.a2))
let lv[12] = vecmax(v(vlogic))
let lv_max_v = vecmax(lv)

* Lowest cascode source and current-source drain, settled, from 0.5 ns after each code step
let settled = time ge 6e-9
let since_step = time - 6e-9 - 3e-9*floor((time - 6e-9)/3e-9)
let steady = settled*(since_step ge 0.5e-9)
let a_low = vector(4)
let a_low[0] = vecmin(v(xdut.xdac_i.a1) + 10*(1 - steady))
let a_low[1] = vecmin(v(xdut.xdac_i.a2) + 10*(1 - steady))
let a_low[2] = vecmin(v(xdut.xdac_q.a1) + 10*(1 - steady))
let a_low[3] = vecmin(v(xdut.xdac_q.a2) + 10*(1 - steady))
let cascode_source_min_v = vecmin(a_low)
let drain_min_v = 10
let drain_dip_v = 10
foreach dac i q
  foreach node ha_0 hb_0 ha_1 hb_1 ha_2 hb_2 ha_3 hb_3 ha_4 hb_4
    let low = vecmin(v(xdut.xdac_{$dac}.{$node}) + 10*(1 - steady))
    if low < drain_min_v
      let drain_min_v = low
    end
    let low = vecmin(v(xdut.xdac_{$dac}.{$node}) + 10*(1 - settled))
    if low < drain_dip_v
      let drain_dip_v = low
    end
  end
end
let current_source_drain_min_v = drain_min_v
let current_source_drain_dip_v = drain_dip_v
let e_low = vecmin(v(xdut.ei1) + 10*(1 - settled))
let e_high = vecmax(v(xdut.ei1)*settled)
let emitter_min_v = e_low
let emitter_max_v = e_high

let i_vdd_ma = -mean(i(Vdd)*settled)/mean(settled)*1e3
let i_vlogic_ua = -mean(i(Vlogic)*settled)/mean(settled)*1e6
print vce_max_v lv_max_v cascode_source_min_v current_source_drain_min_v current_source_drain_dip_v emitter_min_v emitter_max_v i_vdd_ma i_vlogic_ua

* WAVEFORMS
let vout = v(outp) - v(outn)
let vref = v(ip) - v(in)
let vport = v(lop) - v(lon)
let vip = v(ip)
let vin = v(in)
let vqp = v(qp)
let vqn = v(qn)
let dip = (v(ip_source) - v(ip))/100
let din = (v(in_source) - v(in))/100
let dqp = (v(qp_source) - v(qp))/100
let dqn = (v(qn_source) - v(qn))/100
linearize vout vref vport vip vin vqp vqn dip din dqp dqn
wrdata vm_waves.txt vout vref

* PHASE AND AMPLITUDE PER STATE
* The time step is 1/200 of a period, so 2600 points are exactly 13 periods.
let wt = 2*pi*5.8e9*time
let cosine = cos(wt)
let sine = sin(wt)
let lag = vector(16)
let amp = vector(16)
let amp_port = vector(16)
let k = 0
while k < 16
  let first = floor((6.75e-9 + 3e-9*k)/time[1])
  let last = first + 2599
  let c = cosine[$&first,$&last]
  let s = sine[$&first,$&last]
  let z_out = mean(vout[$&first,$&last]*c) - j(mean(vout[$&first,$&last]*s))
  let z_ref = mean(vref[$&first,$&last]*c) - j(mean(vref[$&first,$&last]*s))
  let z_port = mean(vport[$&first,$&last]*c) - j(mean(vport[$&first,$&last]*s))
  let lag[k] = (ph(z_ref) - ph(z_out))*180/pi
  let amp[k] = 2*mag(z_out)
  let amp_port[k] = 2*mag(z_port)
  let k = k + 1
end

let error = vector(16)
let k = 0
while k < 16
  let e = lag[k] - lag[0] - 22.5*k
  let error[k] = e - 360*floor((e + 180)/360)
  let p = lag[k] - lag[0]
  let p = p - 360*floor(p/360)
  let a = amp[k]
  echo state_{$&k}_phase_deg = $&p
  echo state_{$&k}_amplitude_v = $&a
  let k = k + 1
end
let db = 20*log10(amp)
let db = db - mean(db)
let phase_rms_deg = sqrt(mean(error^2))
let amplitude_rms_db = sqrt(mean(db^2))
let phase_max_deg = vecmax(abs(error))
let amplitude_min_v = vecmin(amp)
let port_amplitude_min_v = vecmin(amp_port)
let lag_state0_deg = lag[0]
print phase_rms_deg amplitude_rms_db phase_max_deg amplitude_min_v port_amplitude_min_v lag_state0_deg

* INPUT CAPACITANCE IN STATE 0
let first = floor(6.75e-9/time[1])
let last = first + 2599
let c = cosine[$&first,$&last]
let s = sine[$&first,$&last]
foreach port ip in qp qn
  let zv = mean(v{$port}[$&first,$&last]*c) - j(mean(v{$port}[$&first,$&last]*s))
  let zi = mean(d{$port}[$&first,$&last]*c) - j(mean(d{$port}[$&first,$&last]*s))
  let cin = imag(zi/zv)/(2*pi*5.8e9)*1e15
  echo c_in_{$port}_ff = $&cin
end
.endc

.end
