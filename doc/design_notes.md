# Design notes

Failures met while building the first cut, with their cause and fix. Each names the block and the
bench or run where it showed.

## Bias

- **Reference V_CE of 1.6 V during the supply ramp (biasdc scratch run, slow_cold).** A
  beta-helped diode puts two V_BE across the reference transistor until its current builds up a
  drop. A diode-connected npn now sits in series with its collector, so its V_CE is one V_BE at any
  current.
- **vbq, vcas and vvar moved 8 to 16 % over the rppd corners.** They were a fixed current times an
  rppd, and the bench reference does not track the resistors. vbq and vvar are now divider ratios of
  vdd. vcas is one cascode V_GS above 0.38 V, from a diode at the cascodes' current density, because
  a ratio of vdd falls at slow_cold where the DAC needs it higher.
- **V_CE of 2.2 to 2.46 V in the ramp (top, tt).** The bench's 100 uA takes 19 ns to charge its own
  1 pF to the reference's 1.9 V, and until then every npn whose collector hangs from vdd through a
  resistor saw the whole supply. The ramp now pushes charge into the reference through 2 pF from vdd,
  the VCO base bias is a resistor divider instead of an npn unit, and the npn under the PMOS mirror
  has a cascode whose base is on vbq.
- **1.52 V across the PMOS mirror (top, tt).** W/L = 2 needed 1.5 V of V_SG at 100 uA. The mirror is
  now 20/0.5 um, which also keeps its gate charge small for a fast start.
- **2.35 V across the vcas PMOS in the ramp (top, tt).** A PMOS mirror output fed the vcas diode,
  and its drain sat near 0 V until the mirror started. vcas now takes its current through a
  resistor from vdd, so it follows the ramp with no PMOS in the path.
- **2.0 V across the DAC reference PMOS in the ramp (top, slow_cold).** M2 and M3 carry no current
  until the reference starts, and the DAC pulled their drains to 0 V while vdd rose. A 1 pF
  capacitor from vdd to each drain holds it up through the ramp (0.66 to 0.85 V worst V_SD in a
  scratch run of the bias cell with both DACs, at all three corners).
- **Quad V_CE of 1.52 V in the ramp, slow and cold at 2.625 V (ramp bench).** vcas came up
  through 14 kOhm into about 2.2 pF and was 0.4 V at 10 ns, so the DAC cascodes were still off
  when vdd reached full. The quad collectors sat at vdd while their emitters followed vbq, which
  was 0.703 vdd and so rose with the supply. vcas now takes 400 uA (3.5 kOhm, 8 ns), and vbq is
  0.85 vdd less 200 uA of the reference in 1.3 kOhm, so its drop below vdd moves 37 mV over the
  supply range instead of 75 mV. The same bench gives 1.42 V, set by a buffer follower.
- **vvar 90 mV high after 140 ns, and the VCO 56 MHz off over the states (scratch run of top at
  slow_cold).** The 6.25 kOhm divider charged the four varactor-gate networks, about 6 pF each,
  with a time constant near 150 ns. vvar now comes from an npn follower (Nx = 5) whose base
  divider carries two diodes, so vvar stays at vdd / 2 and follows the ramp. At 200 uA the
  follower could not sink the charge that the ramp leaves on the gates, and vvar stood 50 mV high
  for 30 ns at tt (scratch tune run); it carries 1 mA now.
- **Timestep too small at 6 ns in the off detector's quad (top and ramp, slow_cold and tt).** With
  vbq a fixed drop below vdd, vbq sat at vdd until the reference started, and the quad's base
  went above its collectors while its emitters floated. A resistor from vbq to gnd now holds vbq
  at 0.85 vdd until the sink current flows.
- **DAC current 2 % low at state 0 and 6 % low at slow_cold (top and a scratch run of the bias
  cell with both DACs).** The 2 pF kick capacitor on iref stayed on the reference loop, which the
  degenerated Q1 closes with about 0.27 mS, so the loop settled with a 12 ns time constant, and
  the 1 pF capacitor on each DAC mirror drain settled through 12 kOhm. A 0.5 pF kick settled in
  5 ns but left the VCO tails off through the ramp (1.72 V on a tail at slow_cold, 2.625 V). The
  2 pF kick first reached iref through a diode-connected npn whose node returned to vvar. It now
  reaches iref through a PMOS switch (M20) whose gate R20 and C20 hold low while vdd rises, so it
  opens about 4 ns after the ramp and nothing of the kick path stays on the loop; 0.5 pF (C21)
  kicks iref directly for the first volts, before M20 conducts. Each mirror drain drops one V_BE and 2.5 kOhm instead
  of 12 kOhm and has 0.25 pF. The DAC current is within 0.25 % of its final value at 40 ns at
  every corner.
- **Varactor substrate pin on vtune.** The kit's substrate diode in sg13_hv_svaricap has
  vj = 0.1 V, which its temperature update takes below zero above about 52 C. With the well above
  the substrate, a run then stops with a timestep too small in that diode (tests/cases/
  varactor_substrate.sp stops at 55 C and 85 C and runs at 50 C). The pin stays on vtune in the
  schematic, and the layout will put it on the substrate, so this stands open in signoff/pending.

## VCO

- **Varactor pins scrambled.** The kit symbol's pin order differs from its subcircuit, so G1 landed
  on the gate net and W on gnd. Each instance carries its own format.
- **Bias unit V_CE of 1.95 V.** Its collector sat at vdd - 0.4 V with the emitter at 0.35 V. An 8k
  collector resistor fixed it at first, and the unit later gave way to a divider (above).
