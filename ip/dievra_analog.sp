* ============================================================================
* dievra_analog.sp           analog top: bias, core, choke, series coil
* ============================================================================

.subckt dievra_analog rf_in rf_out iref bias_en seg_en0 seg_en1 dbank0 dbank1
+ dbank2 pbank0 pbank1 vdd vdd_pa vss

Xbias iref vbn vcas ipd bias_en vdd vdd_pa vss dievra_bias

* drain and dtune joined on one net
Xcore rf_in rf_out drain drain coil vbn vcas ipd bias_en seg_en0 seg_en1 dbank0
+ dbank1 dbank2 pbank0 pbank1 vdd vdd_pa vss dievra_core

* Off-core coils
Xchoke vdd_pa drain dievra_coil l=30n
Xls    coil rf_out  dievra_coil l=5n

* Wire loads outside the drawn core, estimated
Cw_drain drain  vss 50f
Cw_coil  coil   vss 30f
Cw_rfout rf_out vss 30f
Cw_vbn   vbn    vss 20f
Cw_vcas  vcas   vss 20f
Cw_ipd   ipd    vss 20f

.ends dievra_analog
