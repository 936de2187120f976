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
  leaves the gates near vvar. A residual 40 ns tail remains.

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
  -0.4 V. Each stack node and each input NAND output now has 10 fF of cap_cmim to gnd. The CI run
  gives 1.28 V at slow_cold, 1.31 V at tt and 1.37 V at fast_hot. With vlogic at 1.26 V, 60 mV
  beyond a rail is enough to miss 1.32 V, and 30 fF still gave 1.33 V in a scratch run of one DAC,
  so the row stays open.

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

- **d_cosim outputs two states late (ngspice, scratch deck).** The adc_bridge and d_cosim each
  default to a 1 ns delay. They are 10 ps and 100 ps.
- **An 814 MB raw file (top, tt).** Saving every vector kept the OSDI models' internal nodes. A
  generated .save list keeps only the terminals of every npn13G2 and lv MOS and the nodes that the
  figures read.
