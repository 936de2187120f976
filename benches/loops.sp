Pipit analog blocks at their operating point in state 0, test mode, for the loop-gain bench
.param vtune_set=1.25
.option method=gear reltol=1e-4
* 1 GOhm from every node to ground lets the operating point converge at slow_cold, where the HBT
* self-heating stops gmin and source stepping with a NaN temperature. It is 0.1 % of the 1 MOhm
* on iref, the highest impedance here.
.option rshunt=1e9
.include $ROOT/spice/tank_inductor.spice
.include $ROOT/spice/qvco.spice
.include $ROOT/spice/vector_modulator.spice
.include $ROOT/spice/phase_detector.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vlogic}

* REFERENCE AND TUNING
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 1p
Vtune vtune_source 0 {vtune_set}
Rtune vtune_source vtune 100

* DUT
* pipit without its logic: the codes of state 0 and test mode come from the pins of the logic
xbias iref vbq vcas vvar vb_vco vb_buf vb_pd iref_i iref_q vdd 0 bias
xvco ip in qp qn vtune vvar vb_vco vdd 0 qvco
xvm ip in qp qn i_s i_m4 i_m3 i_m2 i_m1 i_m0 q_s q_m4 q_m3 q_m2 q_m1 q_m0
+ vbq vcas iref_i iref_q outp outn vdd vlogic 0 vector_modulator
xbuf outp outn lop lon vb_buf vdd 0 buffer
xpd lop lon ip in qp qn pd_en vb_pd vbq vcas stip stin stqp stqn vdd vlogic 0 phase_detector

* CODE AND MODE
Vi_s i_s 0 0
Vi_m4 i_m4 0 {vlogic}
Vi_m3 i_m3 0 {vlogic}
Vi_m2 i_m2 0 {vlogic}
Vi_m1 i_m1 0 {vlogic}
Vi_m0 i_m0 0 {vlogic}
Vq_s q_s 0 0
Vq_m4 q_m4 0 0
Vq_m3 q_m3 0 0
Vq_m2 q_m2 0 0
Vq_m1 q_m1 0 0
Vq_m0 q_m0 0 0
Vpd_en pd_en 0 {vlogic}

* LOADS
* 50 Ohm across each tank holds the VCO at its operating point in the step runs. It carries no
* DC current and does not load the common mode that every loop here sees of the tanks.
Rdamp_i ip in 50
Rdamp_q qp qn 50
* LO port of the up-converter
Rlo lop lon 500
Clop lop 0 150f
Clon lon 0 150f
* self-test pads and tester
Cstip stip 0 2p
Rstip stip 0 1meg
Cstin stin 0 2p
Rstin stin 0 1meg
Cstqp stqp 0 2p
Rstqp stqp 0 1meg
Cstqn stqn 0 2p
Rstqn stqn 0 1meg
