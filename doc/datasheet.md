# Pipit datasheet

Pipit is a 5.8 GHz vector-sum LO phase shifter for IHP SG13G2. It gives 16 phase states 22.5 deg
apart at the LO port of one element's up-converter in a 5.8 GHz ISM phased-array sensor. The
output is the sum a_I·I + a_Q·Q of the quadrature outputs of a parallel-coupled LC VCO. Each weight
is the signed current of a 5-bit sign-magnitude DAC, commutated by a Gilbert quad that the VCO
switches, and both quads share one resistive load. An emitter-follower buffer drives the LO port.
A test mode lets a production tester read every state as two DC voltages.

The code table is one for every corner and part. It comes from the Python model's typical
parameters and needs no trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 2.5 V ±5 % |
| vlogic | supply | 1.2 V ±5 %, logic and DAC switch drive |
| gnd | supply | ground |
| iref | input | 100 uA reference current |
| vtune | input | VCO tuning, 0 to 2.5 V, from the loop filter |
| code[3:0] | input | phase state k, a lag of 22.5k deg behind VCO I |
| test_mode | input | high: the sequencer steps the states on tclk and the detector is on |
| tclk | input | tester clock, 50 MHz at most, held static in the array |
| rst_n | input | active low, resets the sequencer |
| lop, lon | output | LO port, DC-coupled |
| stip, stin | output | detector output against VCO I |
| stqp, stqn | output | detector output against VCO Q |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 2.375 | 2.5 | 2.625 | V |
| vlogic | 1.14 | 1.2 | 1.26 | V |
| Temperature | -40 | 27 | 85 | C |
| iref (source of 1 MOhm and 1 pF) | | 100 | | uA |
| vtune | 0 | | 2.5 | V |
| tclk frequency | | | 50 | MHz |
| LO port load | | 500 Ohm differential, 150 fF a side | | |
| Self-test output load | | 2 pF and 1 MOhm a pin | | |

The three corners are tt (27 C, 2.5 V, vlogic 1.2 V), slow_cold (ss, wcs passives and npn,
-40 C, 2.375 V, vlogic 1.14 V) and fast_hot (ff, bcs passives and npn, 85 C, 2.625 V, vlogic
1.26 V).

## Electrical characteristics

The figures come from `signoff run signoff/pipit.toml` in a fresh clone of commit 08b5642 with
an empty HOME (the CI run), except the ramp row, which comes from the CI run of the commit that
set that bench's step. They cover the three corners and fixed-seed mismatch samples at tt. Min and
max are over the corners, typ is tt. vga_core is the drawn core as Magic extracts it wherever a
bench holds it, and the other cells are schematics with estimated wire loads.

