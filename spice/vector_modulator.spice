* Vector modulator: both quads and their two DACs

.subckt vector_modulator ip in qp qn i_s i_m4 i_m3 i_m2 i_m1 i_m0 q_s q_m4 q_m3 q_m2 q_m1 q_m0
+ vbq vcas iref_i iref_q outp outn vdd vlogic gnd

xcore ip in qp qn ei1 ei2 eq1 eq2 vbq outp outn vdd gnd vga_core

* DACS
xdac_i i_m4 i_m3 i_m2 i_m1 i_m0 i_s ei1 ei2 iref_i vcas vlogic gnd dac
xdac_q q_m4 q_m3 q_m2 q_m1 q_m0 q_s eq1 eq2 iref_q vcas vlogic gnd dac

.ends vector_modulator
