# Pipit

Pipit is a 5.8 GHz vector-sum LO phase shifter for IHP SG13G2. It gives 16 phase states 22.5 deg
apart at the LO port of one element's up-converter in a 5.8 GHz ISM phased-array sensor, from a
2.5 V supply (±5 %) over -40 to 85 C. A test mode lets a production tester read every state as two
DC voltages.

```
 vtune ─┐        ┌──────────────── vga_core ───────────────────────┐
 iref ─ bias ─┬─►│ I quad ◄─ AC ─ I ─┐                              │
              │  │ Q quad ◄─ AC ─ Q ─┤   summing load rppd ─► outp/n ├─► buffer ─► LO port (lop/lon)
  qvco ───────┼──┴───────────────────┘                              │       │
  (2 cores,   │     ▲ ei1/ei2        ▲ eq1/eq2                      │       ▼ test mode
  Q lags I)   │   dac (I)          dac (Q)  ◄── pipit_ctrl ◄── code[3:0], test_mode, tclk, rst_n
              └────────────────────────────► phase_detector ─► stip/stin, stqp/stqn
```

The output is the vector sum a_I·I + a_Q·Q of the quadrature outputs of a parallel-coupled LC VCO.
Each weight is the signed current of a 5-bit sign-magnitude DAC, and that current is commutated
straight by the VCO-driven Gilbert quad: the DAC feeds the quad's two emitter nodes through lv NMOS
cascodes, so no input pair is stacked under the quad and the output fundamental follows the DAC
current by construction. The DAC steers every unit to one emitter node or the other, so the total
quad current is the same in every code. Both VCO cores then see the same load in every state, and
the summing node's common mode does not move with the code.

## Results

Every figure is from ngspice 45 at transistor level, or from the model, logic simulators and flow
where it says so. The rows come from `signoff run signoff/pipit.toml` of commit 1c82059 in the
working tree, which ended SPEC 60 of 60 passed. The fresh-clone `bash .ci/run` of ad7fa8c, which
also drives the detector bench at the redesigned VCO's swing, gave the same figures except the pd
row, which comes from it. That CI took 45.4 minutes (spec 30.7, faults 12.7) and ended SIGNOFF
PASS in every configuration. The CI times below are those of commit 805c954. A sign-off run leaves its
figures in build/signoff/NAME/spec/values.csv. In every bench that holds vga_core (top, selftest,
vm, vco, vco_start, model, loops, phase_noise, pushing), vga_core is the drawn core as Magic
extracts it. The other cells are schematics with estimated wire loads, and the pd bench holds no
vga_core. Mismatch rows run fixed-seed samples at tt. doc/datasheet.md gives the figures of the
release before this run, apart from the rows and paragraphs that name a later run.

