* Vector modulator: both quads and their two DACs

.subckt vector_modulator ip in qp qn i_s i_m4 i_m3 i_m2 i_m1 i_m0 q_s q_m4 q_m3 q_m2 q_m1 q_m0
+ vbq vcas iref_i iref_q outp outn vdd vlogic gnd

xcore ip in qp qn ei1 ei2 eq1 eq2 vbq outp outn vdd gnd vga_core

* DACS
xroute_i ei1 ei2 gnd emitter_route
xroute_q eq1 eq2 gnd emitter_route
xlogic_i i_m4 i_m3 i_m2 i_m1 i_m0 i_s i_ga1_4 i_ga2_4 i_gb1_4 i_gb2_4 i_ga1_3 i_ga2_3 i_gb1_3 i_gb2_3 i_ga1_2 i_ga2_2
+ i_gb1_2 i_gb2_2 i_ga1_1 i_ga2_1 i_gb1_1 i_gb2_1 i_ga1_0 i_ga2_0 i_gb1_0 i_gb2_0 vlogic gnd dac_logic
xdac_i i_ga1_4 i_ga2_4 i_gb1_4 i_gb2_4 i_ga1_3 i_ga2_3 i_gb1_3 i_gb2_3 i_ga1_2 i_ga2_2
+ i_gb1_2 i_gb2_2 i_ga1_1 i_ga2_1 i_gb1_1 i_gb2_1 i_ga1_0 i_ga2_0 i_gb1_0 i_gb2_0 ei1 ei2 iref_i vcas vlogic gnd dac
xlogic_q q_m4 q_m3 q_m2 q_m1 q_m0 q_s q_ga1_4 q_ga2_4 q_gb1_4 q_gb2_4 q_ga1_3 q_ga2_3 q_gb1_3 q_gb2_3 q_ga1_2 q_ga2_2
+ q_gb1_2 q_gb2_2 q_ga1_1 q_ga2_1 q_gb1_1 q_gb2_1 q_ga1_0 q_ga2_0 q_gb1_0 q_gb2_0 vlogic gnd dac_logic
xdac_q q_ga1_4 q_ga2_4 q_gb1_4 q_gb2_4 q_ga1_3 q_ga2_3 q_gb1_3 q_gb2_3 q_ga1_2 q_ga2_2
+ q_gb1_2 q_gb2_2 q_ga1_1 q_ga2_1 q_gb1_1 q_gb2_1 q_ga1_0 q_ga2_0 q_gb1_0 q_gb2_0 eq1 eq2 iref_q vcas vlogic gnd dac

.ends vector_modulator

* The route from a DAC's cascode drains to the core's emitter tracks, which no script draws: about
* 60 um of Metal3 a side, estimated at 3 fF and kept equal on e1 and e2.
.subckt emitter_route e1 e2 gnd
xc1 e1 gnd cparasitic C=3f
xc2 e2 gnd cparasitic C=3f
.ends emitter_route