- **Transients stopped at the first step (vco, tt).** The HBT self-heating model returned a NaN
  temperature with 100 uA flowing at zero supply. Bench currents now rise with the supply or within
  1 ns.
- **Transients stopped at fast_hot (vco).** The run stopped in the kit's varactor substrate diode
  (vj = 0.1 V) with the well above the substrate at 85 C. The varactor substrate pin is tied to
  vtune in the schematic, so that diode only loads the tuning line. This is a simulation
  workaround: the layout ties the substrate to gnd, so the schematic must return to gnd once the
  diode model converges there.
- **Frequency drift after power-up.** The ramp pulled the AC-coupled varactor gates to 2.1 V and
  they relaxed through 5k. The coupling capacitor now equals the gate-side capacitance, so the ramp
  leaves the gates near vvar. A residual 40 ns tail remained, and then a 15 ns one through 2.5k
  (next section).

- **Tuning range short of 5.875 GHz at ff, 85 C and 2.625 V with the wcs passives (make
  crossings: 5.263 to 5.815 GHz).** The locked corners pair the wcs passives with cold, which
  raises the frequency, and the bcs ones with hot, which lowers it. The crossing pairs wcs with
  hot and tuned 200 MHz lower at the top than slow_cold, while ss, -40 C with the bcs passives
  started only at 5.718 GHz. The range had to widen by about 10 %. C12 and C13, which shared the
  power-up step on the gates, are gone, since R12 and R13 take that step off in a few ns, and C9
  and C10 went from 2.9 to 3.6 pF, which widens the range and moves it down (scratch tune runs:
  without C12 alone 5.87 to 6.20 GHz over the two crossings' ends, with the larger C9 5.57 to
  5.99 GHz). signoff/vco_crossings.toml now judges the range at the four crossings in CI: it
  starts at 5.58 GHz or lower and reaches 5.95 GHz or higher at each.

## Vector modulator

- **DAC current 10 % low.** Mirror outputs at 0.38 V against a 0.6 V diode lose current at
  L = 0.5 um. Unit and keep-alive widths were scaled by 1.11.
- **Current-source drains at 0.30 V at tt.** The half-unit switches dropped 70 mV in triode. They
  are now 1.5 um wide.
- **V_CE spikes of 1.50 V at code steps (vm, slow_cold).** The old switch turned off before the new
  one turned on, so the drains collapsed. Cross-coupled NAND drivers make before they break.
- **Larger MSB drivers made the spike worse.** Their gate charge kicked the switches. Every bit uses
  one driver size.
- **1.54 V across a NAND transistor at code steps (top, slow_cold).** When sign and magnitude fall
  together, both NMOS of a NAND stack turn off and gate coupling drives the node between them to
  -0.4 V. Each stack node and each input NAND output got 10 fF of cap_cmim to gnd, which left
  1.37 V at fast_hot (vlogic 1.26 V, so 60 mV beyond a rail misses 1.32 V). 30 fF gave 1.33 V in a
  scratch run of one DAC.
- **1.37 V across the input NAND at fast_hot, then 1.34 V on the inverter after it (top).** The
  series node receives the channel charge of the two NMOS turning off, so more capacitance alone
  gains little. A scratch deck of one DAC at fast_hot, with sign and magnitude falling and rising
  together, reproduces both (1.38 V across the upper NMOS, and the NAND output at 1.36 V when the
  inputs rise). The input NAND NMOS are now 0.3 um wide, which keeps the series node above
  -0.03 V, but the slower pull-down let the PMOS gate coupling lift the NAND output to 1.34 V in
  top. With the input PMOS at 0.5 um and 15 fF on the NAND output the scratch deck gave 1.30 V,
  and top at fast_hot 1.31 V (on the DAC's sign inverter, 1.26 V of it the logic supply). The
  series nodes carry 20 fF (input NAND) and 40 fF (cross-coupled NANDs). The input NAND output now
  falls in 330 ps instead of 90 ps, inside the 1.2 ns that the fit leaves after each step. The
  cost shows at slow transistors: `make crossings` gave the vm bench 0.65 deg at the fast passives'
  crossing (ss), where it gave 0.34 deg before.
- **1.36 V on the DAC's sign inverter at cold with the high supply (top, cold_high crossing).** The
  code bits reach the logic 40 ps apart, so a step from state 15 to state 0 passes short
  intermediate codes, and a 60 ps pulse on the sign line kicked the inverter's output 0.1 V past
  vlogic through its own gate-drain capacitance. The sign line now has 20 fF of cap_cmim, and the
  crossing run gave 1.30 V.

- **RMS phase error of 1.04 deg in one of eight mismatch samples (vm, tt, sample 2).** Scratch
  runs of that sample with mismatch on one device kind at a time gave 0.60 deg with the MOS alone
  and 0.40 deg with the npn, resistors and capacitors alone, so the DAC's half units (0.83 by
  0.5 um) set most of it. They and the mirror diode are now 0.71 um long at the same W/L, twice
  the area: the same sample gives 0.83 deg, the worst of the eight. Four times the area gave
  0.73 deg, with V_CE at code steps 17 mV higher than at twice (1.415 V against 1.398 V).

## Buffer and detector

- **State 0 read 1.7 deg off (pd, tt).** A 3 pF ramp capacitor slowed the detector current to about
  30 ns. It went to 1 pF, and en rises 20 ns before state 0. The tail reference that later replaced
  it has no ramp capacitor.
