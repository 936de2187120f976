.subckt qvco ip in qp qn vtune vvar vb vdd gnd

* TANKS
XLI ip in vdd tank_inductor
XLQ qp qn vdd tank_inductor

* CORES
* I follows Q with the same sign and Q follows I inverted, so Q lags I
XI ip in qp qn vtune vvar vb vdd gnd vco_core
XQ qp qn in ip vtune vvar vb vdd gnd vco_core
.ends qvco
