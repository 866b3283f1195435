* ============================================================================
* chain_ref.inc              analog top held at the codes, reference gain
* ============================================================================
* bench/chain.py sets rhi and the code bits. The corners of the pulse train
* below hold the step at an eighth of a period through the tone, about what
* the sequenced deck takes there between its clock edges. Without them the
* step control alone read the gain 0.08 dB low at tt, and a train of a
* sixteenth of a period read it 0.025 dB high.

.include $ROOT/ip/dievra_core.sp
.include $ROOT/ip/dievra_reference.sp
.include $ROOT/ip/dievra_analog.sp

.options klu

.param t_ramp = 200n
* Tone at the sequenced deck's time. Moving its start by 6 ns moved the
* gain by 0.08 dB at tt, so the 12 ns tone decides the gain to about 0.1 dB.
.param t_tone = 1.70625u
.param t_stop = {t_tone + 12n}
.param freq = 2.44G
.param vrf_amp = {sqrt(8*50*1e-3*10^(-20/10))}

* Supplies, reference and pins, ramped together
Vdd  vdd    0 pwl(0 0 {t_ramp} {vdd})
Vpa  vdd_pa 0 pwl(0 0 {t_ramp} {vdd_pa})
Iref 0 iref pwl(0 0 {t_ramp} 100u)
Rref iref 0 1Meg
Vb   lb  0 pwl(0 0 {t_ramp} {vdd})
Vs0  ls0 0 pwl(0 0 {t_ramp} {vdd})
Vs1  ls1 0 pwl(0 0 {t_ramp} {vdd*rhi})
Vd0  ld0 0 pwl(0 0 {t_ramp} {vdd*dbit0})
Vd1  ld1 0 pwl(0 0 {t_ramp} {vdd*dbit1})
Vd2  ld2 0 pwl(0 0 {t_ramp} {vdd*dbit2})
Vp0  lp0 0 pwl(0 0 {t_ramp} {vdd*pbit0})
Vp1  lp1 0 pwl(0 0 {t_ramp} {vdd*pbit1})
Rb   lb  b  1k
Rs0  ls0 s0 1k
Rs1  ls1 s1 1k
Rd0  ld0 d0 1k
Rd1  ld1 d1 1k
Rd2  ld2 d2 1k
Rp0  lp0 p0 1k
Rp1  lp1 p1 1k

* RF, 50 ohm source and load with 100 fF pads
Vrf   src 0 dc 0 sin(0 {vrf_amp} {freq} {t_tone})
Rsrc  src rf_in 50
Cpin  rf_in 0 100f
Cpout rf_out 0 100f
Rload rf_out 0 50

* Tone step limit, no voltage
Vtone tone 0 pulse(0 0 {t_tone} 2p 2p 2p {1/freq/8} 250)
Rtone tone 0 1k

Xref rf_in rf_out iref b s0 s1 d0 d1 d2 p0 p1 vdd vdd_pa 0 dievra_analog

.csparam f0 = {freq}
.csparam t_tone = {t_tone}
.csparam t_stop = {t_stop}
.csparam amp = {vrf_amp}

.control
set num_threads=1
option noinit
save v(rf_out)
* The step may grow to 5 ns while the top sits idle before the tone, and
* the pulse train still holds it at an eighth of a period through the tone.
* The 0.5 ns limit of the sequenced deck gave the same gain to 1e-4 dB here
* at 70% more CPU time.
tran 0.5n $&t_stop 0 5n

let period = 1/f0
let t1 = t_stop - 4*period
let vc = v(rf_out)*cos(2*pi*f0*(time - t_tone))
let vs = v(rf_out)*sin(2*pi*f0*(time - t_tone))
meas tran rc INTEG vc from=$&t1 to=$&t_stop
meas tran rs INTEG vs from=$&t1 to=$&t_stop
let a1 = 2*rc/(4*period)
let b1 = 2*rs/(4*period)
let gain_ref = 10*log10((a1^2 + b1^2)/(2*50)/(amp^2/(8*50)))
echo "gain_ref_db = $&gain_ref"
.endc
