.subckt qvco ip in qp qn vtune vvar vb vdd gnd

* TANKS
XLI ip in vdd tank_inductor
XLQ qp qn vdd tank_inductor

* CORES
* I follows Q with the same sign and Q follows I inverted, so Q lags I
XI ip in qp qn vb vdd gnd vco_core
XQ qp qn in ip vb vdd gnd vco_core
XVI ip in vtune vvar gnd vco_varactor
XVQ qp qn vtune vvar gnd vco_varactor

* WIRING
* estimated and equal on every tank node, since no layout draws the routes between blocks
* core to inductor, varactors and the other core's coupling pair
XCIP_TANK ip gnd cparasitic C=10f
XCIN_TANK in gnd cparasitic C=10f
XCQP_TANK qp gnd cparasitic C=10f
XCQN_TANK qn gnd cparasitic C=10f
* route to vga_core and the detector
XCIP_LOAD ip gnd cparasitic C=10f
XCIN_LOAD in gnd cparasitic C=10f
XCQP_LOAD qp gnd cparasitic C=10f
XCQN_LOAD qn gnd cparasitic C=10f
.ends qvco