| Figure | Limit | tt | slow_cold | fast_hot | Bench | vga_core |
|---|---|---|---|---|---|---|
| states at the LO port within 11.25 deg and at least 0.3 V | 16 | 16 | 16 | 16 | top | extracted |
| RMS phase error over 16 states, from the fit | ≤ 4 deg (≤ 2 at tt, stretch) | 0.23 | 0.24 | 0.27 | top | extracted |
| RMS phase error over 16 states, from the zero crossings (own row) | ≤ 1.5 deg | 0.67 | 0.77 | 0.65 | top | extracted |
| third harmonic at the LO port, worst state (own row) | ≤ -30 dBc | -33.5 | -34.3 | -32.3 | top | extracted |
| RMS amplitude error over 16 states | ≤ 1.0 dB | 0.049 | 0.050 | 0.050 | top | extracted |
| smallest LO-port amplitude, peak differential | ≥ 0.3 V | 0.367 | 0.353 | 0.370 | top | extracted |
| VCO frequency through the states, after the tuning search (own row) | 5.775 to 5.825 GHz | 5.799 | 5.797 | 5.799 | top | extracted |
| tuning range over vtune 0 to 2.5 V | 5.725 to 5.875 GHz | 5.44 to 6.42 | 5.32 to 6.34 | 5.59 to 6.54 | vco | extracted |
| tuning range at the four crossings (own rows, signoff/vco_crossings.toml) | 5.725 to 5.875 GHz | | | | vco | extracted |
| VCO quadrature error, worst of 16 mismatch samples | ≤ 3 deg | 1.74 | | | vco | extracted |
| start-up to 90 % amplitude, Q lagging I | ≤ 100 ns | 8.1 | 9.9 | 6.5 | vco_start | extracted |
| self-test phase against the transient's phase | ≤ 5 deg | 0.76 | 0.98 | 0.70 | selftest | extracted |
| VCO frequency through the test sequence (own row) | 5.775 to 5.825 GHz | 5.794 | 5.791 | 5.793 | selftest | extracted |
| largest npn13G2 V_CE, normal mode | ≤ 1.5 V | 1.30 | 1.35 | 1.41 | top | extracted |
| largest npn13G2 V_CE, test mode entered and left | ≤ 1.5 V | 1.30 | 1.35 | 1.41 | selftest | extracted |
| largest npn13G2 V_CE through the supply ramp at 2.625 V (own row) | ≤ 1.5 V | | 1.35 | | ramp | extracted |
| normal-mode power, worst state | ≤ 42 mW | 39.6 | | | top | extracted |
| largest lv MOS terminal-to-terminal voltage (own row) | ≤ 1.32 V | 1.24 | 1.20 | 1.30 | top | extracted |
| the same in test mode (own row) | ≤ 1.32 V | 1.24 | 1.20 | 1.30 | selftest | extracted |
| vector modulator RMS phase error, worst of 8 mismatch samples (own row) | ≤ 1.0 deg | 0.80 | | | vm | extracted |
| vector modulator RMS amplitude error, worst of 8 samples (own row) | ≤ 0.5 dB | 0.12 | | | vm | extracted |
| detector phase against the LO port's at the circuit's drive, worst of 8 mismatch samples (own row) | ≤ 5 deg | 3.97 | | | pd | none |
| detector bench V_CE (own row) | ≤ 1.5 V | 1.30 | 1.35 | 1.31 | pd | none |
| detector bench lv MOS voltage (own row) | ≤ 1.32 V | 1.23 | 1.18 | 1.29 | pd | none |
| least phase margin of the thirteen feedback loops (own rows, one a loop) | ≥ 45 deg | 61.0 | 62.0 | 60.5 | loops | extracted |
| least gain margin of the thirteen loops (own rows, one a loop) | ≥ 10 dB | 11.7 | 12.2 | 12.1 | loops | extracted |
| model against transistors, RMS of per-state phase differences | ≤ 1.5 deg at tt | 0.21 | | | model | extracted |
| model's fitted MSB weight over the next bit's, I / Q (own rows) | 1.9 to 2.1 | 1.999 / 2.000 | 1.998 / 2.000 | 1.999 / 2.001 | model | extracted |
| RMS phase error predicted by the model (own row, stretch) | ≤ 4 deg | 0.35 | 0.33 | 0.37 | model | model |
| phase noise at 1 MHz at the 5.8 GHz tuning voltage, estimate from .noise and Leeson (stretch, missed) | ≤ -108 dBc/Hz | -102.3 | -103.8 | -101.2 | phase_noise | extracted |
| VCO supply pushing at the 5.8 GHz tuning voltage, vdd ± 50 mV (own row) | ≤ 50 MHz/V | +0.22 | -1.01 | -0.03 | pushing | extracted |
| logic bench failures / outputs unknown after reset | 0 / 0 | 0 / 0 | | | logic | |
| flow: period, routing violations | ≤ 20 ns, 0 | 20, 0 | | | flow | |
| flow: worst setup / hold slack, slow and fast, 5 % derate | ≥ 0 ns | 4.73 / 0.20 | | | flow | |

The thirteen feedback loops are those of the bias cell, the DAC, the detector and the buffer
(Design notes, Feedback loops). The buffer follower has the least phase margin, and the
detector's pd_mirror loop and the LO low-pass loop through the feedback capacitor the least gain
margin.

The fit's phase is what a mixer that answers to the fundamental of its LO sees. The up-converter
is a switching mixer, which answers to the zero crossings of lop - lon, and the quads' switched
currents give the LO port a third harmonic that moves the crossings from state to state. A
second-order low-pass around the buffer followers holds that harmonic near -32 dBc, so the zero
crossings stay within 1.5 deg RMS (Design notes, LO port).

The tuning range at the crossings, from `signoff run signoff/vco_crossings.toml` in the CI run of
805c954: it starts at
5.26 GHz (cold, high supply), 5.49 GHz (hot, low supply), 5.58 GHz (fast passives against slow
transistors) and 5.17 GHz (slow passives against fast transistors), and reaches 6.19, 6.39, 6.59
and 5.95 GHz there.

The drawn core alone, from `signoff run signoff/vga_core.toml` in the CI run of 805c954: the kit's DRC finds
no violation, netgen matches 18 devices and 13 ports, Magic extracts 96.3 fF of wiring, and the I
and Q input capacitances at 5.8 GHz differ by 0.20 fF at tt, slow_cold and fast_hot (limit
0.5 fF, own row, core_input bench). The planted fault core_output_swap fails LVS, and
coupling_sign fails the startup row.

The lv MOS rows were missed at fast_hot until the DAC bit driver's input NANDs were made smaller
and their nodes were given more capacitance (Design notes, Vector modulator). At code steps gate
coupling drove their stack nodes about 0.1 V beyond the rails, and with vlogic at 1.26 V that
passed 1.32 V across a logic transistor.

