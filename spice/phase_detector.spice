* Self-test phase detector: the LO port mixed with VCO I and with VCO Q

.subckt phase_detector rfp rfn ip in qp qn en vb vbq vcas stip stin stqp stqn vdd vlogic gnd

xi rfp rfn ip in en vb vbq vcas stip stin vdd vlogic gnd pd_mixer
xq rfp rfn qp qn en vb vbq vcas stqp stqn vdd vlogic gnd pd_mixer

.ends phase_detector
