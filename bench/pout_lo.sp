* pout_lo: P1dB, low range
* ============================================================================
* pout_lo.sp                 P1dB and PAE, low range
* ============================================================================

.include $ROOT/build/ctrl/codes.inc
.param seg1 = 0
.param d0 = {dbank_lo0} d1 = {dbank_lo1} d2 = {dbank_lo2}
.param p0 = {pbank_lo0} p1 = {pbank_lo1}
.param freq = 2.44G
* The first level starts at the operating point, with no drive to settle from
.param settle = 5n
.param dwell = 6n
.param vrf_amp = 1m
.include $ROOT/bench/pout.inc
.end