The top and selftest benches search each corner's own tuning voltage before their transient. The
qvco with its real loads runs 13.5 ns from powered supplies with its I tank kicked, starting at
the voltage where the corner's last search ended, and secant steps follow until the VCO is within
1 MHz of 5.8 GHz. In the CI run the searches took two runs at tt and one at each other corner, and
ended at 1.399 V (tt), 1.430 V (slow_cold) and 1.320 V (fast_hot). Start-up from the supply ramp
is the vco_start bench's.

The crossings of the specification's ranges that the locked corners leave out (cold with the high
supply, hot with the low supply, and fast or slow passives against the other transistors) are run
outside CI by `make crossings`, top among them, and doc/crossings.md records them. In the last run
every row met except the third harmonic at the LO port at the fast passives' crossing, -26.7 dBc
against the -30 dBc of the corners' own row, where the LO low-pass's poles sit highest. The zero
crossings still gave 1.43 deg RMS there. The smallest LO-port amplitude at a crossing was 0.326 V,
at the slow passives, where the poles sit lowest. The tuning range, which once ended at 5.815 GHz
at the slow passives' crossing, is judged at the crossings in CI. A top run at a crossing in CI
would add about 10 minutes to the CI run, so the crossing amplitude has no CI row.

The Python model, the code table, the phase-noise estimate, the logic bench, reset test and
OpenROAD flow are described with their figures in doc/datasheet.md.

