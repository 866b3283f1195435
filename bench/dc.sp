* dc: quiescent power, current ratio and drain voltage in both ranges
* ============================================================================
* dc.sp                      quiescent currents of both ranges
* ============================================================================

.include $ROOT/build/ctrl/codes.inc
.param seg1 = 1
.param d0 = {dbank_hi0} d1 = {dbank_hi1} d2 = {dbank_hi2}
.param p0 = {pbank_hi0} p1 = {pbank_hi1}
.param freq = 2.44G
.param vrf_amp = 0
.include $ROOT/bench/pins.inc
.include $ROOT/bench/rfport.inc

* KLU, for the wired core
.options klu

.csparam rb_nom = {1.09e3*20}
.csparam lo_d0 = {dbank_lo0} lo_d1 = {dbank_lo1} lo_d2 = {dbank_lo2}
.csparam lo_p0 = {pbank_lo0} lo_p1 = {pbank_lo1}
.csparam vdd_lo = {vdd}

.control
set num_threads=1
option noinit

* ----------------------------------------------------------------------------
* Quiescent run, one range at a time
* ----------------------------------------------------------------------------
* Currents come from a 400 ns transient, averaged over its last 100 ns,
* because a failed operating point would pass silently as a transient one.
let sections = 5
let rdc_choke = @r.xdut.xchoke.rdc[resistance]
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
  tran 1n 400n
  let ichoke = (v(xdut.xchoke.m) - v(xdut.drain))/rdc_choke
  let ipa = -i(vpa)
  let idd = -i(vdd)
  let pw = v(vdd)*idd + v(vdd_pa)*ipa
  * Magnitudes are summed, so leakages of opposite sign cannot cancel
  let rb = abs(v(xdut.xcore.en_d0_b) - v(xdut.xcore.xdb0_bp))
  let rb = rb + abs(v(xdut.xcore.en_d1_b) - v(xdut.xcore.xdb1_bp))
  let rb = rb + abs(v(xdut.xcore.en_d2_b) - v(xdut.xcore.xdb2_bp))
  let rb = rb + abs(v(xdut.xcore.en_p0_b) - v(xdut.xcore.xpb0_bp))
  let rb = rb + abs(v(xdut.xcore.en_p1_b) - v(xdut.xcore.xpb1_bp))
  let rb = rb/rb_nom
  let vdrop = v(vdd_pa) - v(xdut.drain)
  meas tran q_choke AVG ichoke from=300n to=400n
  meas tran q_ipa   AVG ipa    from=300n to=400n
  meas tran q_idd   AVG idd    from=300n to=400n
  meas tran q_pw    AVG pw     from=300n to=400n
  meas tran q_rb    AVG rb     from=300n to=400n
  meas tran q_drop  AVG vdrop  from=300n to=400n
  meas tran q_drain AVG v(xdut.drain) from=300n to=400n
  meas tran q_vcas  AVG v(xdut.vcas)  from=300n to=400n
  meas tran q_vbn   AVG v(xdut.vbn)   from=300n to=400n
  meas tran q_x     AVG v(xdut.xcore.xseg_a_x) from=300n to=400n
  if range = 0
    set hi_choke = $&q_choke
    set hi_ipa = $&q_ipa
    set hi_idd = $&q_idd
    set hi_pw = $&q_pw
    set hi_rb = $&q_rb
    set hi_drop = $&q_drop
    set hi_drain = $&q_drain
    set hi_vcas = $&q_vcas
    set hi_vbn = $&q_vbn
    set hi_x = $&q_x
  else
    set lo_choke = $&q_choke
    set lo_ipa = $&q_ipa
    set lo_rb = $&q_rb
    set lo_drop = $&q_drop
    set lo_drain = $&q_drain
    set lo_pw = $&q_pw
  end
  let range = range + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let ratio = $lo_choke/$hi_choke
let x = 1e3*$hi_pw
echo "pdc_hi_mw = $&x"
let x = 1e3*$lo_pw
echo "pdc_lo_mw = $&x"
echo "current_ratio = $&ratio"
let x = 1e3*$hi_choke
echo "ichoke_hi_ma = $&x"
let x = 1e3*$lo_choke
echo "ichoke_lo_ma = $&x"
let x = 1e3*$hi_ipa
echo "ipa_hi_ma = $&x"
let x = 1e3*$lo_ipa
echo "ipa_lo_ma = $&x"
let x = 1e3*$hi_idd
echo "idd_hi_ma = $&x"
let x = 1e6*$hi_rb
echo "rbias_hi_ua = $&x"
let x = 1e6*$lo_rb
echo "rbias_lo_ua = $&x"
let x = 1e3*$hi_drop
echo "vdrop_hi_mv = $&x"
let x = 1e3*$lo_drop
echo "vdrop_lo_mv = $&x"
echo "vdrain_hi_v = $hi_drain"
echo "vdrain_lo_v = $lo_drain"
echo "vcas_v = $hi_vcas"
echo "vbn_v = $hi_vbn"
echo "vx_hi_v = $hi_x"
.endc
.end
