* predriver: input match and gain into both segment gates
* ============================================================================
* predriver.sp               pre-driver match, gain and current
* ============================================================================

* Supplies
Vdd  vdd    0 {vdd}
Vpa  vdd_pa 0 {vdd_pa}
Vipd vdd vdd_pd 0

* Enables, static, through 1 kohm
Vlen  len  0 {vdd}
Rlen  len  en 1k
Vla   la   0 {vdd_pa}
Vlab  lab  0 0
Vlb   lb   0 {vdd_pa}
Vlbb  lbb  0 0
Rla   la   ena  10k
Rlab  lab  enab 10k
Rlb   lb   enb  10k
Rlbb  lbb  enbb 10k

* Source, 50 ohm, and pad
Vs   src   0 dc 0 ac 1
Rs   src   rf_in 50
Cpad rf_in 0 100f

* Pre-driver
Xpd rf_in rfd ipd en vdd_pd 0 dievra_predriver

* Bias, reference with 1 Mohm source resistance
Iref 0 iref dc 100u
Rref iref 0 1Meg
Xbias iref vbn vcas ipd rep_g rep_d en vdd vdd_pa 0 dievra_bias
* the two reference fingers that the core draws
Xref  rep_g rep_d 0 dievra_reference

* Both segments and their choke
Xsa drain rfd vbn vcas ena enab vdd_pa 0 dievra_segment nf1=114 nf2=86
Xsb drain rfd vbn vcas enb enbb vdd_pa 0 dievra_segment nf1=96 nf2=72
Xch vdd_pa drain dievra_coil l=6n

.csparam vdd_pa_run = {vdd_pa}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Segment B on, then off
* ----------------------------------------------------------------------------
op
let idd_ma = i(vipd)*1e3
set idd_ma = "$&idd_ma"

foreach b 1 0
  if $b = 0
    alter vlb dc = 0
    alter vlbb dc = $&vdd_pa_run
  end
  ac lin 3 2.40G 2.48G
  let zin = v(rf_in)/((v(src) - v(rf_in))/50)
  let s11 = db((zin - 50)/(zin + 50))
  let av = db(v(rfd)/v(rf_in))
  let zin_re_240_b$b = real(zin[0])
  let zin_im_240_b$b = imag(zin[0])
  let zin_re_248_b$b = real(zin[2])
  let zin_im_248_b$b = imag(zin[2])
  let s11_db_240_b$b = s11[0]
  let s11_db_248_b$b = s11[2]
  let av_db_240_b$b = av[0]
  let av_db_248_b$b = av[2]
  print zin_re_240_b$b zin_im_240_b$b zin_re_248_b$b zin_im_248_b$b
  print s11_db_240_b$b s11_db_248_b$b av_db_240_b$b av_db_248_b$b
  let s11_top = vecmax(s11)
  let av_low = vecmin(av)
  set s11_b$b = "$&s11_top"
  set av_b$b = "$&av_low"
end

* ----------------------------------------------------------------------------
* Worst of both states
* ----------------------------------------------------------------------------
let s11_worst_db = $s11_b1
if $s11_b0 > s11_worst_db
  let s11_worst_db = $s11_b0
end
let av_min_db = $av_b1
if $av_b0 < av_min_db
  let av_min_db = $av_b0
end
let idd_ma = $idd_ma
print idd_ma s11_worst_db av_min_db
.endc

.end