## Use

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and the logic, runs all 16 states at typical in one transient and prints each state's phase and amplitude |
| `make test` | runs the Python tests (pytest) |
| `make signoff` | `signoff run signoff/pipit.toml`, every bench at every corner, then `signoff run signoff/vga_core.toml`, the drawn core's DRC, extraction, LVS and input-capacitance row, and `signoff run signoff/vco_crossings.toml` |
| `make layout` | draws vga_core into build/gds/vga_core.gds (layout/vga_core.py, with the kit's PCells in KLayout) |
| `make layout-image` | remakes doc/vga_core_layout.png from the GDS |
| `signoff run signoff/vco_crossings.toml` | the tuning range at the four crossings of the ranges, in CI too |
| `make table` | runs the model bench at tt and writes the code table from its parameters into rtl/pipit_table.svh, rtl/pipit_table.hex and the vm bench's code sources |
| `make plots` | the datasheet's plots in doc/ from a sign-off run's folder (`PLOT_RUN`, default build/signoff/pipit), with the ISF curve from `ISF_RUN` |
| `make logic` | the logic bench in Verilator and the reset test in Icarus |
| `make flow` | pipit_ctrl through the stock OpenROAD flow on sg13g2_stdcell, with its timing at the slow and fast corners |
| `make isf` | outside CI: the phase noise at 1 MHz at tt from the impulse sensitivity function, into build/isf (`ISF_CELLS` takes a sign-off run's cells.spice, for the extracted vga_core) |
| `make crossings` | outside CI: the vco, vco_start, vm and pd benches at the four crossings of the ranges and top at the same crossings, into doc/crossings.md |
| `bash .ci/run` | what CI runs: installs, builds from source, tests, signs off and prints the open items |

The project needs `signoff`, the sign-off command of this machine, which judges every figure
against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. A run ending
SIGNOFF OPEN has failed items, and every one of them is listed in signoff/pending.

Other tools: ngspice 45 with d_cosim, xschem, Verilator (through `ngspice vlnggen`, and for the
logic bench), Icarus Verilog for the reset test, Yosys, OpenROAD and OpenROAD-flow-scripts
(`$FLOW_HOME`, default /opt/orfs/flow) for the flow, KLayout's Python module (`$PYTHON_EXE`) for
the layout, Magic and netgen (which signoff runs for extraction and LVS), the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make, and Python 3 with numpy, scipy, matplotlib and pytest.

## Signal interface

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 2.5 V ±5 % |
| vlogic | supply | 1.2 V ±5 %, logic and DAC switch drive |
| gnd | supply | ground |
| iref | input | 100 uA reference current from the bench |
| vtune | input | VCO tuning, 0 to 2.5 V |
| code[3:0] | input | phase state k, lag 22.5k deg behind VCO I |
| test_mode | input | high: the sequencer steps the states on tclk and the detector is on |
| tclk | input | tester clock, 50 MHz at most, static in the array |
| rst_n | input | resets the sequencer to state 0 |
| lop, lon | output | LO port, DC-coupled into 500 Ohm differential and 150 fF a side |
| stip, stin | output | detector output against VCO I, into 2 pF and 1 MOhm a pin |
| stqp, stqn | output | detector output against VCO Q |

In normal mode the DAC codes follow code[3:0] through logic with no clock, so the array can hold
tclk static. In test mode, each rising tclk edge steps the sequencer one state, starting from
state 0 when test_mode rises. The self-test phase is atan2(V_Q, V_I), a lag like every other phase
here, where V_I = stip - stin and V_Q = stqp - stqn. The detector reads the DAC weights and cannot
see the direction of the VCO, so a part running with Q leading I would read the same. The direction
is set by the coupling phase shift inside the VCO and is shown by the start-up bench at every
corner.

## Blocks

| Cell | Form | Role |
|---|---|---|
| vco_core | xschem | one npn cross-coupled core with its coupling pair, RC-lagged coupling, AC-coupled varactors |
| tank_inductor | SPICE | lumped 1 nH differential, Q = 10 at 5.8 GHz (the kit has no inductor model) |
| qvco | SPICE | two cores, Q lags I |
| vga_core | xschem, drawn | both quads, coupling capacitors, base bias, the shared 275 Ohm rppd load; drawn in common centroid by layout/vga_core.py |
| dac | xschem | 5-bit sign-magnitude current DAC, 1.61 mA full scale plus 0.29 mA keep-alive a side, 62 half units of 26 uA |
| dac_driver | xschem | one bit's sign and magnitude steering into its four switch gates, placed five times in dac |
| vector_modulator | SPICE | vga_core and two DACs |
| buffer | xschem | npn followers, 2 mA each, in a second-order low-pass with the summing load (1.5 kOhm in each base, 30 fF from the summing node back to the LO port) |
| pd_mixer | xschem | Gilbert mixer: degenerated lv NMOS input pair on its own gate bias, quad of four npn13G2 instances a device, tail from vb_pd switched by en, RC low-pass |
| phase_detector | SPICE | pd_mixer on I and on Q |
| bias | xschem | reference with a switched start-up kick, beta-helped tail lines, vbq, vcas, vvar follower and the DAC references |
| pipit | SPICE | the whole circuit, with pipit_ctrl in d_cosim |
| pipit_ctrl | SystemVerilog | code decoder and test sequencer |

## Benches and CI time

| Bench | What it runs | Simulated | Time a run | Runs |
|---|---|---|---|---|
| top | tuning search (qvco with its loads, powered, 13.5 ns a run, one to four runs), then normal mode: 16 states of 3 ns after a 40 ns start and state 0 again, tclk static, code bits 40 ps apart | 13.5 ns a search run + 91 ns | 8.9 to 9.4 min | 3 |
| selftest | tuning search, then test mode raised at 30 ns on the running part, 16 tester clocks of 6 ns back to state 0, test mode lowered | 13.5 ns a search run + 153 ns | 13.8 to 15.3 min | 3 |
| ramp | the whole circuit through the supply ramp | 30 ns | 6.8 min | 1, slow_cold at 2.625 V |
| vco | qvco with vga_core, both pd_mixers and the bias cell as loads, vtune 0, 1.25 and 2.5 V | 3 × 30 ns | 1.4 to 2.0 min | 3, and 16 mismatch samples at tt; 5 in signoff/vco_crossings.toml |
| vco_start | start-up from the supply ramp, noise into each of the four tank nodes in turn | 4 × 40 ns | 2.7 to 3.1 min | 3 |
| vm | vector_modulator on a bench quadrature source, 16 states | 62 ns | 2.6 to 3.3 min | 8 mismatch samples at tt |
| pd | buffer and phase_detector on bench sources at the corner's VCO swing and LO-port amplitude, en raised on a running part | 390 ns | 2.0 to 2.4 min | 3, and 8 mismatch samples at tt |
| model | eight DACs at DC on mismatch models, the tuning search on the qvco with its loads, the vector modulator on 21 single-path codes, and at tt the whole top bench beside them | search + 77 ns, and top's run | 4.4 to 7.7 min | 3 |
| phase_noise | tuning search (tune deck), then .noise of the biased qvco, AC of its loaded tank and a 30 ns transient from a powered start, all at the corner's 5.8 GHz voltage | search + 30 ns | 1.5 to 1.7 min | 3 |
| pushing | tuning search (tune deck), then the tune deck at vdd 50 mV either side of the corner's supply, both at once | search + 2 × 13.5 ns | 1.1 to 1.7 min | 3 |
| loops | the analog blocks at their operating point, each loop cut at one device terminal: AC double injection from 1 kHz to 200 GHz, then a small current step | one step a loop | 2.0 to 2.9 min | 3 |
| logic | logic bench in Verilator and reset test in Icarus | | 0.1 min | 1 |
| flow | pipit_ctrl through OpenROAD-flow-scripts and OpenSTA at the slow and fast corners | | 1.2 min | 1 |

The CI's run times, per run and whole, and where they go are in the design notes (CI time).
