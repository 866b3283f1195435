* ============================================================================
* dievra_coil.sp             lumped off-core coil, Q of 10 at 2.44 GHz
* ============================================================================
* The loss is a shunt resistor, so the coil keeps only its small DC resistance
* in a supply feed.

.subckt dievra_coil a b l=5n

L1   a m {l}
Rsh  a m {10*2*3.14159265*2.44e9*l}
Rdc  m b {0.05*l/1e-9}

.ends dievra_coil