- **Quad V_CE of 1.49 V while the detector current ramps.** The collectors sat at vdd while the quad
  V_BE was already near full. A diode-connected npn between vdd and the loads tracks the quad V_BE.
- **Quad saturation and "timestep too small".** The diode with 600 Ohm loads left 0.25 V of V_CE.
  The loads are 420 Ohm and the diode Nx = 10.
- **Input-pair gate to body of 1.40 V at the end of the ramp.** The LO-port common-mode ramp
  coupled through 100 fF gate capacitors into gates that sat on vcas. They went to 30 fF, with 1 pF
  on vcas inside the cell. Now that the gates sit on gate_bias, which is at gnd while the detector
  is off, 80 fF stays within the lv limit.
- **Self-test error of 8.1 and 7.1 deg under mismatch (pd, tt, samples 1 and 2).** The detector
  offset was 6 to 7 mV against a 93 mV output vector, so it bent every state's angle. Scratch runs
  of the pd bench with mismatch on one device group at a time put the offset in the quad (2 to
  5 mV) and the load resistors (1 to 3 mV). The input pair, tails, cascodes, reference and buffer
  gave none, because the quad commutates their DC imbalance away. The quad offset is a skew of the
  switching instant: every npn13G2 instance draws 10 % area sigma whatever its Nx, and each pair's
  DC current turns the skew into output DC. A 1.5 times larger VCO swing halved it, and a smaller
  emitter-node capacitance did nothing. Each quad device is now four instances in parallel, the
  loads have four times the area, and a 24 um input pair with 80 fF coupling and 330 Ohm
  degeneration converts more of the LO port. In eight samples at tt the vector is 147 to 157 mV,
  the offset 0.2 to 3.1 mV and the worst self-test error 3.8 deg. Four samples at slow_cold,
  which the row does not ask for, reached 4.1 deg, so the margin is thin there. Besides the offset,
  the two mixers' gain and phase mismatch leaves an image term of 0.5 to 1.9 % of the vector.
- **Larger drive bends the states too (pd, slow_cold, no mismatch).** The input pair's third
  harmonic mixes with the quad's and leaves a 90-deg-periodic error. It was 0.6 deg with the first
  cut's drive and reached 2.6 deg at slow_cold with 250 Ohm degeneration and the four-instance
  quad. At 330 Ohm it is 0.9 to 1.7 deg over the corners, about 2 % of the vector, and the larger
  vector is worth it under mismatch.
- **The larger quad loads the VCO.** The 300 fF coupling and four instances a device add
  capacitance on each tank even with the detector off. The vco bench now tunes 5.49 to 5.98 GHz at
  tt (5.53 to 6.03 GHz before) and reaches 5.891 GHz at slow_cold against the 5.875 GHz limit, so
  the upper end has 16 MHz left there. At fast_hot it tunes 5.67 to 6.10 GHz.
- **Input pair in triode (pd, slow_cold).** The input gates sat on vcas like the cascode gates, so
  V_DS of the input pair was the difference of two V_GS (0.19 V on average, below zero on LO
  peaks), and the self-test error showed a 45-deg pattern. The gates now sit on gate_bias, 0.4 V
  above the tail reference diode, which gives V_DS of 0.31 V at tt and 0.20 V at slow_cold with
  the bench's fixed vcas of 1.05 V.
