* sparams: gain, match and stability in both ranges
* ============================================================================
* sparams.sp                 S-parameters of both ranges
* ============================================================================

.include $ROOT/build/ctrl/codes.inc
.param seg1 = 1
.param d0 = {dbank_hi0} d1 = {dbank_hi1} d2 = {dbank_hi2}
.param p0 = {pbank_hi0} p1 = {pbank_hi1}
.include $ROOT/bench/pins.inc

* Ports, 50 ohm
Vp1 rf_in  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.csparam vdd_lo = {vdd}
.csparam lo_d0 = {dbank_lo0} lo_d1 = {dbank_lo1} lo_d2 = {dbank_lo2}
.csparam lo_p0 = {pbank_lo0} lo_p1 = {pbank_lo1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let range = 0
while range < 2
  if range = 1
    alter vls1 dc = 0
    let v = vdd_lo*lo_d0
    alter vld0 dc = $&v
    let v = vdd_lo*lo_d1
    alter vld1 dc = $&v
    let v = vdd_lo*lo_d2
    alter vld2 dc = $&v
    let v = vdd_lo*lo_p0
    alter vlp0 dc = $&v
    let v = vdd_lo*lo_p1
    alter vlp1 dc = $&v
  end

* ----------------------------------------------------------------------------
* Band figures, 2.40 to 2.48 GHz
* ----------------------------------------------------------------------------
  sp lin 9 2.40G 2.48G
  let gain = db(S_2_1)
  let s11 = db(S_1_1)
  let g_min = vecmin(gain)
  let s11_max = vecmax(s11)
  let s22_max = vecmax(db(S_2_2))
  if range = 0
    echo "gain_hi_db = $&g_min"
    echo "s11_hi_db = $&s11_max"
    echo "s22_hi_db = $&s22_max"
  else
    echo "gain_lo_db = $&g_min"
    echo "s11_lo_db = $&s11_max"
    echo "s22_lo_db = $&s22_max"
  end

* ----------------------------------------------------------------------------
* Stability, 0.1 to 10 GHz
* ----------------------------------------------------------------------------
  sp dec 100 0.1G 10G
  let delta = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
  let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + delta^2)/(2*mag(S_1_2*S_2_1))
  let k_min = vecmin(k)
  let d_max = vecmax(delta)
  let s11_db = db(S_1_1)
  let s21_db = db(S_2_1)
  if range = 0
    wrdata sweep_hi.dat s11_db s21_db k delta
  else
    wrdata sweep_lo.dat s11_db s21_db k delta
  end
  if range = 0
    echo "k_hi = $&k_min"
    echo "delta_hi = $&d_max"
  else
    echo "k_lo = $&k_min"
    echo "delta_lo = $&d_max"
  end
  let range = range + 1
end
.endc
.end
