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

All figures are from transistor-level schematics in ngspice 45, with estimated wire loads. Each
names the run that made it: the sign-off run `signoff run signoff/pipit.toml` (bench, corner).
The drawn core is not built yet, so no figure comes from an extracted layout.

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| states at the LO port within 11.25 deg and at least 0.3 V | 16 | 16 | 16 | 16 | top |
| RMS phase error over 16 states | ≤ 4 deg (≤ 2 at tt, stretch) | 0.42 | 0.20 | 0.58 | top |
| RMS amplitude error over 16 states | ≤ 1.0 dB | 0.08 | 0.23 | 0.20 | top |
| smallest LO-port amplitude, peak differential | ≥ 0.3 V | 0.36 | 0.31 | 0.36 | top |
| tuning range over vtune 0 to 2.5 V | 5.725 to 5.875 GHz | 5.53 to 6.03 | 5.38 to 5.94 | 5.71 to 6.14 | vco |
| VCO quadrature error, worst of 16 mismatch samples | ≤ 3 deg | 1.37 | | | vco |
| start-up to 90 % amplitude, Q lagging I | ≤ 100 ns | 4.0 | 16.3 | 2.9 | vco_start |
| self-test phase against the transient's phase | ≤ 5 deg | 0.49 | 0.73 | 0.49 | selftest |
| largest npn13G2 V_CE, normal mode | ≤ 1.5 V | 1.41 | 1.47 | 1.37 | top |
| largest npn13G2 V_CE, test mode entered and left | ≤ 1.5 V | 1.42 | 1.47 | 1.37 | selftest |
| normal-mode power, worst state | ≤ 42 mW | 35.1 | | | top |
| largest lv MOS terminal-to-terminal voltage (own row) | ≤ 1.32 V | 1.31 | 1.28 | 1.37 | top, missed at fast_hot |
| the same in test mode (own row) | ≤ 1.32 V | 1.31 | 1.27 | 1.37 | selftest, missed at fast_hot |

The figures come from `bash .ci/run` in a fresh clone of the commit that added the DAC stack
capacitors, which runs `signoff run signoff/pipit.toml`. The run leaves every figure in
build/signoff/pipit/spec/values.csv.

The lv MOS rows are missed at fast_hot. At code steps, gate coupling drives the stack nodes of the
DAC's steering NANDs about 0.1 V beyond the rails, and with vlogic at 1.26 V that is enough to pass
1.32 V across a logic transistor. Both rows are open in signoff/pending.

The top and selftest benches run at vtune = 1.52 V, which gives 5.80 GHz at typical. The VCO then
runs at 5.65 GHz at slow_cold and 5.97 GHz at fast_hot, because the search for each corner's own
tuning voltage is not built yet.

The datasheet, the drawn core and its extracted figures, the Python model, the phase-noise
estimate, the logic bench, reset test and OpenROAD flow, and the planted faults are not built yet.
signoff/pending lists each of them and every row that is not met, with its best figure.

## Use

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and the logic, runs all 16 states at typical in one transient and prints each state's phase and amplitude |
| `make test` | runs the Python tests (pytest) |
| `make signoff` | `signoff run signoff/pipit.toml`, every bench at every corner |
| `bash .ci/run` | what CI runs: installs, builds from source, tests, signs off and prints the open items |

The project needs `signoff`, the sign-off command of this machine, which judges every figure
against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. A run ending
SIGNOFF OPEN has failed items, and every one of them is listed in signoff/pending.

Other tools: ngspice 45 with d_cosim, xschem, Verilator (through `ngspice vlnggen`), the IHP SG13G2
kit under `$PDK_ROOT`, GNU make, and Python 3 with numpy, scipy and pytest.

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
| vga_core | xschem | both quads, coupling capacitors, base bias, the shared 275 Ohm rppd load |
| dac | xschem | 5-bit sign-magnitude current DAC, 1.4 mA full scale plus 0.25 mA keep-alive a side |
| vector_modulator | SPICE | vga_core and two DACs |
| buffer | xschem | npn followers, 2 mA each |
| pd_mixer | xschem | Gilbert mixer with an lv NMOS input pair and an RC low-pass |
| phase_detector | SPICE | pd_mixer on I and on Q |
| bias | xschem | beta-helped tail lines, vbq, vcas, vvar and the DAC references |
| pipit | SPICE | the whole circuit, with pipit_ctrl in d_cosim |
| pipit_ctrl | SystemVerilog | code decoder and test sequencer |

## Benches and CI time

| Bench | What it runs | Simulated | Time a run in CI | Runs |
|---|---|---|---|---|
| top | normal mode, 16 states of 3 ns after a 40 ns start, tclk static | 88 ns | 6.2 to 6.7 min | 3 |
| selftest | test mode raised on a running part, 16 tester clocks of 8 ns, test mode lowered | 182 ns | 12.0 to 13.0 min | 3 |
| vco | qvco with vga_core, both pd_mixers and the bias cell as loads, vtune 0, 1.25 and 2.5 V | 3 × 30 ns | 40 s | 3, and 16 mismatch samples at tt |
| vco_start | start-up from the supply ramp, noise into each of the four tank nodes in turn | 4 × 40 ns | 65 to 75 s | 3 |
| vm | vector_modulator on a bench quadrature source, 16 states | 60 ns | 2.0 to 2.2 min | 3 |
| pd | buffer and phase_detector on bench sources, en raised on a running part | 390 ns | 45 s | 3 |

Each run is one ngspice process on one thread, and signoff runs them in parallel. In the CI run
of the final commit, the top bench simulated 88 ns in 342 s at slow_cold with eight runs sharing
the eight cores, which is 15 ns per CPU minute. That `.ci/run` took 15.6 minutes (77 CPU
minutes), and the selftest runs set that time. The times in the table are from the CI run that
made the results.
