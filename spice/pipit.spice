.subckt pipit vdd vlogic gnd iref vtune code3 code2 code1 code0 test_mode tclk rst_n lop lon stip stin stqp stqn

* BIAS
xbias iref vbq vcas vvar vb_vco vb_buf vb_pd iref_i iref_q vdd gnd bias

* QUADRATURE VCO
xvco ip in qp qn vtune vvar vb_vco vdd gnd qvco

* VECTOR MODULATOR
xvm ip in qp qn i_s i_m4 i_m3 i_m2 i_m1 i_m0 q_s q_m4 q_m3 q_m2 q_m1 q_m0
+ vbq vcas iref_i iref_q outp outn vdd vlogic gnd vector_modulator

* OUTPUT BUFFER
xbuf outp outn lop lon vb_buf vdd gnd buffer

* SELF-TEST DETECTOR
xpd lop lon ip in qp qn pd_en vb_pd vbq vcas stip stin stqp stqn vdd vlogic gnd phase_detector

* CONTROL LOGIC
* The bridges stand at the pins of the synthesised logic, so its outputs switch at vlogic with 50 ps edges.
abridge_in [rst_n test_mode tclk code3 code2 code1 code0]
+ [d_rst_n d_test_mode d_tclk d_code3 d_code2 d_code1 d_code0] pipit_to_logic
actrl [d_rst_n d_test_mode d_tclk d_code3 d_code2 d_code1 d_code0]
+ [d_pd_en d_i_s d_i_m4 d_i_m3 d_i_m2 d_i_m1 d_i_m0 d_q_s d_q_m4 d_q_m3 d_q_m2 d_q_m1 d_q_m0] pipit_ctrl
abridge_out [d_pd_en d_i_s d_i_m4 d_i_m3 d_i_m2 d_i_m1 d_i_m0 d_q_s d_q_m4 d_q_m3 d_q_m2 d_q_m1 d_q_m0]
+ [pd_en i_s i_m4 i_m3 i_m2 i_m1 i_m0 q_s q_m4 q_m3 q_m2 q_m1 q_m0] pipit_from_logic

.model pipit_to_logic adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p)
.model pipit_from_logic dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=50p t_fall=50p)
.model pipit_ctrl d_cosim(simulation="$ROOT/build/rtl/pipit_ctrl_cosim.so" delay=1p)

.ends pipit
