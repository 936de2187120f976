Pipit qvco start-up from the supply ramp
.param noise_ip=0 noise_in=0 noise_qp=0 noise_qn=0
.option method=gear reltol=1e-4
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice

* SUPPLIES
Vdd vdd 0 pwl(0 0 10n {vdd})
Vlogic vlogic 0 pwl(0 0 10n {vlogic})

* BIAS
Iref 0 iref pwl(0 0 1n 100u)
Rref iref 0 1meg
Cref iref 0 1p
XBIAS iref vbq vcas vvar vb_vco vb_buf vb_pd iref_i iref_q vdd 0 bias
Riref_i iref_i 0 5k
Riref_q iref_q 0 5k
Vtune vtune_source 0 1.25
Rtune vtune_source vtune 1k

* DUT
XDUT ip in qp qn vtune vvar vb_vco vdd 0 qvco

* LOADS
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
* One source per run, 25 uA held 5 ps (80 pA/rtHz at 5.8 GHz from .noise of the biased qvco).
* Each source draws its own sequence from the run's seed, so the four runs start from four
* different noise records, two into each core.
Inoise_ip 0 ip dc 0 trrandom(2 5p 0 {noise_ip} 0)
Inoise_in 0 in dc 0 trrandom(2 5p 0 {noise_in} 0)
Inoise_qp 0 qp dc 0 trrandom(2 5p 0 {noise_qp} 0)
Inoise_qn 0 qn dc 0 trrandom(2 5p 0 {noise_qn} 0)

* MEASUREMENTS
.control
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
  let start[run] = start_now
  echo "noise into $node: start $&start_now ns, lag $&lag deg"
  let run = run + 1
end

let start_ns = vecmax(start)
print start_ns
.endc
.end
