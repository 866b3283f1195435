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

.ends dievra_analog
