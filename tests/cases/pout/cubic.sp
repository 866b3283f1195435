* pout sweep case: cubic stage
* ============================================================================
* cubic.sp                   power sweep body on a stage of known P1dB
* ============================================================================
* The stage's output current is g1*v - g3*v^3 of its input voltage v, so the
* fundamental falls by 1 dB where 0.75*g3*v^2 = (1 - 10^(-1/20))*g1. pin1db
* is the available input power there. With g1 = 0.2 S into 50 ohm the gain
* is 20 dB, so the output P1dB is pin1db + 19 dB.

.param vdd    = 1.8
.param vdd_pa = 2.5
.param freq   = 2.44G
.param settle = 10n
.param dwell  = 4n
.param vrf_amp = 1m

.param g1     = 0.2
.param pin1db = -12.5
.param a1db   = {sqrt(0.1*10^(pin1db/10))}
.param g3     = {(1 - 10^(-0.05))/0.75*g1/a1db^2}

.include pout.inc
.end
