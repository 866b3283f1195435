* ============================================================================
* rfport.inc                 50 ohm tone source and 50 ohm load
* ============================================================================

Vrf   src 0 dc 0 sin(0 {vrf_amp} {freq})
Rsrc  src rf_in 50
Rload rf_out 0 50
