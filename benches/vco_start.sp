Pipit qvco start-up from the supply ramp
.param vtune_set=1.25 noise_ip=0 noise_in=0 noise_qp=0 noise_qn=0
.option method=gear reltol=1e-4
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

.include $ROOT/benches/qvco_loads.inc

* STIMULI
* One source per run, 25 uA held 5 ps (80 pA/rtHz at 5.8 GHz from .noise of the biased qvco).
* Each source draws its own sequence from the run's seed, so the four runs start from four
* different noise records, two into each core.
Inoise_ip 0 ip dc 0 trrandom(2 5p 0 {noise_ip} 0)
Inoise_in 0 in dc 0 trrandom(2 5p 0 {noise_in} 0)
Inoise_qp 0 qp dc 0 trrandom(2 5p 0 {noise_qp} 0)
Inoise_qn 0 qn dc 0 trrandom(2 5p 0 {noise_qn} 0)

* MEASUREMENTS
.control
* A core that does not oscillate still shows noise and a start time, so each final peak
* differential amplitude must reach half the nominal 0.26 V of tt.
let amplitude_floor = 0.13
let start = vector(4) * 0
let run = 0
foreach node ip in qp qn
  alterparam noise_ip = 0
  alterparam noise_in = 0
  alterparam noise_qp = 0
  alterparam noise_qn = 0
  alterparam noise_$node = 25u
  reset
  save vdd ip in qp qn
  tran 1p 40n 0 2p

  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let supply_level = 0.9 * vecmax(v(vdd))
  meas tran t_supply when v(vdd)=$&supply_level rise=1

  * final amplitude over the last 5 ns
  meas tran ai_final max vi from=35n to=40n
  meas tran aq_final max vq from=35n to=40n
  let ai_level = 0.9 * ai_final
  let aq_level = 0.9 * aq_final
  meas tran ti_up when vi=$&ai_level rise=1
  meas tran tq_up when vq=$&aq_level rise=1
  let t_up = ti_up
  if tq_up > ti_up
    let t_up = tq_up
  end

  * Q must lag I over the 5 cycles that follow
  meas tran ti_first when vi=0 rise=1 td=$&t_up
  meas tran ti_last when vi=0 rise=6 td=$&t_up
  meas tran tq_first when vq=0 rise=1 td=$&ti_first
  let period = (ti_last - ti_first) / 5
  let lag = (tq_first - ti_first) / period * 360
  let start_now = (t_up - t_supply) * 1e9
  if abs(lag - 90) > 20
    echo "noise into $node: Q does not lag I, lag $&lag deg"
    let start_now = 1000
  end
  if ai_final < amplitude_floor or aq_final < amplitude_floor
    echo "noise into $node: final amplitude $&ai_final V (I), $&aq_final V (Q), below $&amplitude_floor V"
    let start_now = 1000
  end
  let start[run] = start_now
  echo "noise into $node: start $&start_now ns, lag $&lag deg"
  let run = run + 1
end

let start_ns = vecmax(start)
print start_ns
.endc
.end
