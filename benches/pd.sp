Self-test phase detector on the output buffer, 16 phase states

.include $ROOT/spice/phase_detector.spice
.option method=gear reltol=1e-3

* DRIVE
* Stand-in amplitudes a side at tt. pipit.pd_bench sets each corner's, so that the tank nodes carry
* the qvco's swing at 5.8 GHz with both detectors on, and the LO port the smallest state of the top
* bench. The swing comes from runs of the qvco in the tune deck's loads at the voltages where the
* corners' tuning searches ended (1.399, 1.429 and 1.319 V), the LO port from top runs with the LO
* low-pass in the buffer and the DAC's 15 % larger full scale.
* vga_drive must be set again whenever the buffer's gain changes.
.param vco_drive=0.1244
.param vga_drive=0.2154

* SUPPLIES
Vdd vdd 0 PWL(0 0 10n {vdd})
Vlogic vlogic 0 PWL(0 0 10n {vlogic})
Vdd_buf vdd buf_supply 0
Vdd_pd vdd pd_supply 0

* BIAS
Vbq vbq_source 0 PWL(0 0 10n {vdd-0.75})
Rbq vbq_source vbq 1k
Vcas vcas_source 0 PWL(0 0 10n 1.05)
Rcas vcas_source vcas 1k

* Tail line replicas: 100 uA into a unit npn with 3.5k, beta helper from vdd
Iref_buf vdd ref_buf PWL(0 0 10n 100u)
xqref_buf ref_buf vb_buf ref_buf_emitter 0 npn13G2 Nx=1
xrref_buf ref_buf_emitter 0 0 rppd w=0.5u l=6.46u m=1 b=0
xqhelp_buf vdd ref_buf vb_buf 0 npn13G2 Nx=1
xrhelp_buf vb_buf 0 0 rppd w=0.5u l=38.2u m=1 b=0
Iref_pd vdd ref_pd PWL(0 0 10n 100u)
xqref_pd ref_pd vb_pd ref_pd_emitter 0 npn13G2 Nx=1
xrref_pd ref_pd_emitter 0 0 rppd w=0.5u l=6.46u m=1 b=0
xqhelp_pd vdd ref_pd vb_pd 0 npn13G2 Nx=1
xrhelp_pd vb_pd 0 0 rppd w=0.5u l=38.2u m=1 b=0

* DUT
xbuf vga_p vga_n lop lon vb_buf buf_supply 0 buffer
Vrfp lop rfp 0
Vrfn lon rfn 0
xpd rfp rfn ip in qp qn en vb_pd vbq vcas stip stin stqp stqn pd_supply vlogic 0 phase_detector

* LOADS
Rlop lop lo_mid 250
Rlon lon lo_mid 250
Clop lop 0 150f
Clon lon 0 150f
Cpad_ip stip 0 2p
Rpad_ip stip 0 1Meg
Cpad_in stin 0 2p
Rpad_in stin 0 1Meg
Cpad_qp stqp 0 2p
Rpad_qp stqp 0 1Meg
Cpad_qn stqn 0 2p
Rpad_qn stqn 0 1Meg

* STIMULI
* VCO stand-in around vdd, Q lagging I by 90 deg, 100 Ohm each side
Vip ip_source vdd SIN(0 {vco_drive} 5.8g 0 0 90)
Vin in_source vdd SIN(0 {vco_drive} 5.8g 0 0 -90)
Vqp qp_source vdd SIN(0 {vco_drive} 5.8g 0 0 0)
Vqn qn_source vdd SIN(0 {vco_drive} 5.8g 0 0 180)
Rip ip_source ip 100
Rin in_source in 100
Rqp qp_source qp 100
Rqn qn_source qn 100

* VGA output stand-in: state k lags VCO I by 22.5k deg, through the VGA's own summing load
* The phase steps are tanh edges, because a PWL corner here stopped the run with a timestep too small
Bphase phase_step 0 V = 7.5 + 0.5*(tanh((time-70n)/20p) + tanh((time-90n)/20p) +
+ tanh((time-110n)/20p) + tanh((time-130n)/20p) + tanh((time-150n)/20p) + tanh((time-170n)/20p) +
+ tanh((time-190n)/20p) + tanh((time-210n)/20p) + tanh((time-230n)/20p) + tanh((time-250n)/20p) +
+ tanh((time-270n)/20p) + tanh((time-290n)/20p) + tanh((time-310n)/20p) + tanh((time-330n)/20p) +
+ tanh((time-350n)/20p))
Bvga_p vga_p_source 0 V = max(v(vdd) - 0.53, 0) + {vga_drive}*v(vdd)/{vdd}*cos(2*pi*5.8g*time - v(phase_step)*pi/8)
Bvga_n vga_n_source 0 V = max(v(vdd) - 0.53, 0) - {vga_drive}*v(vdd)/{vdd}*cos(2*pi*5.8g*time - v(phase_step)*pi/8)
xrvga_p vga_p_source vga_p_sense 0 rppd w=2u l=1.85u m=1 b=0
xrvga_n vga_n_source vga_n_sense 0 rppd w=2u l=1.85u m=1 b=0
Vvga_p vga_p_sense vga_p 0
Vvga_n vga_n_sense vga_n 0