| Parameter | Min | Typ | Max | Unit | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|
| Phase states within 11.25 deg and at least 0.3 V | 16 | 16 | 16 | | 16 | top | extracted core |
| RMS phase error over 16 states | 0.37 | 0.49 | 0.55 | deg | ≤ 4 (≤ 2 at tt, stretch) | top | extracted core |
| Largest phase error of one state | 0.68 | 0.81 | 0.87 | deg | | top | extracted core |
| RMS phase error from the zero crossings (CI of d29dc50) | 0.75 | 0.75 | 0.84 | deg | ≤ 1.5 (own row) | top | extracted core |
| Third harmonic at the LO port, worst state (CI of d29dc50) | -33.9 | -32.8 | -31.3 | dBc | ≤ -30 (own row) | top | extracted core |
| RMS amplitude error over 16 states | 0.061 | 0.062 | 0.062 | dB | ≤ 1.0 | top | extracted core |
| Smallest LO-port amplitude, peak differential | 0.335 | 0.343 | 0.343 | V | ≥ 0.3 | top | extracted core |
| VCO frequency through the states | 5.801 | 5.801 | 5.808 | GHz | 5.775 to 5.825 | top | extracted core |
| Tuning voltage for 5.8 GHz (run of 1c82059) | 0.91 | 1.21 | 1.42 | V | | top | extracted core |
| Lowest frequency, vtune 0 V (run of 1c82059) | 5.32 | 5.44 | 5.59 | GHz | ≤ 5.725 | vco | extracted core |
| Highest frequency, vtune 2.5 V (run of 1c82059) | 6.34 | 6.42 | 6.54 | GHz | ≥ 5.875 | vco | extracted core |
| VCO quadrature error, worst of 16 mismatch samples (run of 1c82059) | | | 1.74 | deg | ≤ 3 | vco | extracted core |
| VCO supply pushing at 5.8 GHz, vdd ± 50 mV (run of 1c82059) | -1.01 | +0.22 | +0.22 | MHz/V | magnitude ≤ 50 (own row) | pushing | extracted core |
| Start-up from the supply ramp, Q lagging I (run of 1c82059) | 6.5 | 8.1 | 9.9 | ns | ≤ 100 | vco_start | extracted core |
| Self-test phase against transient phase, worst state | 1.22 | 1.53 | 1.53 | deg | ≤ 5 | selftest | extracted core |
| Detector phase error alone, worst of 8 mismatch samples | | | 3.83 | deg | ≤ 5 | pd | schematic |
| Vector modulator RMS phase error, worst of 8 mismatch samples | | | 0.78 | deg | ≤ 1.0 | vm | extracted core |
| Vector modulator RMS amplitude error, worst of 8 mismatch samples | | | 0.13 | dB | ≤ 0.5 | vm | extracted core |
| Largest npn13G2 V_CE, normal mode | 1.32 | 1.32 | 1.44 | V | ≤ 1.5 | top | extracted core |
| Largest npn13G2 V_CE, test mode entered and left | 1.32 | 1.32 | 1.44 | V | ≤ 1.5 | selftest | extracted core |
| Largest npn13G2 V_CE through the supply ramp, slow_cold at 2.625 V | | | 1.37 | V | ≤ 1.5 | ramp | extracted core |
| Largest lv MOS terminal-to-terminal voltage | 1.20 | 1.24 | 1.30 | V | ≤ 1.32 | top, selftest | extracted core |
| Normal-mode power, worst state (run of 1c82059) | 36.3 | 39.6 | 43.1 | mW | ≤ 42 at tt | top | extracted core |
| Model against transistors, RMS of per-state phase differences | | 0.20 | | deg | ≤ 1.5 at tt | model | model and extracted core |
| Predicted RMS phase error of the code table | 0.377 | 0.377 | 0.388 | deg | | model | model |
| Predicted RMS phase error, 99th percentile of 2000 parts | 1.14 | 1.29 | 1.52 | deg | | model | model |
| Predicted RMS amplitude error, 99th percentile of 2000 parts | 0.15 | 0.17 | 0.20 | dB | | model | model |
| Phase noise at 1 MHz offset, Leeson estimate at 5.8 GHz (run of 1c82059) | -103.8 | -102.3 | -101.2 | dBc/Hz | ≤ -108 (stretch, missed) | phase_noise | model and .noise |
| Phase noise at 1 MHz offset, ISF cross-check at tt (make isf of b98b502) | | -104.5 | | dBc/Hz | | isf | .noise and transient |

The phase rows from the fit describe a mixer that answers to the fundamental of its LO, such as a
Gilbert cell with a small, linear LO drive. A switching up-converter commutates at the zero
crossings of lop - lon, and the zero-crossing row describes what it sees. The two rows marked CI
of d29dc50 come from the design with the LO low-pass and the 15 % larger DAC full scale, and the
rest of the table from the release before it. Rows marked run of 1c82059 come from `signoff run
signoff/pipit.toml` of that commit, with vvar taken off the supply and the redesigned VCO cores. The third harmonic of the
quads' switched currents turns against the fundamental from state to state and moves the
crossings by up to its relative amplitude in radians. A second-order low-pass in the buffer holds
it near -32 dBc, so the two phases differ by less than 1 deg in every state.