- **Tail current from the logic output.** The tail came from en through 12 kOhm, so it moved
  about 20 % with vlogic and the corners and loaded the logic with 100 uA. A unit npn on vb (the
  bias cell's vb_pd line) now sets 100 uA as in the bias cell, with its emitter resistor returned
  to gnd through an NMOS on en. A cascoded PMOS mirror turns the current round into the tail
  reference diode, 1:5 to each tail. en drives gates only, and en_n from an inverter on vlogic
  holds the tail gates at gnd while the detector is off.
- **1.48 V across the lowest PMOS cascode when en rose (pd scratch run, slow_cold).** With its
  gate on vcas, its source sat a cold threshold above vcas (1.55 V) while gate_bias was still near
  0 V. A cascode with its gate on ref_emitter (0.35 V on, 0.53 V off) alone moved the fault to the
  vbq cascode above it (1.44 V at fast_hot, because gate_bias is low there). The stack under the
  mirror is now three cascodes on vbq, vcas and ref_emitter, which share the drop on, off and in
  between.
- **Two fixes that made it worse (pd scratch runs).** A 0.5 pF capacitor across the vcas cascode
  left its source at 0.18 V after the ramp (1.89 V across the vbq cascode, fast_hot). A 0.5 to 1 pF
  capacitor on mirror_gate slowed the turn-on and put 1.56 to 1.58 V V_CE on the reference cascode
  npn (slow_cold). Neither is in the cell.
- **Tail gates left at 0.2 V while off (pd scratch run, tt).** After the ramp and after en fell,
  tail_bias decayed through the reference diode alone and held the 60 um tails in weak inversion.
  The en_n pull-down now holds it at 0 V.

## Feedback loops

The loops bench (`python3 -m pipit.loops`, bench `loops`) cuts the feedback loops listed below, one
at a time. The bench holds the analog blocks of pipit
at their operating point in state 0 and test mode (detector on), with the bench's 100 uA reference
in 1 MOhm and 1 pF, the supplies from {vdd} and {vlogic}, the LO port and pad loads, and vga_core
as extracted. For each loop it copies the cell's subcircuit, moves the chosen device terminals from
the loop's net onto a net of their own, and puts a zero voltage source and a zero current source
there. The probe lives in the bench's copy only.

| Loop | Block | Cut at | Start-up |
|---|---|---|---|
| ref | bias: Q0, Q1, beta helper Qh_ref | base of Qh_ref, off iref | held by the bench's reference current, see below |
| mirror | bias: PMOS diode M1 with M2, M3, fed by Q4 on Q2 | gates of M1 to M3, off dp | follows ref |
| vcas | bias: diode M5 behind R8, fed by R7 | gate of M5, off dn | resistor-fed, no zero state |
| vbq | bias: diode Q9 over Q10, R10 and R15 | base of Q9, off vbq | resistor-fed, R15 holds vbq |
| vvar | bias: follower Q13 into C2, R12 and the four varactor-gate networks of the qvco | emitter of Q13 | divider-fed, no zero state |
| dac | dac (I): diode M1 with the 62 half units, M2 and M3, fed by M2, Q14 and R5 of bias | gates of all 65, off iref | follows mirror |
| pd_mirror | pd_mixer (I): PMOS M9 through the cascode M11, with M10, fed by Q19 on Q18 | gates of M9 and M10, off mirror_gate | switched on by en, which the pd and selftest benches raise on a running part |
| pd_tail | pd_mixer (I): diode M5 with the tails M3 and M4 | gates of M5, M3, M4, off tail_bias | as pd_mirror |
| buffer | buffer: follower Q1 into lop, the LO port model and the detector inputs | emitter of Q1 | follows vb_buf |
| vb_vco | bias: beta-helper follower Qh_vco into Rp_vco, Cl_vco and the VCO tails | emitter of Qh_vco | follows ref |
| vb_buf | bias: Qh_buf into the buffer tails | emitter of Qh_buf | follows ref |
| vb_pd | bias: Qh_pd into the detector reference npn | emitter of Qh_pd | follows ref |

The Q DAC and the Q mixer are the same cells and carry the same probe at zero. The VCO's
cross-coupled pairs are positive feedback by design, and the startup row (vco_start, four seeds
from the supply ramp at every corner) shows that it starts with Q lagging I. That is the only
self-starting block. The bias cell has no zero-current state, because the bench's reference
current charges iref from the start and the kick path (M20, C20, C21) only speeds it up. Its
start-up is shown only indirectly, by vco_start and top, which cannot pass unless the reference,
vb_vco and vvar have come up through the ramp. The ramp bench judges V_CE through the ramp and does
not judge the bias currents, so no row checks the settled bias currents after power-up.

Not measured: the buffer's second follower Q2, which mirrors Q1, and the diode-connected devices
that close no loop with another stage (Q0, Q11 and Q12, Q14 and Q15, the detector's load diode
Q17).

### Definitions

- T is the return ratio, with -1 as the oscillation point, so a negative-feedback loop has T > 0
  at DC. It comes from Middlebrook's double injection in the form given by Tian et al. ("Striving
  for small-signal stability", IEEE Circuits and Devices Magazine, 2001): a voltage run and a
  current run, AC from 1 kHz to 200 GHz at 20 points a decade.
- A follower closes its loop inside the transistor, so the double injection at any of its
  terminals gives T = 0. For the followers (vvar, buffer and the three vb lines) we take
  Middlebrook's minor loop gain Z_load / Z_out at the emitter (the voltage injection alone). It
  reaches -1 exactly where Z_load + Z_out = 0, the node's own resonance.
- Phase margin: 180 deg plus the phase of T where |T| = 1, with the phase unwrapped from 1 kHz and
  starting within (-270, 90] deg. With several unity crossings the least is taken. Where |T| < 1
  across the whole sweep, no phase shift can reach -1, and 180 deg is printed (vbq).
- Gain margin: -20 log10 |T| where T crosses the negative real axis, the least of all crossings. A
  loop whose phase starts within 1 deg of -180 (positive feedback at DC, as in vbq, where |T| is
  below 0.001) has its crossing at DC. Where the phase never reaches -180 deg in the sweep, no
  crossing lies below 200 GHz, and the figure is -20 log10 |T| at 200 GHz. With |T| falling the
  margin is at least that. Reading it where the phase comes nearest to -180 deg instead gave
  3.9 dB for the buffer, whose lag peaks at 94 deg, so that reading was dropped.
- The bench fails if |T| is still 1 or more at 200 GHz, if any value is not finite, or if an
  ngspice run fails or does not print its data. No loop prints inf or nan.
- Overshoot: a current step into the cut node, sized for 5 mV from the node's closed-loop impedance,
  with its edge and length taken from that impedance. The figure is the excursion beyond the final
  value in % of the step. It has no row.

### Figures

The rows ask for at least 45 deg and 10 dB at every corner. Every loop met them in the runs of
`signoff sim signoff/pipit.toml loops --corner C --out /tmp/loops/r4_C`, one corner at a time.

| Loop | PM tt | PM slow_cold | PM fast_hot | GM tt | GM slow_cold | GM fast_hot | Unity gain, tt |
|---|---|---|---|---|---|---|---|
| ref | 88.97 | 89.19 | 88.85 | 64.38 | 64.72 | 64.13 | 27 MHz |
| mirror | 88.74 | 88.65 | 88.80 | 20.52 | 20.50 | 20.51 | 432 MHz |
| vcas | 103.83 | 102.41 | 105.21 | 13.60 | 13.91 | 13.29 | 35 GHz |
| vbq | 180 | 180 | 180 | 62.86 | 63.03 | 62.72 | none |
| vvar | 124.14 | 119.70 | 126.50 | 23.96 | 24.44 | 23.16 | 8.7 GHz |
| dac | 99.68 | 101.37 | 98.05 | 35.53 | 35.42 | 35.52 | 121 MHz |
| pd_mirror | 86.68 | 89.89 | 85.38 | 11.69 | 13.23 | 12.12 | 392 MHz |
| pd_tail | 97.09 | 95.39 | 98.21 | 33.00 | 32.69 | 33.01 | 485 MHz |
| buffer | 86.90 | 87.90 | 86.66 | 23.19 | 23.74 | 22.57 | 17 GHz |
| vb_vco | 92.40 | 91.84 | 92.95 | 37.01 | 36.98 | 37.41 | 880 MHz |
| vb_buf | 92.55 | 92.07 | 92.95 | 37.61 | 37.67 | 37.85 | 937 MHz |
| vb_pd | 92.00 | 91.59 | 92.41 | 35.05 | 35.12 | 35.23 | 1.3 GHz |

PM in deg, GM in dB. ref and pd_mirror cross -180 deg in the sweep (7.3 and 3.0 GHz at tt), and
vbq does at DC. The other gain margins are read at 200 GHz.

| Loop | Overshoot tt | slow_cold | fast_hot |
|---|---|---|---|
| vvar | 32.3 % | 36.1 % | 38.5 % |
| buffer | 21.3 % | 20.9 % | 22.5 % |
| vb_vco, vb_buf, vb_pd | 1.4 to 1.6 % | 1.5 to 1.7 % | 1.3 to 1.7 % |
| the other seven | 0.06 % or less | 0.35 % or less | 0.03 % or less |

- **vvar and the buffer overshoot by a fifth to a third, without ringing.** The vvar node's
  closed-loop impedance is 46 Ohm at DC, dips to 35 Ohm near 200 MHz and peaks at 53 Ohm near
  3 GHz (tt), where the follower's output impedance rises. The step response peaks about 50 ps
  after the edge and has settled within 10 ns. The varactor gates see it through R12 and R13 with
  C9 and C10, about 4 ns. The LO port is alike: 34 Ohm at DC, 31 Ohm from 100 MHz to 10 GHz, a
  peak 60 ps after the edge and a 15 ns tail down to the final value.
- **The thinnest margin is the gain margin of pd_mirror (11.7 to 13.2 dB).** Its phase falls from
  -91 deg at 300 MHz to -180 deg at 3.0 GHz, where |T| = 0.26. A capacitor on mirror_gate would
  lower the unity crossing, but 0.5 to 1 pF there already put the reference cascode npn past 1.5 V
  when en rose (Buffer and detector), so the cell is left as it is while the row is met.

### Failures met while building the bench

- **The operating point failed at slow_cold.** At -40 C the HBT self-heating gave a NaN temperature
  in the first Newton steps, and gmin stepping, source stepping and ngspice's transient operating
  point all failed after several minutes (the extracted core's dummy npn13G2 at zero current was
  named as singular). Nodesets from a supply ramp did not help. `.option rshunt=1e9` lets the
  operating point converge in 3 s, and 1 GOhm is 0.1 % of the 1 MOhm on iref.
- **Step runs of 2 to 7 minutes a loop.** Each time point took about 20 Newton iterations in the
  varactors (a run without them took 2). The step runs now let the solver choose its steps below a
  150th of the run, and a corner takes 2.7 to 4.5 CPU minutes for the twelve loops.
- **The qvco can start in a long step run.** Its operating point is an unstable equilibrium, so
  50 Ohm across each tank in the bench holds the VCO at rest through the step runs. The resistor
  carries no DC, and every loop here sees the tanks only in common mode.

## Whole circuit and benches

- **Code bits stuck at their old value at fast_hot (top, fast_hot: 11 states).** d_cosim with a
  100 ps output delay lost some output changes, so q_m4 stayed low through states 2 to 6. With a
  1 ps delay every change goes out through a shortened time step, and all 16 states pass at every
  corner.
- **tune_low missed at fast_hot (5.748 GHz).** The real loads on the tank are lighter than the
  40 fF first assumed. The tank trim capacitor went from 10 to 24 fF, which moves the range down by
  about 45 MHz.
- **LO-port amplitude 0.299 V at slow_cold (top).** The 248 Ohm summing load with about 80 fF left
  too little swing after the followers. The load is 275 Ohm, which also lowers the quad V_CE.
- **xschem read the sky130A settings.** The kit's xschemrc follows $PDK, which is sky130A on this
  machine, and stopped part way with an error while still writing netlists. The Makefile sets
  PDK=ihp-sg13g2 for xschem.
- **DAC netlist without its bit drivers (make).** Run from the repository root, xschem did not find
  the project's own dac_driver symbol, marked each driver as missing in the DAC netlist and exited
  10, and make then took the cut-off netlist as current. xschem now runs in xschem/, and make
  deletes a target whose recipe fails.

- **The VCO 26 MHz below the search's frequency (selftest, fast_hot: 5.774 GHz).** The tuning
  search reads the VCO at 30 to 37 ns, and it was still moving (scratch tune runs to 150 ns). The
  bench drove vtune through 1 kOhm, and the varactor wells' charge from the supply ramp held vtune
  50 mV above its source with a 15 ns time constant: at fast_hot the frequency fell from 5.801 to
  5.777 GHz. The benches now drive vtune through 100 Ohm, as a loop filter's shunt capacitor
  would. At tt and slow_cold the varactor gates then still relaxed through 2.5 kOhm into about
  6 pF, and the frequency rose 20 and 28 MHz after 30 ns. R12 and R13 in vco_core are 625 Ohm:
  the gates settle in about 4 ns, and from 30 ns on the frequency stays within 1 MHz of its value
  at 140 ns at tt and slow_cold, for 4 % of the VCO swing.
- **State 0 read as state 9 after state 15 (top, fast_hot: repeat check, -158 deg).** All four
  code bits fell at one instant, and the DAC kept the outputs of code 1001. The fault is in
  ngspice 45's d_cosim. When two input changes reach it a few femtoseconds apart within one time
  step, it shortens the step after the first and discards the rest of its input queue, or posts
  outputs in a step that it then rejects. Bits switched at one instant arrive so when an analog
  timepoint falls on the adc_bridge threshold and rounding leaves some bits on each side of it.
  A deck of the logic and its bridges alone (tests/cases/cosim_simultaneous_inputs.sp), with every
  edge passing vlogic/2 at a PWL corner, gave 88 of 241 code steps wrong with the bits at one
  instant. With bits 10 fs apart, a build that printed Verilator's inputs showed a step from 0 to
  15 arrive as 0110 and then 0111, while the DAC kept the outputs of 0110. Verilator's outputs
  matched the code table for every input it received. With the bits 10 fs apart, bridge delays of
  0 to 300 ps, bridge thresholds of 0.4 and 0.6 vlogic, d_cosim delays of 1 to 100 ps and time
  steps of 0.1 to 10 ps all still failed, and no step failed with each bit 1, 10 or 40 ps after
  the one before. The top bench keeps its 40 ps skew, test_cosim runs the deck both ways, and the
  fault stands in signoff/pending (cosim_simultaneous_inputs).
- **make crossings stopped at the first missed row, with no record written.** signoff sim exits 1
  when a row misses, and make then skipped the top run and doc/crossings.md. The target now runs
  both simulations, writes the record, and exits 1 afterwards if either missed.
- **d_cosim outputs two states late (ngspice, scratch deck).** The adc_bridge and d_cosim each
  default to a 1 ns delay. They went to 10 ps and 100 ps, and d_cosim later to 1 ps (above).
- **An 814 MB raw file (top, tt).** Saving every vector kept the OSDI models' internal nodes. A
  generated .save list keeps only the terminals of every npn13G2 and lv MOS and the nodes that the
  figures read.

- **The ramp bench stopped with a timestep too small (slow_cold at 2.625 V, CI).** After the DAC
  driver change the run stopped at 6.4 ns in an npn of the detector, which is off through the ramp.
  A scratch run of the same deck with a 1.5 ps or 2.5 ps step, or with gmin at 1e-11, ran to its
  end and gave 1.3724 V. The bench now steps at 1.5 ps.

## Control logic

- **A second test sequence started from the old state (logic bench, static-tclk re-entry).** The
  sequencer cleared its step count only on a tclk edge with test_mode low, so a tester that left
  test mode and held tclk until the next entry resumed at state 7 instead of state 0 (17 bench
  failures). test_mode low now clears the count asynchronously, together with rst_n, and the flow
  times its recovery and removal against tclk through the 4 ns input delay.

## Drawn core

vga_core is drawn by layout/vga_core.py, which places the kit's npn13G2, rppd and cmim cells and
wires them. The eight quad transistors sit in two rows of four in an I/Q checkerboard, with row b
turned by 180 deg, so every pair, both quads and both outputs share the array's centre. A dummy
npn13G2 (all terminals on gnd) ends each row. Each load is two w = 1 um rppd segments in parallel,
laid A B B A between two dummies shorted to vdd. The four coupling capacitors form one row in the
order ip, in, qn, qp with their bias resistors below them, so the Q half of the routing is the
mirror image of the I half. The base and emitter nets run on Metal3 tracks between the rows, with
a gnd shield on each side of every base track.

- **Notches at every via on a wire drawn downwards (DRC, M2.b, M4.b, M5.b).** The wire helper
  added its half width before sorting the end points, so a wire from top to bottom came out
  shorter than its end pads. It sorts first now.
- **I and Q input capacitance 0.56 fF apart (core_input, tt, first layout).** The base tracks ran
  the whole array, and only the straps of the far base net in each row crossed the near base
  track. Every base strap now runs on to the row's far base track, so both nets of a row cross
  the same shields and each other once, and each base track spans only its own devices, which
  the checkerboard makes equal in length for I and Q. The difference is 0.20 fF at every corner.
- **29 fF on outp, 16.9 fF of it to outn (extraction, first layout).** The top and bottom
  collector buses were joined by Metal4 straps beside the array, 1 um apart and next to the base
  verticals (1.15 fF from bip to outn). Two Metal5 straps 3.5 um apart through the middle of the
  array now join them, and the buses span only the collectors, 1.5 um apart. outp carries
  11.2 fF, 3.3 fF of it to outn.
- **Base nodes near 11 fF against the 2 fF estimated.** About 7.5 fF of each goes to gnd. The
  capacitor's Metal5 bottom plate gives about 2 fF of it (Magic's area and perimeter capacitance
  for 125 um2 of Metal5), and it is on the base side because the schematic puts the input on the
  top plate. The rest is the base tracks beside their shields and the Metal4 verticals to the
  capacitor row. Narrowing the base wiring to 0.3 um took off 0.8 fF, and dropping the shields
  between the two base tracks of a row would save only 0.5 fF more while coupling I into Q, so
  they stay. The input capacitance is 18.2 fF where the schematic gave 8.7 fF.
