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

ELECTRICAL_TABLE

## Typical curves

PLOTS

## Control logic

In normal mode the DAC codes follow code[3:0] through logic with no clock, so the array holds tclk
static. When test_mode rises, the sequencer starts from state 0 and steps one state on each rising
tclk edge. While test_mode is low the sequencer is held at state 0, and rst_n clears it too.

LOGIC_TABLE

## Production test

The tester raises test_mode, waits for the detector (6 ns a state in the selftest bench, which
holds the detector's RC at its settled value), and reads V_I = stip - stin and V_Q = stqp - stqn
after each tclk edge. The phase of state k is atan2(V_Q, V_I), a lag like every phase here, taken
relative to state 0.

## Model

MODEL

## Limitations

LIMITATIONS
