* qvco in the loads that it meets in the whole circuit, for the VCO and tuning benches

.include $ROOT/benches/sources.inc
Vsense vdd vddq 0

* BIAS
XBIAS iref vbq vcas vvar vb_vco vb_buf vb_pd iref_i iref_q vdd 0 bias
Riref_i iref_i 0 5k
Riref_q iref_q 0 5k

* DUT
XDUT ip in qp qn vtune vvar vb_vco vddq 0 qvco

* LOADS
* vga_core with its emitter nodes at the DAC currents of state 0
XCORE ip in qp qn ei1 ei2 eq1 eq2 vbq outp outn vdd 0 vga_core
Iei1 ei1 0 1.65m
Iei2 ei2 0 0.25m
Ieq1 eq1 0 0.95m
Ieq2 eq2 0 0.95m
* self-test mixers, off as in normal mode, on an LO port held at its common mode
XPDI lop lon ip in 0 vb_pd vbq vcas stip stin vdd vlogic 0 pd_mixer
XPDQ lop lon qp qn 0 vb_pd vbq vcas stqp stqn vdd vlogic 0 pd_mixer
Vlo lo_source 0 pwl(0 {powered * 1.15} 10n 1.15)
Rlop lo_source lop 250
Rlon lo_source lon 250
