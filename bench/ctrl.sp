Dievra sequencer, synthesized netlist on transistors, both ranges
* ============================================================================
* ctrl.sp                    sequencer timing and bank codes, transistors
* ============================================================================

.include $ROOT/build/ctrl/dievra_ctrl.spice
.include $ROOT/build/ctrl/codes.inc
* Device bypass skips the flops' transistors while their nodes stand still;
* at ff_cold every row read the same to 0.0003 cycles, in 23% less time
.options klu bypass=1

.param tclk = 31.25n
.param tedge = 1n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vdd_pa vdd_pa 0 {vdd_pa}

* ----------------------------------------------------------------------------
* Stimulus through source resistance
* ----------------------------------------------------------------------------
* Phase 1 runs the high range and phase 2 the low range. The range pin also
* pulses high while the low range is on (3.05 to 3.2 us) and must be ignored.

Vclk   clk_src   0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk   clk_src   clk 100

Vrst   rst_src   0 PWL(0 0 100n 0 101n {vdd})
Rrst   rst_src   rst_n 1k

Vtx    tx_src    0 PWL(0 0 200n 0 201n {vdd} 1.35u {vdd} 1.351u 0
+                      2.1u 0 2.101u {vdd} 3.3u {vdd} 3.301u 0)
Rtx    tx_src    tx_en 1k

Vrange range_src 0 PWL(0 {vdd} 2.05u {vdd} 2.051u 0
+                      3.05u 0 3.051u {vdd} 3.2u {vdd} 3.201u 0)
Rrange range_src range_hi 1k

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

Xctrl clk rst_n tx_en range_hi bias_en seg_en0 seg_en1 dbank0 dbank1 dbank2
+ pbank0 pbank1 ready vdd 0 dievra_ctrl

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each enable and bank bit drives one level shifter in the core. bias_en
* drives the pre-driver header and the bias enables, estimated at 30 fF.

Xls_seg0  seg_en0 ls_seg0  ls_seg0_b  vdd vdd_pa 0 dievra_shifter
Xls_seg1  seg_en1 ls_seg1  ls_seg1_b  vdd vdd_pa 0 dievra_shifter
Xls_dbk0  dbank0  ls_dbk0  ls_dbk0_b  vdd vdd_pa 0 dievra_shifter
Xls_dbk1  dbank1  ls_dbk1  ls_dbk1_b  vdd vdd_pa 0 dievra_shifter
Xls_dbk2  dbank2  ls_dbk2  ls_dbk2_b  vdd vdd_pa 0 dievra_shifter
Xls_pbk0  pbank0  ls_pbk0  ls_pbk0_b  vdd vdd_pa 0 dievra_shifter
Xls_pbk1  pbank1  ls_pbk1  ls_pbk1_b  vdd vdd_pa 0 dievra_shifter

Cbias  bias_en 0 30f
Cready ready   0 20f

* ----------------------------------------------------------------------------
* Code comparison
* ----------------------------------------------------------------------------
* Each source reads 1 while the bank pins carry the code of its range.

Bmatch_dhi match_dhi 0 V = (abs(v(dbank0) - {vdd*dbank_hi0}) < {vdd/2}) *
+ (abs(v(dbank1) - {vdd*dbank_hi1}) < {vdd/2}) *
+ (abs(v(dbank2) - {vdd*dbank_hi2}) < {vdd/2})
Bmatch_phi match_phi 0 V = (abs(v(pbank0) - {vdd*pbank_hi0}) < {vdd/2}) *
+ (abs(v(pbank1) - {vdd*pbank_hi1}) < {vdd/2})

Bmatch_dlo match_dlo 0 V = (abs(v(dbank0) - {vdd*dbank_lo0}) < {vdd/2}) *
+ (abs(v(dbank1) - {vdd*dbank_lo1}) < {vdd/2}) *
+ (abs(v(dbank2) - {vdd*dbank_lo2}) < {vdd/2})
Bmatch_plo match_plo 0 V = (abs(v(pbank0) - {vdd*pbank_lo0}) < {vdd/2}) *
+ (abs(v(pbank1) - {vdd*pbank_lo1}) < {vdd/2})

Bany any_on 0 V = max(max(max(v(bias_en), v(seg_en0)), max(v(seg_en1), v(ready))),
+ max(max(max(v(dbank0), v(dbank1)), v(dbank2)), max(v(pbank0), v(pbank1))))

Bhalf half 0 V = {vdd/2}