- **LO-port amplitude lower with the core extracted (top and vm, tt).** The top bench gives
  0.349 V as the smallest state at tt, against 0.36 V on the schematic, with 16 states in place.
  The vm bench, on its ideal quadrature source, loses more: 0.381 V against 0.412 V at tt, and
  0.355 V against 0.393 V at slow_cold (with the first layout, whose base wiring was 0.8 fF
  heavier). The schematic left only 0.31 V at slow_cold, so the function row at slow_cold was at
  risk. In the sign-off run with the core extracted at every corner, the smallest state is
  0.347 V at tt, 0.338 V at slow_cold and 0.343 V at fast_hot, with 16 states in place at each.
- **The VCO runs about 20 MHz lower (top and vco, tt).** The larger input capacitance loads the
  tanks. At vtune = 1.52 V the top bench runs at 5.779 GHz instead of 5.80 GHz, and the tuning
  range at tt is 5.51 to 6.01 GHz.

## Simulation time

Each transient bench prints ngspice's run statistics (`rusage all`) after its analysis. At tt every
transient ran at its largest step, so its accepted points are the simulated time over that step,
and the device evaluation (matrix load) took 70 to 92 % of each analysis. The time of a run is
therefore its points, times its iterations a point, times the cost of one load. The README (Benches
and CI time) gives the profile of each bench. Every lever below was measured at tt against the runs
before it, with these tolerances on the figures: phase 0.05 deg, amplitude 0.01 dB, V_CE and lv MOS
voltages 5 mV, self-test error 0.1 deg, frequency 2 MHz and power 0.1 mW. The machine was shared
with other simulations, and the same 40 ns tune run took 38 to 142 s, so the iteration counts are
the firmer measure of a lever.

