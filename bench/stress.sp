* stress: worst terminal voltages of each device and capacitor class into a 2:1 load
* ============================================================================
* stress.sp                  device stress into a 2:1 load, both ranges
* ============================================================================

.include $ROOT/build/ctrl/codes.inc
.param seg1 = 1
.param d0 = {dbank_hi0} d1 = {dbank_hi1} d2 = {dbank_hi2}
.param p0 = {pbank_hi0} p1 = {pbank_hi1}
.param freq = 2.44G
.include $ROOT/bench/pins.inc
.include $ROOT/bench/stress_load.inc

* KLU runs the extracted core about a third faster than Sparse
.options klu

* Available input power, P1dB into 50 ohm plus 3 dB at ff_cold, 2.44 GHz.
* pout_hi: P1dB 11.746 dBm at 26.618 dB small-signal gain, so -13.871 dBm in.
* pout_lo: P1dB 8.681 dBm at 22.022 dB small-signal gain, so -12.341 dBm in.
* Both from signoff sim signoff/dievra.toml pout_hi --corner ff_cold --at
* freq=2.44G --samples 0, and the same for pout_lo, of 2026-12-24 17:38 UTC on
* the extracted core (capacitance only) at the sequencer's codes.
.csparam pin_hi = -10.871
.csparam pin_lo = -9.341

.csparam f0 = {freq}
.csparam settle = 30n
.csparam dwell = 8n
.csparam vdd_lo = {vdd}
.csparam lo_d0 = {dbank_lo0} lo_d1 = {dbank_lo1} lo_d2 = {dbank_lo2}
.csparam lo_p0 = {pbank_lo0} lo_p1 = {pbank_lo1}

.control
set num_threads=1
option noinit
save v(rf_out) v(xdut.drain) v(xdut.vcas) v(xdut.xcore.en_sb_b)
save v(xdut.xcore.xseg_a_x) v(xdut.xcore.xseg_b_x)
save v(xdut.xcore.xseg_a_g2) v(xdut.xcore.xseg_b_g2)
save v(xdut.xcore.xdb0_bp) v(xdut.xcore.xdb1_bp) v(xdut.xcore.xdb2_bp)
save v(xdut.xcore.xpb0_bp) v(xdut.xcore.xpb1_bp)
save v(xdut.xcore.en_d0) v(xdut.xcore.en_d1) v(xdut.xcore.en_d2)
save v(xdut.xcore.en_p0) v(xdut.xcore.en_p1)
save v(xdut.xcore.xdb0_mid) v(xdut.xcore.xdb1_mid) v(xdut.xcore.xdb2_mid)
save v(rf_in) v(xdut.coil) v(xdut.xcore.rfd) v(xdut.xcore.xpre_g)
save v(xdut.xcore.xseg_a_g1) v(xdut.xcore.xseg_b_g1)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Every figure is kept as a worst maximum, and the lowest bank drain voltage
* is kept negated. Figures of the off segment stay at -9 in the high range.
* The MIM figures are magnitudes across the plates.
set names = ( m2_on_vds_v m2_on_vdg_v m2_on_vgs_v m2_off_vds_v m2_off_vdg_v m2_off_vgs_v m2_off_vsg_v m1_vds_v bank_vds_v bank_vdg_v bank_vgs_v bank_drain_min_v port_peak_v sp_off_vgs_v settle_drift_pct mim_db_on_upper_v mim_db_on_lower_v mim_db_off_upper_v mim_db_off_lower_v mim_pb_v mim_cblk_v mim_cc_v mim_cg_v mim_cin_v )
let signs = vector(24)*0 + 1
let signs[11] = -1

let period = 1/f0
let step   = period/32
let window = 4*period

