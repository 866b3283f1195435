* ============================================================================
* stage.inc                  cubic stage in place of pins.inc
* ============================================================================
* The node names follow pins.inc and the core, since the sweep probes
* xdut.drain, xdut.xcore.xseg_a_x and the drain bank's stacked MIMs. Each
* bank section is a divider to ground, so every MIM sees a third of the drain.

Vdd  vdd    0 {vdd}
Vpa  vdd_pa 0 {vdd_pa}
Rdd  vdd    0 1k
Rpa  vdd_pa 0 100

Xdut rf_in rf_out stage

.subckt stage rf_in rf_out
Rin   rf_in 0 50
Bout  0 drain i = {g1}*v(rf_in) - {g3}*v(rf_in)*v(rf_in)*v(rf_in)
Rout  drain rf_out 1m
Xcore drain core
.ends stage

.subckt core drain
Rx drain xseg_a_x 1Meg
Ry xseg_a_x 0 1Meg

* drain bank sections
Rm0 drain  xdb0_mid 1Meg
Rb0 xdb0_mid xdb0_bp 1Meg
Rg0 xdb0_bp  0       1Meg
Rm1 drain  xdb1_mid 1Meg
Rb1 xdb1_mid xdb1_bp 1Meg
Rg1 xdb1_bp  0       1Meg
Rm2 drain  xdb2_mid 1Meg
Rb2 xdb2_mid xdb2_bp 1Meg
Rg2 xdb2_bp  0       1Meg
.ends core
