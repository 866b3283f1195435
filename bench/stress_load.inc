* ============================================================================
* stress_load.inc            50 ohm tone source and four 2:1 loads
* ============================================================================
* Each load is a resistor, with a coil or a capacitor in series where it is
* reactive, and is switched in by its resistor alone: 1 Gohm leaves it open.

Vrf   src 0 dc 0 sin(0 0 {freq})
Rsrc  src rf_in 50

* Loads, |Gamma| = 1/3
* Netlist expressions know no pi, so the bench names its own.
.param twopi = 6.283185307179586
Rz25   rf_out 0     1G
Rz100  rf_out 0     1G
Rzind  rf_out zind  1G
Lzind  zind   0     {30/(twopi*freq)}
Rzcap  rf_out zcap  40
Czcap  zcap   0     {1/(twopi*freq*30)}
