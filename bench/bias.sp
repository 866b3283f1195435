* bias: segment currents, bias power and settling after enable
* ============================================================================
* bias.sp                    bias currents, power and settling
* ============================================================================

* Supplies, the bias block on its own ammeters
Vdd  vdd    0 {vdd}
Vpa  vdd_pa 0 {vdd_pa}
Vib  vdd    vdd_b    0
Vipb vdd_pa vdd_pa_b 0

* Reference, 100 uA with 1 Mohm source resistance
Iref 0 iref dc 100u
Rref iref 0 1Meg

* Enable, 1 ns edge at 100 ns through 1 kohm
Vlen len 0 pwl(0 0 100n 0 101n {vdd})
Rlen len en 1k

* Segment enables, on, through 10 kohm
Vla  la  0 {vdd_pa}
Vlab lab 0 0
Rla  la  ena  10k
Rlab lab enab 10k
Rlb  la  enb  10k
Rlbb lab enbb 10k

* Bias block, with the two reference fingers that the core draws
Xbias iref vbn vcas ipd rep_g rep_d en vdd_b vdd_pa_b 0 dievra_bias
Xref  rep_g rep_d 0 dievra_reference

* Pre-driver, input terminated
Rin  rf_in 0 50
Xpd  rf_in rfd ipd en vdd 0 dievra_predriver

* Segments, each on its own choke and ammeter
Vja  vdd_pa fa 0
Vjb  vdd_pa fb 0
Xcha fa da dievra_coil l=6n
Xchb fb db dievra_coil l=6n
Xsa  da rfd vbn vcas ena enab vdd_pa 0 dievra_segment nf1=114 nf2=86
Xsb  db rfd vbn vcas enb enbb vdd_pa 0 dievra_segment nf1=96 nf2=72

* Knee copy of segment A: its drain held at the 0.5 V knee of the power
* budget, its vcas a copy of the bias block's so that it loads nothing, and
* its vbn ramped by 0.5 V over 1 us after the bias has settled, so that its
* current passes twice segment A's quiescent current, the class-A peak
Vkd  kd  0 0.5
Vjk  kd  dk 0
Bvck vck 0 v = v(vcas)
Bvbk vbk 0 v = v(vbn) + 0.5*max(0, min(1, (time - 1.6u)/1u))
Xsk  dk 0 vbk vck ena enab vdd_pa 0 dievra_segment nf1=114 nf2=86

.csparam vdd_run = {vdd}
.csparam vdd_pa_run = {vdd_pa}

.control
set num_threads=1
save v(vbn) v(vcas) v(iref) v(en) v(xsa.x) i(vib) i(vipb) i(vja) i(vjb)
save @m.xsa.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth]
save v(xsk.x) v(vck) i(vjk) @m.xsk.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth]
save @m.xsk.xm1.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.2n 2.6u

* ----------------------------------------------------------------------------
* Settled values, mean of the last 200 ns
* ----------------------------------------------------------------------------
meas tran vbn_v avg v(vbn) from=1.4u to=1.6u
meas tran vcas_v avg v(vcas) from=1.4u to=1.6u
meas tran ia avg i(vja) from=1.4u to=1.6u
meas tran ib avg i(vjb) from=1.4u to=1.6u
meas tran idd_b avg i(vib) from=1.4u to=1.6u
meas tran ipa_b avg i(vipb) from=1.4u to=1.6u
meas tran viref avg v(iref) from=1.4u to=1.6u
meas tran vx_v avg v(xsa.x) from=1.4u to=1.6u
meas tran vth2_v avg @m.xsa.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth] from=1.4u to=1.6u
let ia_ma = ia*1e3
let ib_ma = ib*1e3
let ia_ratio = ia_ma/11.4
let ib_ratio = ib_ma/9.6
let vgs2_v = vcas_v - vx_v
let vov2_v = vgs2_v - vth2_v
let bias_mw = (idd_b*vdd_run + ipa_b*vdd_pa_run + viref*100u)*1e3

* ----------------------------------------------------------------------------
* Settling to 1% after en crosses half supply
* ----------------------------------------------------------------------------
let half = vdd_run/2
meas tran t_en when v(en)=half rise=1
let err_vbn = abs(v(vbn) - vbn_v) - 0.01*vbn_v
let err_vcas = abs(v(vcas) - vcas_v) - 0.01*vcas_v
meas tran t_vbn when err_vbn=0 fall=last
meas tran t_vcas when err_vcas=0 fall=last
let settle_vbn_ns = (t_vbn - t_en)*1e9
let settle_vcas_ns = (t_vcas - t_en)*1e9
let settle_ns = settle_vbn_ns
if settle_vcas_ns > settle_ns
  let settle_ns = settle_vcas_ns
end

* ----------------------------------------------------------------------------
* Knee: the knee copy at twice segment A's quiescent current, drain at 0.5 V
* ----------------------------------------------------------------------------
let ik_peak = 2*ia
meas tran t_knee when i(vjk)=$&ik_peak rise=1 from=1.6u
meas tran vx_knee_v find v(xsk.x) at=$&t_knee
meas tran vcas_knee_v find v(vck) at=$&t_knee
meas tran vth2_knee_v find @m.xsk.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth] at=$&t_knee
meas tran vdsat1_knee_v find @m.xsk.xm1.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_knee
let vov2_knee_v = vcas_knee_v - vx_knee_v - vth2_knee_v
let m1_sat_knee_v = vx_knee_v - vdsat1_knee_v
let ik_peak_ma = ik_peak*1e3

print vbn_v vcas_v vx_v vgs2_v vov2_v ia_ma ib_ma ia_ratio ib_ratio bias_mw
print ik_peak_ma vx_knee_v vth2_knee_v vov2_knee_v vdsat1_knee_v m1_sat_knee_v
print settle_vbn_ns settle_vcas_ns settle_ns
.endc

.end