The power at slow_cold and fast_hot is given for information, because the specification states
it at tt. The largest V_CE sits on a buffer follower at fast_hot and on a VCO core transistor at
slow_cold.

## Typical curves

Each plot comes from the sign-off run named in its title, with the drawn vga_core extracted.

![The 16 states at the LO port](states_polar.png)

![Phase and amplitude error against state](state_errors.png)

![Tuning curve](tuning.png)

![Self-test phase against transient phase](selftest.png)

![Phase-noise estimate](phase_noise.png)

![vga_core layout](vga_core_layout.png)

## Control logic

In normal mode the DAC codes follow code[3:0] through logic with no clock, so the array holds tclk
static. When test_mode rises, the sequencer starts from state 0 and steps one state on each rising
tclk edge. While test_mode is low the sequencer is held at state 0, and rst_n clears it too.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Logic bench failures against the model's code table (Verilator) | 0 | 0 | logic |
| Outputs unknown after reset, both modes (Icarus) | 0 | 0 | logic |
| Tester clock period | 20 ns | ≤ 20 ns | flow |
| Routing violations after the stock OpenROAD flow | 0 | 0 | flow |
| Worst setup slack, slow and fast corners, 5 % derate | 4.73 ns | ≥ 0 | flow |
| Worst hold slack, slow and fast corners, 5 % derate | 0.20 ns | ≥ 0 | flow |

The flow synthesises pipit_ctrl onto sg13g2_stdcell and routes it in a 160 by 160 um die. Every
path to a DAC code output, from tclk, test_mode or code[3:0], is held to 10 ns, half the tester
period, because in normal mode code[3:0] has no clock.

## Production test

The tester raises test_mode, which turns the detector on and starts the sequence at state 0, and
reads V_I = stip - stin and V_Q = stqp - stqn once the detector has settled after each tclk edge.
The phase of state k is atan2(V_Q, V_I), a lag like every phase here, taken relative to state 0.
The selftest bench holds each state for 6 ns. It averages the detector voltages over the last
1 ns of each state, as a tester's reading would, and fits the phase of the LO port over the last
3 ns of the same state. The worst difference between the two phases is the self-test error in the
table above.

### Self-test error budget

The detector's own error sets how closely a tester can judge the states. The pd bench drives the
buffer and both mixers from bench sources set to the circuit's drive at each corner. The tank
nodes carry the qvco's swing at 5.8 GHz with both detectors on (0.122, 0.127 and 0.119 V a side at
tt, slow_cold and fast_hot), and the LO port carries the top bench's smallest state (0.377, 0.358
and 0.383 V peak differential). Each figure is the worst state's error in degrees, from
`signoff sim signoff/pipit.toml pd` runs of the design with the LO low-pass.

| Term | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Detector without mismatch | 0.88 | 1.12 | 0.89 | pd |
| Detector with mismatch, worst of 8 samples | 3.84 | 4.28 | | pd, 8 samples |
| The same with the 16-state mean removed | 2.53 | 3.10 | | pd, 8 samples |
| Settling, read in the last 1 ns of a 6 ns state | 0.32 | 0.50 | 0.18 | pd, worst sample where run |
| Third harmonic at the LO port, before the LO low-pass | 0.09 | 0.30 | 0.06 | whole circuit, then pd |
| Feedthrough hidden by removing the mean | 0.34 | 0.40 | 0.29 | model |

The mismatch rows include the first row, and the offset sets most of them. The worst sample at tt
has 3.2 mV of offset against a 159 mV vector. Because the 16 states' vectors sum to zero, the mean
of the 16 readings is the offset, and a tester can subtract it from each reading before taking
atan2. What remains is the gain and phase mismatch between the two mixers. The pd bench prints
both readings (selftest_error_deg and centred_error_deg).

The settling row compares the reading over the last 1 ns of a 6 ns state, as the selftest bench
and a tester take it, with the same state's settled reading. It shrinks with a longer dwell.

