* ============================================================================
* chain.inc                  power-up, sequence, idle and tone on dievra
* ============================================================================
* bench/chain.py sets rhi (1 for the high range), the codes dcode and pcode
* of that range and their bits. chain_ref.inc gives the reference gain.

.include $ROOT/build/ctrl/dievra_ctrl.spice
.include $ROOT/ip/dievra_core.sp
.include $ROOT/ip/dievra_reference.sp
.include $ROOT/ip/dievra_analog.sp
.include $ROOT/ip/dievra.sp

* KLU runs the extracted core about a third faster than Sparse
.options klu

.param t_ramp = 200n
.param t_reset = 250n
* Enable on the same clock phase as at 400 ns, three cycles earlier, so the
* idle window keeps its place after ready
.param t_enable = 306.25n
.param t_tone = {t_enable + 1.4u}
.param t_stop = {t_tone + 12n}
.param t_fine = {t_enable + (34.3 - 4*(1 - rhi))*31.25n}
.param freq = 2.44G
.param vrf_amp = {sqrt(8*50*1e-3*10^(-20/10))}

* Supplies, ramped
Vdd  vdd    0 pwl(0 0 {t_ramp} {vdd})
Vpa  vdd_pa 0 pwl(0 0 {t_ramp} {vdd_pa})

* Reference current, ramped with vdd, 1 Mohm source resistance
Iref 0 iref pwl(0 0 {t_ramp} 100u)
Rref iref 0 1Meg

* Clock, 32 MHz with 1 ns edges
Vclk lclk 0 pulse(0 {vdd} 50n 1n 1n 14.625n 31.25n)
Rclk lclk clk 100

* Logic pins through 1 kohm
Vrst lrst 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
Vtx  ltx  0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
Vrng lrng 0 {vdd*rhi}
Rrst lrst rst_n    1k
Rtx  ltx  tx_en    1k
Rrng lrng range_hi 1k
Cready ready 0 20f

* Idle-window step limit
* The corners of this pulse train are breakpoints 32 ps apart that hold the
* step under 20 ps (17 ps at tt) for 33.7 ns from about 45 ns after ready, so
* the idle window resolves an oscillation up to 10 GHz that the enable edges
* may start. ngspice cuts the step to a tenth of the gap after each corner, so
* corners 10 ps apart took 60% of the deck's time points; at 40 ps apart the
* step reached 21.2 ps. It carries no voltage. A train with no pulse width
* places no breakpoints.
Vstep step 0 pulse(0 0 {t_fine} 32p 32p 32p 128p 263)
Rstep step 0 1k

* RF, 50 ohm source and load with 100 fF pads; the tone starts at t_tone
Vrf   src 0 dc 0 sin(0 {vrf_amp} {freq} {t_tone})
Rsrc  src rf_in 50
Cpin  rf_in 0 100f
Cpout rf_out 0 100f
Rload rf_out 0 50

Xdut rf_in rf_out iref clk rst_n tx_en range_hi ready vdd vdd_pa 0 dievra

.csparam f0 = {freq}
.csparam t_tone = {t_tone}
.csparam t_stop = {t_stop}
.csparam t_fine = {t_fine}
.csparam amp = {vrf_amp}
.csparam vdd_nom = {vdd}
.csparam dcode = {dcode}
.csparam pcode = {pcode}
.csparam rhi = {rhi}

.control
set num_threads=1
option noinit
save v(ready) v(rf_out) v(rf_in) i(vpa) i(vdd) v(xdut.xanalog.vbn) v(xdut.xanalog.vcas)
+ v(xdut.xanalog.drain) v(xdut.dbank0) v(xdut.dbank1) v(xdut.dbank2) v(xdut.pbank0)
+ v(xdut.pbank1) v(xdut.seg_en0) v(xdut.seg_en1) v(xdut.bias_en)
+ v(xdut.xanalog.xchoke.m)
tran 0.5n $&t_stop

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
let half = vdd_nom/2
meas tran t_ready WHEN v(ready)=$&half RISE=1
let t_idle0 = t_ready + 50n
let t_idle1 = t_ready + 250n
let t_late = t_tone - 50n

