* pout_hi: P1dB and PAE, high range
* ============================================================================
* pout_hi.sp                 P1dB and PAE, high range
* ============================================================================

.include $ROOT/build/ctrl/codes.inc
.param seg1 = 1
.param d0 = {dbank_hi0} d1 = {dbank_hi1} d2 = {dbank_hi2}
.param p0 = {pbank_hi0} p1 = {pbank_hi1}
.param freq = 2.44G
* The first level starts at the operating point, with no drive to settle from
.param settle = 5n
.param dwell = 6n
.param vrf_amp = 1m
.include $ROOT/bench/pout.inc
.end