Before the LO low-pass the LO port carried a third harmonic of -20 to -23 dBc (whole-circuit runs
of states 0 to 3 at each corner's tuning voltage). Most of it turns against the fundamental as the
state advances, so much of it mixes down to a rotation that is the same for every state and drops
out of the relative phase. The row gives how far the worst state moved when the vector
modulator's measured harmonic of that time was added to the pd bench's source. The low-pass now
holds the third harmonic at -31 to -34 dBc, about a quarter of that amplitude, so the row is an
upper bound and was not run again.

The mean also holds what the LO port carries in every state, such as the vector modulator's
feedthrough (-50.6, -49.1 and -51.8 dB against full scale, model bench). Removing the mean hides
that vector, which can move one state against another by twice its relative size.

A tester's limit on each state's measured error is the specification's 5 deg less the detector's
own worst error, which is the sum of the mismatch row and the rows below it that apply.

| Reading | Own error, tt | Test limit, tt | Own error, slow_cold | Test limit, slow_cold |
|---|---|---|---|---|
| atan2 of the raw readings | 4.25 | 0.75 | 5.08 | none |
| 16-state mean removed | 3.28 | 1.72 | 4.30 | 0.70 |

With raw readings the limit at tt (0.75 deg) sits just above the LO port's own worst state error
(0.58 deg, top bench), and at slow_cold the detector's own error already exceeds 5 deg, so raw
readings cannot screen parts. The tester should remove the mean, which leaves a limit of 1.7 deg
at tt and 0.7 deg at slow_cold. The harmonic row is an upper bound, so these limits are
conservative. No mismatch samples were run at fast_hot, where the rows without mismatch are alike
to tt.

## Model

The Python model (pipit/model.py) sums the two paths' output phasors. Each path has a complex gain
per LSB, fitted bit weights, a gain for the negative sign, the feedthrough at code 0 and a
compression term, and the VCO adds its quadrature error. The model bench fits these at each corner
from three block runs: the qvco with its loads at the tuning voltage that gives 5.8 GHz, the vector
modulator swept over 21 single-path codes, and eight DACs at DC on the kit's mismatch models for
the unit spread. No parameter comes from the 16-state run that the model is compared with.

| Fitted at each corner | tt | slow_cold | fast_hot |
|---|---|---|---|
| MSB weight over the next bit's, I / Q | 1.998 / 2.000 | 1.997 / 2.000 | 1.998 / 2.001 |
| Q path gain over I path gain | -0.011 dB | -0.006 dB | -0.015 dB |
| VCO quadrature error (Q lag beyond 90 deg) | -0.12 deg | -0.12 deg | -0.13 deg |
| Feedthrough at code 0 against full scale | -50.6 dB | -49.1 dB | -51.8 dB |
| Compression at full scale | -0.21 dB | -0.27 dB | -0.17 dB |
| DAC half-unit spread (eight DACs, one seed) | 3.7 % | 4.4 % | 3.2 % |

The model is not trusted beyond what its block runs hold. The tank is the lumped Q = 10 model, so
the VCO's frequency, swing and quadrature carry its error, and the drawn core is vga_core alone. The
model reads its gains from the vector modulator on a bench quadrature source, which gives about
45 mV less LO-port amplitude than the whole circuit, so its absolute amplitudes are low while its
phases and relative amplitudes match. The Monte Carlo draws only the two DACs (unit currents,
offset and full scale), so quad and load mismatch are not in its percentiles.

The code table (rtl/pipit_table.svh, written by `make table`) keeps state 0 at +31 on I and gives
every other state the code with the least sum of its squared phase error in degrees and its
squared amplitude distance from the table's mean in units of 0.25 dB. From the typical parameters
this rule picks exactly the rounded cosines of the first cut, so the product table did not change.

The phase noise is an estimate, because ngspice has no periodic noise analysis. The bench first
searches the tuning voltage for 5.8 GHz at the corner and takes every run there. .noise of the
qvco at its DC operating point, with each tank shorted by a noiseless 10 mOhm, gives the noise
current that the active cores add to the tank's own. An AC run of the loaded tank with the cores
biased off gives its loaded Q and parallel resistance, and a transient from a powered start gives
the swing. Leeson's formula then gives the curve. Every pair transistor is held at balance with
its full gm, while in oscillation each pair passes noise only near its crossings, so the noise
factor and the estimate are pessimistic in that respect. Noise of the tail mixed down from twice
the carrier is left out, because .noise cannot mix. At tt (sign-off run of 1c82059, vtune 1.21 V)
the loaded Q is 6.95, the noise factor 4.7 (6.7 dB), the swing 0.229 V peak differential and the
flicker corner 29 kHz. With a noise factor of 1 the same estimate would give -109.0 dBc/Hz.

A second estimate at tt, outside CI (`make isf`), uses the impulse sensitivity function. Charge
impulses of 2 % of q_max (201 fC) into each tank node at 16 points of the cycle give Γ(x), with
Γ_rms 0.18 a node and 0.37 a tank differentially, and a run at 4 % agrees within 2.6 % RMS. Each
device's noise from .noise is weighted by sqrt(Ic(x)/Ic_dc) where it follows the collector
current, and each tank's loss enters as 4kT/Rp. `make isf` of b98b502 with the extracted vga_core
(the phase_noise run's cells) gives -105.8 dBc/Hz from white noise and -104.5 dBc/Hz with the pairs' flicker noise, against
-102.3 dBc/Hz from Leeson's formula at the same point. The two tank losses give 24 % of the white
phase noise and the eight pair transistors 4 to 5 % each. Tail noise mixed down from twice the
carrier, the noise of the base and lag resistors modulated by the pairs' gm, and correlations
are left out.

The stretch row uses the Leeson figure. The specification defines the row as an estimate from the
model and .noise, and the bench runs at every corner in CI. The ISF run is a cross-check at tt that
says how pessimistic the DC noise factor is. Both miss -108 dBc/Hz. The quadrature row sets the
coupling ratio at 1, so the cores run off the tank's peak and the swing stays near 0.23 V (Design
notes, VCO).

## Limitations

- The self-test reads the DAC weights, not the direction of the VCO. A part whose VCO ran with Q
  leading I would read the same two voltages. The direction is set by the coupling phase shift and
  shown by the start-up bench at every corner.
- The phase noise is an estimate from .noise and Leeson's formula, cross-checked at tt by the
  impulse sensitivity function, and both miss the stretch target of -108 dBc/Hz.
- At the slow passives' crossing (ff, 85 C, 2.625 V, wcs passives) and vtune 0 the redesigned VCO
  has little excess gain: its swing is still growing at 100 ns (0.05 V a side). The bottom of the
  tuning range at the fast passives' crossing has 0.9 % margin (Design notes, VCO).
- The tank inductor is a lumped model with a Q of 10 at 5.8 GHz, because the PDK has no inductor
  model. The tuning range, swing, start-up and phase noise all rest on it.
- Only vga_core is drawn and extracted. The VCO, DACs, bias, buffer and detector are schematics
  with estimated wire loads.
- The varactor substrate pins are tied to vtune in the schematic, not to the substrate as a layout
  would place them. The PDK's sg13_hv_svaricap substrate diode has vj = 0.1 V, which its
  temperature update takes below zero above about 52 C, and a run then stops with a timestep too
  small (tests/cases/varactor_substrate.sp).
- The whole-circuit benches search their own tuning voltage for 5.8 GHz at each corner, as a PLL
  would, through a 100 Ohm source for the loop filter.
- At the fast passives' crossing (ss, -40 C, 2.375 V, bcs passives) the LO low-pass's poles sit
  highest, and the third harmonic at the LO port is -26.7 dBc against the -30 dBc that the
  corners meet. The zero crossings still give 1.43 deg RMS there (doc/crossings.md).
- Every row of the specification is met. The stretch phase-noise target is the only one missed.