* Test mode from 30 ns to 370 ns, states of 20 ns from 50 ns
Ven en 0 PWL(0 0 30n 0 30.05n {vlogic} 370n {vlogic} 370.05n 0)

* MEASUREMENTS
.control
set num_threads=1
save v(lop) v(lon) v(vga_p) v(vga_n) i(vvga_p) i(vvga_n)
save v(ip) v(in) v(ip_source) v(in_source) i(vrfp) i(vrfn)
save v(stip) v(stin) v(stqp) v(stqn) v(vcas) v(en) v(vdd)
save i(vdd_buf) i(vdd_pd) i(ven)
save v(xbuf.collector_p) v(xbuf.collector_n) v(xbuf.tail_p1) v(xbuf.tail_p2) v(xbuf.tail_n1) v(xbuf.tail_n2)
foreach path i q
  save v(xpd.x{$path}.gate_p) v(xpd.x{$path}.gate_n) v(xpd.x{$path}.source_p) v(xpd.x{$path}.source_n)
  save v(xpd.x{$path}.drain_p) v(xpd.x{$path}.drain_n) v(xpd.x{$path}.emitter_p) v(xpd.x{$path}.emitter_n)
  save v(xpd.x{$path}.tail_bias) v(xpd.x{$path}.gate_bias) v(xpd.x{$path}.load_top) v(xpd.x{$path}.en_n)
  save v(xpd.x{$path}.mirror_gate) v(xpd.x{$path}.mirror_drain) v(xpd.x{$path}.mirror_out)
  save v(xpd.x{$path}.cascode_upper) v(xpd.x{$path}.cascode_lower)
  save v(xpd.x{$path}.ref_collector) v(xpd.x{$path}.ref_emitter) v(xpd.x{$path}.ref_switch)
end
save v(vbq) v(vb_pd) v(vlogic)
tran 2p 390n 0 4p
rusage all

* Projections on VCO I
let omega = 2*pi*5.8e9
let ref_cos = cos(omega*time)
let ref_sin = sin(omega*time)
let lo = v(lop) - v(lon)
let lo_cos = lo*ref_cos
let lo_sin = lo*ref_sin
let st_i = v(stip) - v(stin)
let st_q = v(stqp) - v(stqn)

* Self-test phase against LO-port phase, state by state
let selftest_error_deg = 0
let settling_deg = 0
let lo_amplitude_v = 10
let sum_i = 0
let sum_q = 0
let state_i = vector(16)
let state_q = vector(16)
let state_c = vector(16)
let state_s = vector(16)
let k = 0
dowhile k < 16
  let tb = 50n + (k+1)*20n
  let ta = tb - 5n
  meas tran lo_c avg lo_cos from=$&ta to=$&tb > /dev/null
  meas tran lo_s avg lo_sin from=$&ta to=$&tb > /dev/null
  meas tran det_i avg st_i from=$&ta to=$&tb > /dev/null
  meas tran det_q avg st_q from=$&ta to=$&tb > /dev/null
  let sum_i = sum_i + det_i
  let sum_q = sum_q + det_q
  let state_i[k] = det_i
  let state_q[k] = det_q
  let state_c[k] = lo_c
  let state_s[k] = lo_s
  let amplitude = 2*sqrt(lo_c^2 + lo_s^2)
  if amplitude < lo_amplitude_v
    let lo_amplitude_v = amplitude
  end
  if k = 0
    let lo_c0 = lo_c
    let lo_s0 = lo_s
    let det_i0 = det_i
    let det_q0 = det_q
  end
