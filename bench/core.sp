* core: small-signal gain of the drawn core, high range
* ============================================================================
* core.sp                    gain of the core with bias, choke and coil
* ============================================================================
* The core is wired as in the analog top, with drain and dtune joined, and
* its pins held at the high-range codes of the sequencer.

.include $ROOT/build/ctrl/codes.inc
.include $ROOT/ip/dievra_bias.sp
.include $ROOT/ip/dievra_coil.sp

* KLU runs the extracted core about a third faster than Sparse
.options klu

* Supplies and reference
Vdd  vdd    0 {vdd}
Vpa  vdd_pa 0 {vdd_pa}
Iref 0 iref dc 100u
Rref iref 0 1Meg

* Logic pins, static, through 1 kohm
Vlb  lb  0 {vdd}
Vls0 ls0 0 {vdd}
Vls1 ls1 0 {vdd}
Vld0 ld0 0 {vdd*dbank_hi0}
Vld1 ld1 0 {vdd*dbank_hi1}
Vld2 ld2 0 {vdd*dbank_hi2}
Vlp0 lp0 0 {vdd*pbank_hi0}
Vlp1 lp1 0 {vdd*pbank_hi1}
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

* Bias, core, choke and series coil
* The mirror reference's fingers are the core's, on rep_g and rep_d
Xbias iref vbn vcas ipd rep_g rep_d bias_en vdd vdd_pa 0 dievra_bias
Xcore rf_in rf_out drain drain coil vbn vcas ipd rep_g rep_d bias_en seg_en0
+ seg_en1 dbank0 dbank1 dbank2 pbank0 pbank1 vdd vdd_pa 0 dievra_core
Xchoke vdd_pa drain dievra_coil l=6n
Xls    coil rf_out  dievra_coil l=5n

* Ports, 50 ohm
Vp1 rf_in  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 3 2.40G 2.48G
let gain = db(S_2_1)
let g_min = vecmin(gain)
echo "gain_hi_db = $&g_min"
.endc
.end
