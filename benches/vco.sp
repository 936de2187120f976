Pipit qvco tuning range and quadrature
.param vtune_set=0
.option method=gear reltol=1e-3
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

.include $ROOT/benches/qvco_loads.inc

* STIMULI
* tank noise, 80 pA/rtHz at 5.8 GHz from .noise of the biased qvco, held 5 ps a sample
Inoise 0 ip dc 0 trrandom(2 5p 0 25u 0)
* Each run starts powered with the I tank kicked, as the tuning search does, because vco_start covers
* the start-up. From the kick the frequency holds within 0.1 MHz and the quadrature error within
* 0.03 deg of their values at 30 ns from 10 ns on.
.ic v(ip)={vdd + supply_step + 0.02} v(in)={vdd + supply_step - 0.02}

* MEASUREMENTS
.control
set num_threads=1
alterparam powered=1
let f_ghz = vector(3) * 0
let quad_deg = vector(3) * 0
let amp_v = vector(3) * 0
let idd_ma = vector(3) * 0
let run = 0
foreach setting 0 1.25 2.5
  alterparam vtune_set = $setting
  reset
  save ip in qp qn vsense#branch
  tran 1p 19n 0 2p
  rusage all

  * zero crossings over 40 cycles from 10 ns
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  meas tran ti_first when vi=0 rise=1 td=10n
  meas tran ti_last when vi=0 rise=41 td=10n
  meas tran tq_first when vq=0 rise=1 td=$&ti_first
  meas tran tq_last when vq=0 rise=41 td=$&ti_first
  let period = (ti_last - ti_first) / 40
  let lag = ((tq_first - ti_first) + (tq_last - ti_last)) / 2 / period * 360
  let error = lag - 90
  if error > 180
    let error = error - 360
  end
  let f_ghz[run] = 1e-9 / period
  let quad_deg[run] = abs(error)

  * single-ended swing and supply current over the same cycles
  meas tran ip_max max v(ip) from=$&ti_first to=$&ti_last
  meas tran ip_min min v(ip) from=$&ti_first to=$&ti_last
  meas tran idd avg vsense#branch from=$&ti_first to=$&ti_last
  let amp_v[run] = (ip_max - ip_min) / 2
  let idd_ma[run] = idd * 1e3

  let f_now = f_ghz[run]
  let quad_now = quad_deg[run]
  let amp_now = amp_v[run]
  echo "vtune $setting V: $&f_now GHz, quadrature error $&quad_now deg, swing $&amp_now V"
  let run = run + 1
end

let f_low_ghz = vecmin(f_ghz)
let f_high_ghz = vecmax(f_ghz)
let quadrature_error_deg = vecmax(quad_deg)
let amplitude_v = vecmin(amp_v)
let supply_ma = vecmax(idd_ma)
print f_low_ghz f_high_ghz quadrature_error_deg amplitude_v supply_ma
.endc
.end