foreach range 0 1

  * range pins
  if $range = 1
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
    let vamp = sqrt(8*50*1e-3*10^(pin_lo/10))
    set tag = lo
  else
    let vamp = sqrt(8*50*1e-3*10^(pin_hi/10))
    set tag = hi
  end
  alter @vrf[sin] = [ 0 $&vamp $&f0 ]

  * The capacitive load comes first, from the operating point, because the
  * port's only DC return behind it is the 10 kohm of Rdc and an offset left
  * by switching it in would take about 100 ns to decay.
  alter rz25 = 1G
  alter rz100 = 1G
  alter rzind = 1G
  alter rzcap = 40

  * one transient, one load after the other
  * Vectors made before a tran stay in the plot before it, so the times are
  * made again once the run has started.
  let first  = settle + 2*window
  let tlimit = settle + 8*window + 3*dwell
  stop when time > $&first
  tran $&step $&tlimit 0 $&step
  let tnext = settle + 2*window
  let worst = vector(24)*0 - 9
  set ltag = zcap

  foreach load 0 1 2 3
    let t2 = tnext
    let t1 = t2 - window
    let t0 = t1 - window
    let d  = v(xdut.drain)
    let xa = v(xdut.xcore.xseg_a_x)
    let xb = v(xdut.xcore.xseg_b_x)
    let ga = v(xdut.xcore.xseg_a_g2)
    let gb = v(xdut.xcore.xseg_b_g2)
    let fig = vector(24)*0 - 9

    * output devices
    let e = d - xa
    meas tran a1 MAX e from=$&t1 to=$&t2
    let e = d - ga
    meas tran a2 MAX e from=$&t1 to=$&t2
    let e = ga - xa
    meas tran a3 MAX e from=$&t1 to=$&t2
    let e = d - xb
    meas tran b1 MAX e from=$&t1 to=$&t2
    let e = d - gb
    meas tran b2 MAX e from=$&t1 to=$&t2
    let e = gb - xb
    meas tran b3 MAX e from=$&t1 to=$&t2
    let e = xb - gb
    meas tran b4 MAX e from=$&t1 to=$&t2
    meas tran xa_top MAX xa from=$&t1 to=$&t2
    meas tran xb_top MAX xb from=$&t1 to=$&t2
    let fig[0] = a1
    let fig[1] = a2
    let fig[2] = a3
    if $range = 0
      let fig[0] = (a1 + b1 + abs(a1 - b1))/2
      let fig[1] = (a2 + b2 + abs(a2 - b2))/2
      let fig[2] = (a3 + b3 + abs(a3 - b3))/2
    else
      let fig[3] = b1
      let fig[4] = b2
      let fig[5] = b3
      let fig[6] = b4
      let e = v(xdut.xcore.en_sb_b) - gb
      meas tran sp1 MAX e from=$&t1 to=$&t2
      let fig[13] = sp1
    end
    let fig[7] = (xa_top + xb_top + abs(xa_top - xb_top))/2

    * bank switches, drain at the bottom plate
    foreach section 0 1 2 3 4
      if $section = 0
        let bp = v(xdut.xcore.xdb0_bp)
        let en = v(xdut.xcore.en_d0)
        let mid = v(xdut.xcore.xdb0_mid)
        set stag = db0
      end
      if $section = 1
        let bp = v(xdut.xcore.xdb1_bp)
        let en = v(xdut.xcore.en_d1)
        let mid = v(xdut.xcore.xdb1_mid)
        set stag = db1
      end
      if $section = 2
        let bp = v(xdut.xcore.xdb2_bp)
        let en = v(xdut.xcore.en_d2)
        let mid = v(xdut.xcore.xdb2_mid)
        set stag = db2
      end
      if $section = 3
        let bp = v(xdut.xcore.xpb0_bp)
        let en = v(xdut.xcore.en_p0)
        set stag = pb0
      end
      if $section = 4
        let bp = v(xdut.xcore.xpb1_bp)
        let en = v(xdut.xcore.en_p1)
        set stag = pb1
      end
      let e = bp - en
      meas tran s1 MAX bp from=$&t1 to=$&t2
      meas tran s2 MAX e from=$&t1 to=$&t2
      meas tran s3 MAX en from=$&t1 to=$&t2
      meas tran s4 MIN bp from=$&t1 to=$&t2
      let fig[8] = (fig[8] + s1 + abs(fig[8] - s1))/2
      let fig[9] = (fig[9] + s2 + abs(fig[9] - s2))/2
      let fig[10] = (fig[10] + s3 + abs(fig[10] - s3))/2
      let fig[11] = (fig[11] - s4 + abs(fig[11] + s4))/2
      set state = off
      if s3 > 1
        set state = on
      end

      * section MIMs: the drain pair's upper and lower plates, or the port MIM
      if $section < 3
        let e = abs(d - mid)
        meas tran u1 MAX e from=$&t1 to=$&t2
        let e = abs(mid - bp)
        meas tran u2 MAX e from=$&t1 to=$&t2
        if s3 > 1
          let fig[15] = (fig[15] + u1 + abs(fig[15] - u1))/2
          let fig[16] = (fig[16] + u2 + abs(fig[16] - u2))/2
        else
          let fig[17] = (fig[17] + u1 + abs(fig[17] - u1))/2
          let fig[18] = (fig[18] + u2 + abs(fig[18] - u2))/2
        end
        echo "stress $tag $ltag $stag drain_min_v $&s4 drain_max_v $&s1 vdg_max_v $&s2 $state mim_v $&u1 $&u2"
      else
        let e = abs(v(rf_out) - bp)
        meas tran u1 MAX e from=$&t1 to=$&t2
        let fig[19] = (fig[19] + u1 + abs(fig[19] - u1))/2
        echo "stress $tag $ltag $stag drain_min_v $&s4 drain_max_v $&s1 vdg_max_v $&s2 $state mim_v $&u1"
      end
    end

    * Cblk, both Cc, both Cg and the pre-driver's Cin
    let e = abs(d - v(xdut.coil))
    meas tran q1 MAX e from=$&t1 to=$&t2
    let e = abs(v(xdut.xcore.xseg_a_g1) - v(xdut.xcore.rfd))
    meas tran q2 MAX e from=$&t1 to=$&t2
    let e = abs(v(xdut.xcore.xseg_b_g1) - v(xdut.xcore.rfd))
    meas tran q3 MAX e from=$&t1 to=$&t2
    let e = abs(ga)
    meas tran q4 MAX e from=$&t1 to=$&t2
    let e = abs(gb)
    meas tran q5 MAX e from=$&t1 to=$&t2
    let e = abs(v(rf_in) - v(xdut.xcore.xpre_g))
    meas tran q6 MAX e from=$&t1 to=$&t2
    let fig[20] = q1
    let fig[21] = (q2 + q3 + abs(q2 - q3))/2
    let fig[22] = (q4 + q5 + abs(q4 - q5))/2
    let fig[23] = q6

    * port, and the drain peak's drift between the last two windows
    meas tran p1 MAX v(rf_out) from=$&t1 to=$&t2
    meas tran p2 MIN v(rf_out) from=$&t1 to=$&t2
    let fig[12] = (p1 - p2 + abs(p1 + p2))/2
    meas tran early MAX d from=$&t0 to=$&t1
    meas tran late  MAX d from=$&t1 to=$&t2
    let fig[14] = 100*abs(late - early)/late

    let k = 0
    foreach name $names
      let x = fig[k]*signs[k]
      if fig[k] > -8
        echo "stress $tag $ltag $name $&x"
      end
      let k = k + 1
    end
    let worst = (worst + fig + abs(worst - fig))/2

    * next load
    if $load = 0
      alter rzcap = 1G
      alter rz25 = 25
      set ltag = z25
    end
    if $load = 1
      alter rz25 = 1G
      alter rz100 = 100
      set ltag = z100
    end
    if $load = 2
      alter rz100 = 1G
      alter rzind = 40
      set ltag = zind
    end
    if $load < 3
      let tnext = tnext + dwell + 2*window
      delete all
      if $load < 2
        stop when time > $&tnext
      end
      resume
    end
  end

  * range's worst, kept across the next analysis
  * compose would read a space and a minus sign as a subtraction, so the
  * figures are kept offset to positive values
  let shifted = worst + 10
  if $range = 0
    set kept = ( $&shifted )
  else
    compose prior values $kept
    let prior = prior - 10
    let total = (prior + worst + abs(prior - worst))/2
  end
  let k = 0
  foreach name $names
    let x = worst[k]*signs[k]
    if worst[k] > -8
      if $range = 0
        echo "hi_$name = $&x"
      else
        echo "lo_$name = $&x"
      end
    end
    let k = k + 1
  end
end

* ----------------------------------------------------------------------------
* Worst of both ranges
* ----------------------------------------------------------------------------
let k = 0
foreach name $names
  let x = total[k]*signs[k]
  echo "$name = $&x"
  let k = k + 1
end
.endc
.end