* Pins after ready, as codes
meas tran vd0 FIND v(xdut.dbank0) AT=$&t_late
meas tran vd1 FIND v(xdut.dbank1) AT=$&t_late
meas tran vd2 FIND v(xdut.dbank2) AT=$&t_late
meas tran vp0 FIND v(xdut.pbank0) AT=$&t_late
meas tran vp1 FIND v(xdut.pbank1) AT=$&t_late
meas tran vs1 FIND v(xdut.seg_en1) AT=$&t_late
let dpin = (vd0 gt half) + 2*(vd1 gt half) + 4*(vd2 gt half)
let ppin = (vp0 gt half) + 2*(vp1 gt half)
let codes_ok = (dpin eq dcode) & (ppin eq pcode) & ((vs1 gt half) eq rhi)

* Bias and output-stage current settled between the idle window's ends
* The current is read across the choke's DC resistor, whose value is taken
* from the netlist so that it follows the choke's inductance.
let rdc_choke = @r.xdut.xanalog.xchoke.rdc[resistance]
let ichoke = (v(xdut.xanalog.xchoke.m) - v(xdut.xanalog.drain))/rdc_choke
meas tran i_a FIND ichoke AT=$&t_idle0
meas tran i_b FIND ichoke AT=$&t_late
meas tran vcas_a FIND v(xdut.xanalog.vcas) AT=$&t_idle0
meas tran vcas_b FIND v(xdut.xanalog.vcas) AT=$&t_late
meas tran vbn_a FIND v(xdut.xanalog.vbn) AT=$&t_idle0
meas tran vbn_b FIND v(xdut.xanalog.vbn) AT=$&t_late
let i_floor = 8m + 7m*rhi
let settled = (abs(i_a - i_b) lt 0.02*i_b) & (abs(vcas_a - vcas_b) lt 5m)
let settled = settled & (abs(vbn_a - vbn_b) lt 5m) & (i_b gt i_floor)
let started = (t_idle1 lt t_late) & settled

* ----------------------------------------------------------------------------
* Idle and tone
* ----------------------------------------------------------------------------
* The window must lie after ready and under the 20 ps step limit, or the
* figure is set far out of bounds
let t_quiet0 = t_fine + 3n
let t_quiet1 = t_fine + 33n
let steps = length(time)
let dt = time[1,steps-1] - time[0,steps-2]
meas tran dt_max MAX dt from=$&t_quiet0 to=$&t_quiet1
meas tran idle_max MAX v(rf_out) from=$&t_quiet0 to=$&t_quiet1
meas tran idle_min MIN v(rf_out) from=$&t_quiet0 to=$&t_quiet1
let idle = 1e3*max(abs(idle_max), abs(idle_min))
let step_ps = 1e12*dt_max
let after_ready_ns = 1e9*(t_quiet0 - t_ready)
if (dt_max gt 21p) | (after_ready_ns lt 20) | (after_ready_ns gt 100)
  let idle = 1e3
end

let period = 1/f0
let t1 = t_stop - 4*period
let vc = v(rf_out)*cos(2*pi*f0*(time - t_tone))
let vs = v(rf_out)*sin(2*pi*f0*(time - t_tone))
meas tran oc INTEG vc from=$&t1 to=$&t_stop
meas tran os INTEG vs from=$&t1 to=$&t_stop
let a1 = 2*oc/(4*period)
let b1 = 2*os/(4*period)
let pout = (a1^2 + b1^2)/(2*50)
let pav = amp^2/(8*50)
let gain = 10*log10(pout/pav)

let ready_ns = 1e9*t_ready
let ichoke_ma = 1e3*i_b
echo "ready_ns = $&ready_ns"
echo "ichoke_ma = $&ichoke_ma"
echo "codes_ok = $&codes_ok"
echo "started = $&started"
echo "idle_mv = $&idle"
echo "idle_step_ps = $&step_ps"
echo "idle_after_ready_ns = $&after_ready_ns"
echo "gain_db = $&gain"
.endc
