* ============================================================================
* pout.inc                   power sweep body shared by pout_hi and pout_lo
* ============================================================================
* The including deck sets seg1, the code bits, freq, settle and dwell.

.include $ROOT/bench/pins.inc
.include $ROOT/bench/rfport.inc

* KLU runs the extracted core about a third faster than Sparse
.options klu

.csparam f0 = {freq}
.csparam settle = {settle}
.csparam dwell = {dwell}

.control
set num_threads=1
option noinit
save v(rf_out) v(vdd) i(vdd) v(vdd_pa) i(vpa) v(xdut.drain) v(xdut.xcore.xseg_a_x)
save v(xdut.xcore.xdb0_mid) v(xdut.xcore.xdb1_mid) v(xdut.xcore.xdb2_mid) v(xdut.xcore.xdb0_bp) v(xdut.xcore.xdb1_bp) v(xdut.xcore.xdb2_bp)

* ----------------------------------------------------------------------------
* Power sweep
* ----------------------------------------------------------------------------
* One transient steps the drive up, level by level. The run stops at the end
* of each level, takes the fundamental and the supply power over its last
* four periods, raises the drive and resumes, so each level settles from the
* state of the one below and not from the operating point. The first level
* sets the small-signal gain, and the 1 dB steps start at ramp_from. The
* high range at ss_cold, 2.48 GHz is 0.57 dB down at -18 dBm and 0.33 dB down
* at -20 dBm, so the steps start at -20 dBm. The sweep fails where the level
* at ramp_from is already compressed by more than 0.5 dB.
let period = 1/f0
let step   = period/32
let points = vector(40)
let pin    = 0*points
let pout   = 0*points
let pdc    = 0*points
let count  = 0
let ref_gain = 0
let p1db = 0
let pae = 0
let found = 0
let level = -36
let ramp_from = -20
let vamp = sqrt(8*50*1e-3*10^(level/10))
alter @vrf[sin] = [ 0 $&vamp $&f0 ]
let tnext = settle + 4*period
let tlimit = settle + 40*(dwell + 4*period)
stop when time > $&tnext
tran $&step $&tlimit 0 $&step

while level < 10
  let t1 = tnext - 4*period
  let vc = v(rf_out)*cos(2*pi*f0*time)
  let vs = v(rf_out)*sin(2*pi*f0*time)
  let pw = -v(vdd)*i(vdd) - v(vdd_pa)*i(vpa)
  meas tran ac INTEG vc from=$&t1 to=$&tnext
  meas tran as INTEG vs from=$&t1 to=$&tnext
  meas tran ap INTEG pw from=$&t1 to=$&tnext
  meas tran dmin MIN v(xdut.drain) from=$&t1 to=$&tnext
  meas tran dmax MAX v(xdut.drain) from=$&t1 to=$&tnext
  meas tran xmax MAX v(xdut.xcore.xseg_a_x) from=$&t1 to=$&tnext
  let a1 = 2*ac/(4*period)
  let b1 = 2*as/(4*period)
  let po = 10*log10((a1^2 + b1^2)/(2*50)/1e-3)
  let gain = po - level
  let pin[count] = level
  let pout[count] = po
  let pdc[count] = ap/(4*period)
  let supply = 1e3*pdc[count]
  let phase = 180/pi*ph(b1 + j(a1))
  echo "point $&level dBm in, $&po dBm out, gain $&gain dB, supply $&supply mW, phase $&phase deg"
  if count = 0
    let ref_gain = gain
  end
  if (count = 1) & (gain < ref_gain - 0.5)
    * Stop rather than interpolate the 1 dB point across the whole jump
    echo "error: the first level after the jump, $&level dBm, is already compressed by more than 0.5 dB; lower ramp_from"
    quit 1
  end
  if (gain < ref_gain - 1) & (found = 0)
    * interpolate the 1 dB point between this point and the last
    let g0 = pout[count-1] - pin[count-1] - ref_gain + 1
    let g1 = gain - ref_gain + 1
    let w = g0/(g0 - g1)
    let p1db = pout[count-1] + w*(po - pout[count-1])
    let pin1 = pin[count-1] + w*(level - pin[count-1])
    let pdc1 = pdc[count-1] + w*(pdc[count] - pdc[count-1])
    let pae = 100*(1e-3*10^(p1db/10) - 1e-3*10^(pin1/10))/pdc1
    let found = 1
    let drain_min = dmin
    let drain_max = dmax
    let node_max = xmax
    * worst plate pair of the drain bank, either MIM of any section
    let mim = abs(v(xdut.drain) - v(xdut.xcore.xdb0_mid))
    let e = abs(v(xdut.xcore.xdb0_mid) - v(xdut.xcore.xdb0_bp))
    let mim = (mim + e + abs(mim - e))/2
    let e = abs(v(xdut.drain) - v(xdut.xcore.xdb1_mid))
    let mim = (mim + e + abs(mim - e))/2
    let e = abs(v(xdut.xcore.xdb1_mid) - v(xdut.xcore.xdb1_bp))
    let mim = (mim + e + abs(mim - e))/2
    let e = abs(v(xdut.drain) - v(xdut.xcore.xdb2_mid))
    let mim = (mim + e + abs(mim - e))/2
    let e = abs(v(xdut.xcore.xdb2_mid) - v(xdut.xcore.xdb2_bp))
    let mim = (mim + e + abs(mim - e))/2
    meas tran mim_max MAX mim from=$&t1 to=$&tnext
    break
  end
  let count = count + 1
  if level < ramp_from
    let level = ramp_from
  else
    let level = level + 1
  end
  let vamp = sqrt(8*50*1e-3*10^(level/10))
  alter @vrf[sin] = [ 0 $&vamp $&f0 ]
  let tnext = tnext + dwell + 4*period
  delete all
  stop when time > $&tnext
  resume
end

let gain_ss = ref_gain
echo "gain_ss_db = $&gain_ss"
if found = 1
  echo "p1db_dbm = $&p1db"
  echo "pae_pct = $&pae"
  let pdc_mw = 1e3*pdc1
  echo "pdc_p1db_mw = $&pdc_mw"
  echo "drain_min_v = $&drain_min"
  echo "drain_max_v = $&drain_max"
  echo "cascode_max_v = $&node_max"
  echo "mim_max_v = $&mim_max"
else
  echo "no 1 dB compression below 10 dBm input"
end
.endc
