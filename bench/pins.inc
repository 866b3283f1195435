* ============================================================================
* pins.inc                   supplies, pins and pads of dievra_analog
* ============================================================================
* The including deck sets seg1 and the six code bits d0 d1 d2 p0 p1, and
* places its own sources at rf_in and rf_out.

.include $ROOT/ip/dievra_core.sp
.include $ROOT/ip/dievra_reference.sp
.include $ROOT/ip/dievra_bias.sp
.include $ROOT/ip/dievra_coil.sp
.include $ROOT/ip/dievra_analog.sp

* Supplies
Vdd  vdd    0 {vdd}
Vpa  vdd_pa 0 {vdd_pa}

* Reference current, 1 Mohm source resistance
Iref 0 iref dc 100u
Rref iref 0 1Meg

* Logic pins, static, through 1 kohm
Vlb  lb  0 {vdd}
Vls0 ls0 0 {vdd}
Vls1 ls1 0 {vdd*seg1}
Vld0 ld0 0 {vdd*d0}
Vld1 ld1 0 {vdd*d1}
Vld2 ld2 0 {vdd*d2}
Vlp0 lp0 0 {vdd*p0}
Vlp1 lp1 0 {vdd*p1}
Rlb  lb  bias_en 1k
Rls0 ls0 seg_en0 1k
Rls1 ls1 seg_en1 1k
Rld0 ld0 dbank0  1k
Rld1 ld1 dbank1  1k
Rld2 ld2 dbank2  1k
Rlp0 lp0 pbank0  1k
Rlp1 lp1 pbank1  1k

* Pads
Cpin  rf_in  0 100f
Cpout rf_out 0 100f

Xdut rf_in rf_out iref bias_en seg_en0 seg_en1 dbank0 dbank1 dbank2 pbank0
+ pbank1 vdd vdd_pa 0 dievra_analog