- **Tuning search (kept).** It started from 1.0, 1.5 and 2.0 V on three runs of 40 ns from the
  supply ramp, then took a quadratic and secant steps to within 5 MHz: five runs at tt and 45 % of
  the top run's analysis time. A ramp-started run reads the VCO while the varactor gates still
  settle. At 1.5 V it read 5.8319, 5.8965 and 5.9093 GHz over 40 cycles from 14, 22 and 30 ns.
  Started powered (supplies, reference and LO port at their final levels) with the I tank kicked by
  40 mV through `.ic`, the same VCO read 5.91306, 5.91293 and 5.91292 GHz from 6, 14 and 22 ns. The
  search now runs 13.5 ns so and reads 40 cycles from 5 ns. It takes a first step on 1 GHz/V,
  secant steps of at most 0.6 V until 5.8 GHz is bracketed, then false position, to within 1 MHz.
  Start-up stays with vco_start.
- **The search's start.** The runs here started at 1.42 V at tt, and at 1.57 V (slow_cold) and
  1.16 V (fast_hot), where the searches of an earlier VCO had ended. They took three runs at tt
  (1.4200, 1.3973, 1.3990 V) and four at the other two corners, and 57 s of analysis at tt against
  517 s. The searches ended at 1.3990, 1.4293 and 1.3191 V, and the starts are now 1.40, 1.43
  and 1.32 V. From these a search took two runs at tt and one at fast_hot.