* angle of (theta_k - theta_0) - (phi_k - phi_0), already wrapped
  let rel_det = (det_i + j(det_q))*(det_i0 - j(det_q0))
  let rel_lo = (lo_c + j(lo_s))*(lo_c0 - j(lo_s0))
  let error = 180/pi*ph(rel_det*(real(rel_lo) - j(imag(rel_lo))))
  let theta = 180/pi*ph(rel_det)
  let phi = 180/pi*ph(rel_lo)
  echo "state $&k phi $&phi theta $&theta error $&error amplitude $&amplitude v_i $&det_i v_q $&det_q"
  if abs(error) > selftest_error_deg
    let selftest_error_deg = abs(error)
  end

* the selftest bench's reading, the last 1 ns of a 6 ns state, against the settled one
  if k > 0
    let tr = tb - 14n
    let tq = tr - 1n
    meas tran dwell_i avg st_i from=$&tq to=$&tr > /dev/null
    meas tran dwell_q avg st_q from=$&tq to=$&tr > /dev/null
    let lag = 180/pi*ph((dwell_i + j(dwell_q))*(det_i - j(det_q)))
    if abs(lag) > settling_deg
      let settling_deg = abs(lag)
    end
  end
  let k = k + 1
end
let lo_peak_v = vecmax(abs(lo))

* Offset removed: each reading less the mean of the 16, which a tester can take as well
let centre_i = state_i - sum_i/16
let centre_q = state_q - sum_q/16
let rel_centred = (centre_i + j(centre_q))*(centre_i[0] - j(centre_q[0]))
let rel_states = (state_c + j(state_s))*(state_c[0] - j(state_s[0]))
let centred_error_deg = vecmax(abs(180/pi*ph(rel_centred*(real(rel_states) - j(imag(rel_states))))))

* VCO drive at the tank nodes, a side, in state 0
let vco_side = (v(ip) - v(in))/2
let vco_cos = vco_side*ref_cos
let vco_sin = vco_side*ref_sin
meas tran vco_c avg vco_cos from=65n to=70n > /dev/null
meas tran vco_s avg vco_sin from=65n to=70n > /dev/null
let vco_amplitude_v = 2*sqrt(vco_c^2 + vco_s^2)
print selftest_error_deg centred_error_deg settling_deg lo_amplitude_v lo_peak_v vco_amplitude_v

* Turn-on: last time after en rises at 30 ns that the detector vector is 2 % away from its state 0 value
let settle = sqrt((st_i - det_i0)^2 + (st_q - det_q0)^2)/sqrt(det_i0^2 + det_q0^2)
meas tran turn_on_end when settle=0.02 cross=last from=30n to=70n > /dev/null
let turn_on_ns = 1e9*(turn_on_end - 30n)
let vector_mv = 1e3*sqrt(det_i0^2 + det_q0^2)

* Offset: the mean over the 16 states, where the signal itself averages to zero
let offset_mv = 1e3*sqrt(sum_i^2 + sum_q^2)/16
print turn_on_ns vector_mv offset_mv

* Input capacitance in state 0, per side
let ta = 65n
let tb = 70n
let buf_v = (v(vga_p) - v(vga_n))/2
let buf_i = (i(vvga_p) - i(vvga_n))/2
let vco_v = (v(ip) - v(in))/2
let vco_i = ((v(ip_source) - v(ip)) - (v(in_source) - v(in)))/200
let rf_v = lo/2
let rf_i = (i(vrfp) - i(vrfn))/2
foreach port buf vco rf
  let pv_c = {$port}_v*ref_cos
  let pv_s = {$port}_v*ref_sin
  let pi_c = {$port}_i*ref_cos
  let pi_s = {$port}_i*ref_sin
  meas tran av avg pv_c from=$&ta to=$&tb > /dev/null
  meas tran bv avg pv_s from=$&ta to=$&tb > /dev/null
  meas tran ai avg pi_c from=$&ta to=$&tb > /dev/null
  meas tran bi avg pi_s from=$&ta to=$&tb > /dev/null
  let cin_{$port}_ff = 1e15*(ai*bv - bi*av)/(av^2 + bv^2)/omega
end
print cin_buf_ff cin_vco_ff cin_rf_ff

* Supply currents
meas tran buffer_ma avg i(vdd_buf) from=65n to=70n > /dev/null
meas tran pd_on_ma avg i(vdd_pd) from=65n to=70n > /dev/null
meas tran pd_off_ua avg i(vdd_pd) from=25n to=30n > /dev/null
meas tran pd_en_ua avg i(ven) from=65n to=70n > /dev/null
let buffer_ma = 1e3*buffer_ma
let pd_on_ma = 1e3*pd_on_ma
let pd_off_ua = 1e6*pd_off_ua
let pd_en_ua = -1e6*pd_en_ua
print buffer_ma pd_on_ma pd_off_ua pd_en_ua

