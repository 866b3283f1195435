* ============================================================================
* pout.inc                   power sweep body shared by pout_hi and pout_lo
* ============================================================================
* The including deck sets seg1, the code bits, freq and settle.

.include $ROOT/bench/pins.inc
.include $ROOT/bench/rfport.inc

.csparam f0 = {freq}
.csparam settle = {settle}

.control
set num_threads=1
option noinit

* ----------------------------------------------------------------------------
* Power sweep
* ----------------------------------------------------------------------------
* Each point is its own transient from the operating point; the fundamental
* and the supply power are taken over the last four periods.
let period = 1/f0
let tstop  = settle + 4*period
let step   = period/64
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

while level < 10
  let vamp = sqrt(8*50*1e-3*10^(level/10))
  alter @vrf[sin] = [ 0 $&vamp $&f0 ]
  tran $&step $&tstop 0 $&step
  let vc = v(rf_out)*cos(2*pi*f0*time)
  let vs = v(rf_out)*sin(2*pi*f0*time)
  let pw = -v(vdd)*i(vdd) - v(vdd_pa)*i(vpa)
  let t1 = tstop - 4*period
  meas tran ac INTEG vc from=$&t1 to=$&tstop
  meas tran as INTEG vs from=$&t1 to=$&tstop
  meas tran ap INTEG pw from=$&t1 to=$&tstop
  meas tran dmin MIN v(xdut.drain) from=$&t1 to=$&tstop
  meas tran dmax MAX v(xdut.drain) from=$&t1 to=$&tstop
  meas tran xmax MAX v(xdut.xcore.xseg_a.x) from=$&t1 to=$&tstop
  let a1 = 2*ac/(4*period)
  let b1 = 2*as/(4*period)
  let po = 10*log10((a1^2 + b1^2)/(2*50)/1e-3)
  let gain = po - level
  let pin[count] = level
  let pout[count] = po
  let pdc[count] = ap/(4*period)
  echo "point $&level dBm in, $&po dBm out, gain $&gain dB"
  if count = 0
    let ref_gain = gain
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
    break
  end
  let count = count + 1
  if level < -20
    let level = level + 8
  else
    let level = level + 1
  end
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
else
  echo "no 1 dB compression below 10 dBm input"
end
.endc
