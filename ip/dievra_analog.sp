* ============================================================================
* dievra_analog.sp           analog top: bias, core, choke, series coil
* ============================================================================

.subckt dievra_analog rf_in rf_out iref bias_en seg_en0 seg_en1 dbank0 dbank1
+ dbank2 pbank0 pbank1 vdd vdd_pa vss

* The mirror reference's fingers are drawn in the core; rep_g and rep_d join
* them to the bias block's feed
Xbias iref vbn vcas ipd rep_g rep_d bias_en vdd vdd_pa vss dievra_bias

* drain and dtune joined on one net
Xcore rf_in rf_out drain drain coil vbn vcas ipd rep_g rep_d bias_en seg_en0
+ seg_en1 dbank0 dbank1 dbank2 pbank0 pbank1 vdd vdd_pa vss dievra_core

* Off-core coils
* The 6 nH choke takes up 0.71 pF at 2.44 GHz, which leaves the drain bank
* codes on both sides of its setting around the drawn drain's own 0.75 pF.
* Its shunt loss costs about 0.45 dB. Ls 5 nH with the port bank nearly off
* gives both ranges about 108 ohm on the low-loss side of the pi.
Xchoke vdd_pa drain dievra_coil l=6n
Xls    coil rf_out  dievra_coil l=5n

* Wire loads outside the drawn core, estimated
Cw_drain drain  vss 50f
Cw_coil  coil   vss 30f
Cw_rfout rf_out vss 30f
Cw_vbn   vbn    vss 20f
Cw_vcas  vcas   vss 20f
Cw_ipd   ipd    vss 20f
Cw_repg  rep_g  vss 20f
Cw_repd  rep_d  vss 20f

.ends dievra_analog