- **What the search moved.** At tt vtune_v went from 1.3996 to 1.3990 V and search_f_ghz from
  5.7970 to 5.8000 GHz, which now reads the settled VCO. The VCO in top and selftest at tt moved by
  less than 2 MHz. At the other corners f_ghz moved by more. The old search aimed the unsettled VCO
  at 5.8 GHz, so the whole circuit ran high where the gates settle slowest. The new one aims the
  settled VCO there, and top, which reads the VCO from 41 ns on, runs up to 3.5 MHz low at
  slow_cold. top's f_ghz went from 5.808 to 5.7965 GHz at slow_cold and from 5.802 to 5.7987 GHz at
  fast_hot (against the README's Results), nearer 5.8 GHz at every corner. selftest, whose VCO runs
  a few MHz lower with the detector on, went from 5.802 to 5.7907 GHz at slow_cold and from 5.796
  to 5.7936 GHz at fast_hot. These moves come from the search's operating point, not from a change
  of accuracy, and they exceed the 2 MHz tolerance at slow_cold and fast_hot. Every f_ghz stays
  within the own rows' 5.775 to 5.825 GHz.
- **One qvco deck for both searches (kept).** The model bench ran its own search on model_qvco.sp,
  a copy of the tune deck that saved the Q tank. The tune deck now saves both tanks and writes its
  raw file, and the model bench fits it from 5 to 13.5 ns. The model's figures at tt stayed within
  their tolerances except vco_f_ghz (5.7970 to 5.8000 GHz, as search_f_ghz) and feedthrough_db
  (-50.649 to -50.725 dB, a leak 50 dB below full scale). The phase figures moved by up to
  0.018 deg and agreement_rms_deg from 0.200 to 0.193 deg. pn_swing.sp stays on its own: the
  phase-noise bench runs it once at a fixed voltage, in about 30 s.
- **reltol 1e-3 in the top, selftest, vco, vm and pd decks (kept).** With the step held at its
  largest, reltol sets only the Newton iterations and the rejected points. On the tune deck it took
  9 % of the iterations off and moved the frequency by less than 0.01 MHz. vco: 7 % fewer
  iterations, f_high_ghz 0.06 MHz lower, quadrature 0.0008 deg and supply 0.004 mA higher, with a
  wall-clock time of 1.4 minutes before and 2.0 after in runs an hour apart. vm: 8 % fewer
  iterations, every state phase within 0.001 deg. pd: 13 % fewer, self-test error 1.1621 to
  1.1540 deg, lv MOS 0.3 mV lower, detector turn-on 17.94 to 18.02 ns, offset 8.9 to 1.9 uV. top:
  the rejected points went from 6844 to none and the iterations from 199 237 to 137 931, and with
  the new search the run took 10.5 minutes against 19.2. phase_rms_deg went from 0.4923 to 0.4768,
  phase_max_deg 0.8085 to 0.7981, repeat_deg 0.036 to 0.055, repeat_db -0.0168 to -0.0215, power
  37.81 to 37.85 mW, f_ghz 5.8011 to 5.7992 GHz, V_CE and lv MOS within 0.2 mV. selftest: 11 085
  rejected points to one, 326 135 iterations to 233 101, 27.2 to 17.4 minutes. Its self-test error
  went from 1.5336 to 1.5733 deg, repeat_deg -0.039 to 0.001, repeat_db -0.0035 to -0.0122, f_ghz
  5.7948 to 5.7931 GHz, detector_min_mv 138.24 to 138.26, V_CE and lv MOS unchanged.
- **The kept set at slow_cold and fast_hot (top).** Against the README's Results (two to three
  digits): phase_rms_deg 0.37 to 0.336 and 0.55 to 0.529, amplitude_rms_db 0.061 to 0.060 and 0.062
  to 0.062, lo_min_v 0.335 to 0.335 and 0.339 to 0.339, V_CE 1.37 to 1.372 and 1.44 to 1.436, lv
  MOS 1.20 to 1.196 and 1.30 to 1.301, f_ghz as above. The runs took 10.8 and 11.3 minutes.