.control
set num_threads=1
save tx_en bias_en seg_en0 seg_en1 ready match_dhi match_phi match_dlo match_plo any_on half
* The step is held at 1 ns. At 2 ns, or with Gear integration, the counter
* flops lost states and the waits came out short when the cells were the
* kit's plain netlists, with no junction or inner capacitance; the extracted
* cells were not tried at 2 ns at every corner.
tran 0.05n 3.9u 0 1n

let vth = half[0]
let tcycle = 31.25e-9

* Reset
meas tran reset_peak max v(any_on) from=1n to=99n
let reset_outputs_low = reset_peak lt vth

* High range, power-up
meas tran t_bias_on  when v(bias_en)=$&vth rise=1
meas tran t_seg0_on  when v(seg_en0)=$&vth rise=1
meas tran t_seg1_on  when v(seg_en1)=$&vth rise=1
meas tran t_ready_on when v(ready)=$&vth rise=1
meas tran t_tx_on    when v(tx_en)=$&vth rise=1
let bias_to_seg0_cycles = (t_seg0_on - t_bias_on) / tcycle
let seg0_to_seg1_cycles = (t_seg1_on - t_seg0_on) / tcycle
let ready_delay_cycles  = (t_ready_on - t_seg1_on) / tcycle
let tx_to_bias_cycles   = (t_bias_on - t_tx_on) / tcycle

* High range, power-down
meas tran t_ready_off when v(ready)=$&vth fall=1
meas tran t_seg1_off  when v(seg_en1)=$&vth fall=1
meas tran t_seg0_off  when v(seg_en0)=$&vth fall=1
meas tran t_bias_off  when v(bias_en)=$&vth fall=1
let off_ready_to_seg1_cycles = (t_seg1_off - t_ready_off) / tcycle
let off_seg1_to_seg0_cycles  = (t_seg0_off - t_seg1_off) / tcycle
let off_seg0_to_bias_cycles  = (t_bias_off - t_seg0_off) / tcycle

* Codes must hold from half a cycle before bias_en rises until half a
* cycle after it falls, so banks never move with the stage biased.
let from_hi = t_bias_on - tcycle / 2
let to_hi   = t_bias_off + tcycle / 2
meas tran dbank_hi_min min v(match_dhi) from=$&from_hi to=$&to_hi
meas tran pbank_hi_min min v(match_phi) from=$&from_hi to=$&to_hi
let dbank_hi_ok = dbank_hi_min gt 0.5
let pbank_hi_ok = pbank_hi_min gt 0.5
meas tran idle_peak_hi max v(any_on) from=2.0u to=2.1u
let idle_after_hi = idle_peak_hi lt vth

* Low range, power-up
meas tran t_bias_on_lo  when v(bias_en)=$&vth rise=2
meas tran t_seg0_on_lo  when v(seg_en0)=$&vth rise=2
meas tran t_ready_on_lo when v(ready)=$&vth rise=2
let bias_to_seg0_cycles_lo = (t_seg0_on_lo - t_bias_on_lo) / tcycle
let ready_delay_cycles_lo  = (t_ready_on_lo - t_seg0_on_lo) / tcycle

* Low range, power-down
meas tran t_seg0_off_lo when v(seg_en0)=$&vth fall=2
meas tran t_bias_off_lo when v(bias_en)=$&vth fall=2
let off_seg0_to_bias_cycles_lo = (t_bias_off_lo - t_seg0_off_lo) / tcycle

let from_lo = t_bias_on_lo - tcycle / 2
let to_lo   = t_bias_off_lo + tcycle / 2
meas tran dbank_lo_min min v(match_dlo) from=$&from_lo to=$&to_lo
meas tran pbank_lo_min min v(match_plo) from=$&from_lo to=$&to_lo
let dbank_lo_ok = dbank_lo_min gt 0.5
let pbank_lo_ok = pbank_lo_min gt 0.5
meas tran seg1_peak_lo max v(seg_en1) from=2.1u to=3.9u
let range_lo_seg1_stays_off = seg1_peak_lo lt vth
meas tran idle_peak_lo max v(any_on) from=3.8u to=3.9u
let idle_after_lo = idle_peak_lo lt vth

print reset_outputs_low
print tx_to_bias_cycles bias_to_seg0_cycles seg0_to_seg1_cycles ready_delay_cycles
print off_ready_to_seg1_cycles off_seg1_to_seg0_cycles off_seg0_to_bias_cycles
print dbank_hi_ok pbank_hi_ok idle_after_hi
print bias_to_seg0_cycles_lo ready_delay_cycles_lo off_seg0_to_bias_cycles_lo
print dbank_lo_ok pbank_lo_ok range_lo_seg1_stays_off idle_after_lo
.endc

.end