* Device limits over the whole run
let vce_buffer_v = vecmax(v(xbuf.collector_p) - v(lop))
let vce_buffer_v = max(vce_buffer_v, vecmax(v(xbuf.collector_n) - v(lon)))
foreach tail p1 p2
  let vce_buffer_v = max(vce_buffer_v, vecmax(v(lop) - v(xbuf.tail_{$tail})))
end
foreach tail n1 n2
  let vce_buffer_v = max(vce_buffer_v, vecmax(v(lon) - v(xbuf.tail_{$tail})))
end
let vce_mixer_v = 0
let lvmos_max_v = 0
foreach path i q
  let outp = v(st{$path}p)
  let outn = v(st{$path}n)
  let vce_mixer_v = max(vce_mixer_v, vecmax(outn - v(xpd.x{$path}.emitter_p)))
  let vce_mixer_v = max(vce_mixer_v, vecmax(outp - v(xpd.x{$path}.emitter_p)))
  let vce_mixer_v = max(vce_mixer_v, vecmax(outp - v(xpd.x{$path}.emitter_n)))
  let vce_mixer_v = max(vce_mixer_v, vecmax(outn - v(xpd.x{$path}.emitter_n)))
  let vce_mixer_v = max(vce_mixer_v, vecmax(v(vdd) - v(xpd.x{$path}.load_top)))
  let vce_mixer_v = max(vce_mixer_v, vecmax(v(xpd.x{$path}.mirror_gate) - v(xpd.x{$path}.ref_collector)))
  let vce_mixer_v = max(vce_mixer_v, vecmax(v(xpd.x{$path}.ref_collector) - v(xpd.x{$path}.ref_emitter)))

* Tail reference, mirror and enable inverter
  let gate = v(xpd.x{$path}.mirror_gate)
  let reference = v(xpd.x{$path}.mirror_drain)
  let copy = v(xpd.x{$path}.mirror_out)
  let upper = v(xpd.x{$path}.cascode_upper)
  let lower = v(xpd.x{$path}.cascode_lower)
  let top = v(xpd.x{$path}.gate_bias)
  let bias = v(xpd.x{$path}.tail_bias)
  let emitter = v(xpd.x{$path}.ref_emitter)
  let enable = v(xpd.x{$path}.en_n)
  let switch = v(xpd.x{$path}.ref_switch)
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(v(vdd) - gate)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(v(vdd) - reference)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(v(vdd) - copy)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(reference - gate)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(copy - gate)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(reference - v(vbq))))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(gate - v(vbq))))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(copy - v(vbq))))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(copy - upper)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(upper - v(vbq))))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(upper - v(vcas))))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(upper - lower)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(lower - v(vcas))))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(lower - emitter)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(lower - top)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(top - emitter)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(bias)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(bias - enable)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(enable)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(enable - v(en))))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(enable - v(vlogic))))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(v(en) - v(vlogic))))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(v(en))))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(switch)))
  let lvmos_max_v = max(lvmos_max_v, vecmax(abs(switch - v(en))))

* Input pair, tails and cascodes of each side
  foreach side p n
    let gate = v(xpd.x{$path}.gate_{$side})
    let source = v(xpd.x{$path}.source_{$side})
    let drain = v(xpd.x{$path}.drain_{$side})
    let emitter = v(xpd.x{$path}.emitter_{$side})
*   input device, body on gnd
    let lvmos_max_v = max(lvmos_max_v, vecmax(abs(drain - gate)))
    let lvmos_max_v = max(lvmos_max_v, vecmax(abs(drain - source)))
    let lvmos_max_v = max(lvmos_max_v, vecmax(abs(gate - source)))
    let lvmos_max_v = max(lvmos_max_v, vecmax(abs(drain)))
    let lvmos_max_v = max(lvmos_max_v, vecmax(abs(gate)))
*   tail device
    let lvmos_max_v = max(lvmos_max_v, vecmax(abs(source - bias)))
    let lvmos_max_v = max(lvmos_max_v, vecmax(abs(source)))
*   cascode, body on source
    let lvmos_max_v = max(lvmos_max_v, vecmax(abs(emitter - v(vcas))))
    let lvmos_max_v = max(lvmos_max_v, vecmax(abs(emitter - drain)))
    let lvmos_max_v = max(lvmos_max_v, vecmax(abs(v(vcas) - drain)))
  end
end
let vce_max_v = max(vce_buffer_v, vce_mixer_v)
print vce_max_v vce_buffer_v vce_mixer_v lvmos_max_v
.endc

.end