- **The kept set at slow_cold and fast_hot (selftest).** Against the README's Results: self-test
  error 1.48 to 1.564 and 1.22 to 1.175 deg, V_CE 1.37 to 1.3725 and 1.44 to 1.4359 V, lv MOS 1.20
  to 1.1968 and 1.30 to 1.3009 V, 16 states at both, f_ghz as above. The runs took 20.0 and
  19.3 minutes. The search took four runs at slow_cold and one at fast_hot, whose start of 1.32 V
  read 5.8000 GHz.
- **reltol 1e-3 in the model's vector-modulator deck (kept).** 102 717 iterations to 92 439. The
  model run at tt above had it, beside the new search. Run alone at 1e-4 with the same LO
  amplitude, the deck gave feedthrough_db -50.719 dB against -50.725 at 1e-3, so the move of
  feedthrough_db comes from the search's swing (0.1227 to 0.1221 V), not from reltol.
- **Largest step 2.5 ps in top (dropped).** The run had not finished after 16 minutes, where the
  2 ps run took 10.5.
- **Largest step 3 ps on the tune deck (dropped).** The powered tune run had not reached 30 ns
  after 5 minutes, where the 2 ps run took 36 s.
- **Largest step 4.5 ps on vm, with reltol 1e-3 (dropped).** A third fewer points, but state 0's
  lag moved by 0.08 deg, the state phases by up to 0.046 deg and the smallest amplitude by 0.03 dB.
- **Dwell 2.4 ns in top (dropped).** The run took 9.8 minutes against 10.5 with 3 ns. Every figure
  stayed within its tolerance except repeat_deg, 0.036 to -0.017 deg. Read from a 3 ns raw file,
  windows cut to 2.7 or 2.4 ns moved phase_rms_deg by up to 0.07 deg with the window length alone,
  so the 1.8 ns window stays.
- **An earlier first state in top (not run).** State 0 read from the raw file at 36 instead of
  40 ns gave repeat_deg 0.094 against 0.041 and phase_rms_deg 0.448 against 0.493 deg.
- **Shorter dwell or hold in selftest (not run).** The detector is read over the last 1 ns of each
  6 ns state. Read from the raw file at 5 ns into each state, the self-test error was 2.21 deg
  against 1.53, and with state 0 read 2 ns earlier in its 20 ns hold, 1.68 deg.
- **Powered start of top, first state at 20 ns (dropped).** Started like the search, with the kick,
  the run took 17 % fewer iterations than with the ramp, and the phase and power figures stayed
  within their tolerances. The kick raised vce_max_v from 1.3234 to 1.3416 V in the first 2 ns
  (from 10 ns on it is 1.3234 V again), and repeat_db moved from -0.017 to +0.011 dB. Without the
  kick the VCO starts from the bench's noise source. Then every figure stayed within its tolerance
  (phase_rms_deg 0.4842, phase_max_deg 0.7823, V_CE 1.3234 V, lv MOS 1.2436 V, f_ghz 5.7995 GHz)
  except repeat_db, -0.0168 to +0.0043 dB. The ramp start stays.
- **Powered start of selftest, test mode at 12 ns (dropped).** Without a kick, with test mode
  raised at 12 ns and the first tester clock at 32 ns, the run took 211 530 iterations against
  233 101 and 16.2 minutes against 17.4. The self-test error went from 1.5336 to 1.6403 deg, and
  vce_max_v from 1.3237 to 1.3884 V, set by an npn of the Q detector (xq19) between 10 and 20 ns,
  as test mode rose on a part that had been powered for 12 ns. The 30 ns start stays.
- **DAC operating points of the model bench at slow_cold (not solved).** Each of the 13 operating
  points failed gmin and source stepping and fell back to a transient operating point, which took
  10.5 of the model run's 17.3 minutes at slow_cold. With itl1 = 1000, or with gminsteps and
  srcsteps at 100, the first points still fell back, and neither was run to its end.
