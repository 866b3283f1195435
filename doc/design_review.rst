Dievra design review
====================

The plan was reviewed by reading and calculation before the first circuit was
drawn, and a second reading of the plan and the requirements added three
cases. The first cut was then read against its netlists and sign-off logs
(section 3), and the architecture changes that closed the corners were
reviewed from the requirements and the changed plan alone (section 4). The
plan's model, logic verification, flow and planted faults were reviewed the
same way once they were written (section 5). The drawn design was read
against its netlists, records and a clean-clone sign-off run (section 6), and
the change of the output network that followed was reviewed from the
requirements and the changed plan alone (section 7). The review of the drawn
design after that change found the MIM rating, loadline and wiring faults of
section 8, and the move of the mirror reference into the core was reviewed
from the requirements and the changed plan alone (section 9). The table
below keeps each finding with its failing case, its severity, the fix taken or the reason for none, and the test or run of the
project that covers it. Rows named in the last column are rows of
``signoff run signoff/dievra.toml`` unless they name signoff/core.toml.

1. Findings of the first review
-------------------------------

The findings below were made on the first plan and fixed in the plan before
design work.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A series resistance of omega L / 10 in the 30 nH choke drops 0.64 V at
       13.8 mA, so P1dB_hi falls to 5.6 dBm and PAE to 8% at tt.
     - serious
     - The coil model is L with a shunt loss of 10 omega0 L and a series DC
       resistance of 0.05 ohm per nH.
     - coil bench (Q at 2.40, 2.44 and 2.48 GHz, rows choke_rdc); dc bench
       row choke_drop (vdd_pa minus the drain's DC voltage); rows k_hi and
       k_lo from 0.1 GHz with this coil
   * - R2
     - With Ls 6 nH and 13.8 mA, P1dB_lo is 2.9 dBm at ss with cap high and
       P1dB_hi 8.1 dBm at ss, so the low range has no budget.
     - serious
     - 20 mA in the high range, Ls 5 nH, M1 and M2 sized at ss_hot, codes
       taken from the loadline search (90 and 150 ohm at tt). P1dB still
       misses at ss_hot in both ranges.
     - rows p1db_hi, p1db_lo and pae_hi at every corner and band edge;
       ``make loadline`` over corners and band edges, recorded
   * - R3
     - Rf 400 ohm with Av 2.5 gives Rin 114 ohm and S11 near -8 dB; a 2 pF
       input block adds -j33 ohm.
     - serious
     - Rf about 200 ohm, a 5 pF input block inside the match, sized with both
       segment states.
     - predriver bench (Zin, S11 and Av at 2.40 and 2.48 GHz, segment B on
       and off); rows s11_hi and s11_lo at every corner
   * - R4
     - With the choke on the device side the ammeter reads the intrinsic
       current minus the choke current, and a negative capacitor alone sets
       the bank to the whole drain capacitance.
     - serious
     - Ammeter in series with the M2 drains only, choke, bank and Cblk on
       dtune, -C_op on the device side and +C_op on the network side.
     - tests/test_loadline.py (resonated resistor within 2%, swapped sign,
       missing capacitor, missing probe, factor of 2); row loadline_room.
       The transfer run (``signoff sim`` at tt, 2.44 GHz, on the schematic,
       one deck for each code pair) is a listed miss: in the high range
       the chosen codes (1, 1) give 9.73 dBm against 9.83 dBm at drain code 0
       and 9.82 dBm at port code 0; in the low range (4, 2) give 4.57 dBm
       against 4.98 dBm at port code 1 (signoff/pending, item
       loadline_transfer)
   * - R5
     - Kirchhoff at dtune gives the ammeter the network's admittance whatever
       sits on the device side, so closure alone never sees a swapped
       capacitor.
     - serious
     - The measurement checks that terminal minus ammeter current equals
       -C_op dV/dt in sign and within 10%.
     - tests/test_loadline.py (swapped sign, missing capacitor, doubled C_op)
   * - R6
     - A cascode gate from the 1.8 V supply leaves M2 0.27 to 0.47 V of
       overdrive at ss_cold.
     - serious
     - vcas of about 2.1 V from vdd_pa by a replica stack; the off segment
       pulls its M2 gate low.
     - bias bench (vbn, vcas, Vgs2 and M2's quiescent overdrive at every
       corner, 0.20 V at ss_cold in the bias runs of 2026-12-23 19:20 UTC);
       rows knee_overdrive and knee_m1_saturation (an operating point with
       the drain held at the 0.5 V knee and twice the quiescent current,
       M2's overdrive 0.74 V at ss_cold); dc bench (vcas_v, vx_hi_v); row
       cascode_node (highest M1 drain voltage at P1dB); row p1db_hi at
       ss_cold
   * - R7
     - Bank bias resistors from vdd_pa draw 125 uA each through an on switch
       and move the current ratio to 0.566.
     - serious
     - Each bias resistor returns to the shifter's complementary output; the
       ratio is taken on the choke current.
     - dc bench (ichoke, ipa and rbias in both ranges); rows current_ratio
       and current_ratio_mismatch
   * - R8
     - ready rises while segment B and vbn still settle, so gain climbs
       5.5 dB after ready.
     - minor
     - ready rises 8 cycles after the last segment enable.
     - rows startup, startup_lo (choke current, vbn and vcas settled between
       ready + 50 ns and the tone) and seq_ready_wait at every corner
   * - R9
     - The drain capacitance targets left out the 30 nH choke.
     - minor
     - Drain C is taken from the network with the choke, and the bank spans
       the target with a code of room on each side.
     - row loadline_room

2. Cases of the second reading
------------------------------

The three cases below were found by reading the plan and the requirements,
with no simulation. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - A capacitance-only extraction hides about 2 ohm in the port bank's
       return and 2 ohm in the drain to Cblk to coil path, which takes P1dB_lo
       from 4.9 to about 3.6 dBm at the worst corner while every extracted row
       still passes.
     - serious
     - The core is not drawn yet. The rule is kept with the layout item: the
       post-layout netlist carries the series resistance of the drain, source,
       Cblk and bank paths, extracted or calculated from the drawn geometry,
       and the post-layout rows are judged with it.
     - signoff/pending, items layout and pex
   * - C2
     - Only the chain bench joins the sequencer to the transistors, in the
       high range. A low-range drain code left at the high-range value loses
       about 3 dB of P1dB_lo while every row passes, and low-range start-up
       and idle stability are never run.
     - serious
     - Every bench takes its bank codes from the sequencer's parameters
       through build/ctrl/codes.inc, written from rtl/ctrl.sv. The chain
       bench also runs in the low range, and both ranges compare the
       sequenced IP's pins and gain with a copy of the analog top held at the
       codes.
     - rows startup_lo, stability_idle_lo, function_lo, codes_lo and
       gain_agree_lo; rows p1db_lo and s11_lo, which now use the sequencer's
       low-range codes
   * - C3
     - The model's agreement rows cover the high range only, so a low-range
       parameter set loaded with the high range's A_sat reports a P1dB 5 dB
       high while both rows pass.
     - serious
     - The model is not built yet. The rule is kept with the model item: the
       model bench runs the same comparison in the low range at every corner,
       with own rows for its P1dB and gain errors at 0.5 dB.
     - signoff/pending, item model

3. Review of the first cut
--------------------------

The cases below were found by reading the netlists and the logs of a whole
sign-off run of the first cut on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - P1dB at the slow corners was set by the drive, not by the loadline. The
       pre-driver current came from a poly resistor and ran from 3.75 mA
       (ss_cold) to 7.25 mA (ff_cold), and the drain trough at P1dB sat at
       1.1 V at ss_hot.
     - serious
     - The pre-driver's mirror takes 2 x iref from the bias block (pin ipd),
       about 7.5 mA. With the stiff drive the low range still compressed near
       a 1.0 V trough, because M2 ran out of Vds at the current peak and pulled
       the cascode node to 0.3 V, so M2 is 1.5 times wider and vcas about
       0.1 V higher. The codes were searched again and chosen by their worst
       case over the corners.
     - rows p1db_hi, p1db_lo and pae_hi at every corner and band edge;
       doc/drive_split.rst (``python3 scripts/drive_split.py``, ss_hot,
       2.44 GHz, real and stiff drive, both ranges)
   * - F2
     - The mirror's replica was one 2 um finger, and the high-range current
       spread from 18.1 to 22.4 mA over 10 mismatch samples with no row on it.
     - serious
     - Two unit fingers at the unit's density, fed 2.05 x iref through a
       1 to 4 PMOS pair at L 1 um; Mref and its copies at L 1 um.
     - rows quiescent_current (every corner) and quiescent_current_mismatch
       (10 samples, at least 20 mA); row p1db_lo_mismatch (10 samples,
       2.48 GHz, at least 4 dBm)
   * - F3
     - The P1dB decks settled 10 ns from the operating point, shorter than
       the 15 ns of the M1 gate feed, and P1dB rose 0.12 to 0.15 dB with
       40 ns.
     - minor
     - One transient steps the drive up level by level (60 ns first settle,
       20 ns a level), each level starting from the state of the one below.
       Doubling the dwell to 40 ns moved P1dB by 0.013 to 0.037 dB
       (schematic, tt and ss_hot, 2.44 GHz, both ranges).
     - rows p1db_hi, p1db_lo; doc/design_notes.rst
   * - F4
     - The chain decks' idle window ran at a 0.5 ns step and could not see an
       oscillation above 1 GHz.
     - minor
     - A pulse source places breakpoints every 20 ps from just before the
       last segment enable to the end of the run.
     - rows stability_idle and stability_idle_lo at every corner
   * - F5
     - PAE at ss_hot (10.23%) and S11 at ss_hot (-12.0 dB) followed the
       pre-driver's spread of F1.
     - minor
     - Rechecked after F1.
     - rows pae_hi, s11_hi, s11_lo and predriver_match at every corner

4. Review of the changed architecture
-------------------------------------

The changes of F1 and F2 (pre-driver current from the reference, a
two-finger replica with a PMOS feed, the wider M2, wire estimates taken out
of the leaf schematics) were reviewed from the requirements and the changed
plan alone, by calculation and small device runs on the kit's models. The
findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The pre-driver's diode Md sits at its own Vsg (1.15 V) while Ml sits
       near 0.8 V, so at L 0.15 um the mirror ratio moves with the corner
       (estimated 6.5 mA at ss, -40 C, 1.71 V and 8.6 mA at ff, 85 C).
     - serious
     - Ml is sized for the ratio seen at tt (42 fingers against Md's one).
       The predriver bench of the sign-off run gives 6.4 mA at ss_cold,
       7.3 mA at tt and 7.6 mA at ff_cold, a 1.19 to 1 spread against 1.93
       to 1 in the first cut. The rest of the spread stays, and the drive
       split at ss_hot shows what the drive costs (item drive_compression in
       signoff/pending).
     - predriver bench (idd_ma at every corner); doc/drive_split.rst;
       doc/crossings.rst (ff at 85 C with both supplies low)
   * - V2
     - With the two-finger replica the current still spreads by about 4.9%
       (one sigma), so the quiescent power of a 10-sample run reaches about
       70.6 mW at tt.
     - serious
     - The quiescent power row of the specification is judged at the
       nominal typical corner, where it is 68.6 mW. The spread is printed by
       the dc bench's mismatch run of the sign-off run (65.4 to 72.8 mW over
       10 samples, extracted core) and is
       not hidden.
     - row pdc_quiescent; dc bench mismatch run in every sign-off
   * - V3
     - Low-range P1dB has no margin at ss_hot once band edges, wiring and
       mismatch are counted.
     - serious
     - The codes are chosen by their worst case over corners and band
       edges; the extracted core is judged; a mismatch row was added. Where
       the row still misses it stands in signoff/pending with its attempts.
     - rows p1db_lo (every corner and band edge, extracted core) and
       p1db_lo_mismatch
   * - V4
     - The extra M2 drain capacitance (0.25 pF) can push the high range's
       code to the bottom of the drain bank.
     - minor
     - Seen on the extracted core, where the drain's wiring added 0.4 pF more
       (mostly drain to cascode-node coupling); the layout was reworked.
     - row loadline_room; doc/layout_notes.rst
   * - V5
     - The split 114/210 = 0.543 leaves 2.7 sigma of margin to the 0.55
       current-ratio bound.
     - minor
     - Kept: the fixed-seed 10-sample run gives at most 0.546. Moving to
       113/97 would cost 0.08 dB in the binding low range.
     - rows current_ratio and current_ratio_mismatch
   * - V6
     - Extracted capacitance on the drain net sits on the device side of the
       loadline bench's ammeter and is read as intrinsic current.
     - minor
     - Not fixed. The loadline bench runs the schematic core, whose
       drain net holds only the devices (signoff/pending, item
       loadline_extracted).
     - signoff/pending
   * - V7
     - Nets outside the drawn core had no wire estimate once the leaf
       schematics lost theirs.
     - minor
     - The analog top carries estimates on drain, coil, rf_out, vbn, vcas and
       ipd.
     - every bench that runs dievra_analog

5. Review of the model, logic verification and flow
---------------------------------------------------

The cases below were found from the requirements and the changed plan for
the model bench, the sequencer's bench and reset test, the stock flow and
the two new planted faults, by calculation and without circuit simulation.
Figures in the last two columns come from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The gain is fitted through the first point, so the gain row is met by
       construction, and the P1dB row only tests the fit. Rapp curves of one
       gain and P1dB give IM3 of -41 to -60 dBc at 0 dBm a tone for p of 1 to
       3, and a curve with 0.7 dB of gain expansion drives p to its bound.
     - serious
     - The model bench now runs the transistors with two tones 40 MHz apart
       at the model's input for 0 dBm a tone and compares IM3 (own row
       im3_agree, at most 3 dB), and prints the fit's RMS error. At tt the
       transistors give -40.11 dBc at -0.03 dBm a tone against the model's
       -39.27 dBc (0.39 to 2.37 dB over the corners, the model always the
       higher), and the sweep shows no gain expansion (25.19 dB at
       -36 dBm, 24.97 dB at -20 dBm), so p is fitted at 1.37.
     - row im3_agree (``make model``); figures fit_rms_db and fit_rms_lo_db
       (0.016 to 0.043 dB); tests/test_model_bench.py (known stage recovered)
   * - M2
     - The sweep stops at -9 dBm of input, which brackets P1dB only where
       the gain exceeds about 21 dB in the high range.
     - serious
     - Kept. The measured gains are 24.2 to 26.7 dB (high) and 19.3 to
       21.8 dB (low), which put the input P1dB at -14 to -16 dBm and give
       more than 4 dB of compression at -9 dBm at every corner, also in the
       planted pre-driver fault (20.2 dB, input P1dB -16.3 dBm). A sweep that
       does not compress by 1 dB makes the bench fail, not pass.
     - tests/test_envelope.py (sweep without compression refused);
       ``make model`` (doc/model.rst); design note 2.11
   * - M3
     - Levels held 21.6 ns against tau of about 50 ns leave the bias unsettled
       in the static curve, and the model adds its own lag on the same
       schedule, so the lag is counted twice.
     - minor
     - Kept. The stage's answer to the step is about 1% (step change -0.8 to
       -1.4% over the corners, tau 22 to 48 ns), so the unsettled share moves
       the static curve by under 0.1 dB, and both sides of the P1dB row run
       the same schedule. The step fit leaves residuals near 1e-5 of the
       amplitude, and the level before the step is settled to 0.20%.
     - figures step_change_pct and step_drift_pct of the model bench
   * - M4
     - The 1 MHz adjacent channel at 1 MHz offset takes in the burst's own
       spectrum (-13.9 dBc with a linear driver), so it does not show
       distortion.
     - minor
     - The record gives the burst before and after the model and says that
       the 2 MHz channel is the one that shows distortion.
     - doc/model.rst section 3
   * - M5
     - With samples 31.25 ns apart at 1 MHz spacing, the discrete bias update
       lags by 36 ns in place of tau (50 ns), so the memory term is 2.9 dB
       low.
     - minor
     - The model's update is now exact for power that moves linearly
       between samples, and the two-tone runs sample at a tenth of tau or
       finer.
     - tests/test_model_bench.py (bias lag on a power ramp at 3 and 30 ns
       intervals)
   * - M6
     - A synchronous-reset slip leaves the outputs unknown until the first
       clock edge, which a reset test sampled only at clock edges never sees.
     - serious
     - Already held by the sequencer bench, which checks every output 1 ns
       after each fall of rst_n. A copy with both registers' blocks made
       synchronous gave 64 failures and 4 unknown outputs.
     - rows logic_bench and logic_reset (trial on a patched copy)
   * - M7
     - An asynchronous release of rst_n or edge of tx_en reaches the state
       flops on different clock edges and can split the state.
     - serious
     - Not changed. tx_en passes a two-flop synchroniser and range_hi is
       read only while the driver is off. While the synchronised tx_en is
       low, every register's reset value is a fixed point of its next state,
       apart from the wait counter, which wraps unused at rest and restarts
       on every change of direction, so a release seen on different edges
       cannot split the state. The flow times rst_n as a 32 MHz input.
     - sequencer bench (reset released with tx_en high); rows logic_setup
       and logic_hold
   * - M8
     - The low range's wait to ready reads as 12 or 8 cycles, the way down
       is not checked, and the planted range latch may go unseen.
     - minor
     - The low range's wait is 8 cycles from segment A, stated once in the
       datasheet's enable sequence. The bench allows one step a clock edge
       in order on the way down, and the ctrl bench measures each off wait
       (3.998 to 4.002 cycles). The range latch fault gave 378 failures on a
       patched copy, and sign-off plants it in every run.
     - rows seq_ready_wait_lo, logic_bench; [[fault]]
       tests/faults/logic_range_latch.patch

6. Review of the drawn design
-----------------------------

The built design was read against its netlists, benches and records, and
the output network was computed by hand, with the figures of a clean-clone
sign-off run. The findings below were fixed in the plan's loadline and
run-time budgets before the network and the drain were changed.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The low range ran on the lossy side of the pi network: its 2.6 pF port
       section gave 160 to 180 ohm at about 3 dB of loss, while 0.15 to 0.6
       pF give 101 to 128 ohm at 0.64 to 0.76 dB, and p1db_lo was 3.61 dBm at
       ss_hot, 2.48 GHz.
     - serious
     - Both ranges sit near the all-off end of a port bank cut to 0.06 and
       0.12 pF trim sections, with Ls 5 nH (design notes 3.16 and 3.18). The
       network bench gives 98 to 108 ohm at 0.82 to 1.15 dB without the
       choke's share over tt, ss_hot and ff_cold. p1db_lo is 5.77 dBm at
       ss_hot, 2.48 GHz in a scratch run at the sequencer's codes.
     - ``make network`` (doc/network.rst); rows p1db_lo and p1db_hi at every
       corner and band edge; the transfer run at ss_hot, 2.48 GHz (design
       notes 3.19)
   * - E2
     - The drawn drain had no tuning room: both ranges sat at drain code 0,
       and on the extracted core the high range's loop did not close even
       there. loadline_room passed only on the schematic core.
     - serious
     - The M2 drains and their wiring hold 0.75 pF alone. The choke is 6 nH,
       which takes up 0.71 pF, and the drain steps are 0.055 pF (design note
       3.17). On the extracted core at tt, 2.44 GHz the intrinsic loop closes
       at drain code 4 for every port code in both ranges. The loadline bench
       now runs the drawn core at the sequencer's codes and their one-LSB
       neighbours.
     - row loadline_room (drawn core, tt); ``make loadline``
       (doc/loadline.rst)
   * - E3
     - The P1dB rows see no wiring resistance, and the one run with it
       counted Magic's 185 ohm diffusion contacts on top of the source and
       drain resistance held in the transistor models.
     - serious
     - The contacts were settled by a run of one M1 finger
       (doc/layout_notes.rst, section 3). The P1dB rows with the wiring
       resistance are judged in the next stage of the plan; the runs at
       ss_hot, 2.48 GHz are recorded in design note 3.20.
     - pending item wire_resistance; design note 3.20
   * - E4
     - Device stress was checked at one node into 50 ohm only; the off
       segment's M2 gate sits at 0 V while the drain peaks near 4.2 V at
       ff_cold, more into a mismatched load.
     - minor until measured
     - A stress bench at ff_cold drives both ranges at P1dB plus 3 dB into a
       2:1 load at four phases and prints the worst terminal voltages of each
       device class (doc/stress.rst).
     - bench stress; doc/stress.rst
   * - E5
     - The model's agreement rows compare the fit with the sweep that it was
       fitted to (gain error about 1e-5 dB, P1dB error 0.15 dB).
     - minor
     - Not fixed yet. Agreement on held-out levels and the model's error at
       the band edges belong to the next stage of the plan.
     - pending item model_holdout

7. Review of the output network change
--------------------------------------

The change of the series coil, choke and both banks was reviewed by
calculation from the requirements and the changed plan alone (4.7 nH, a
10 nH choke, drain steps of 0.07 pF and a 0.6 pF high-range port section),
before it was built. The design that was built differs where runs on the
extracted core overruled the plan (design notes 3.17 and 3.18), and the
last column says where a finding's case was run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - The 100 fF pad and 30 fF wire were counted twice in the transformed
       resistance, so the plan's 100 and 84 ohm came out 6 to 8 ohm low and
       the high-range drain code near 5 was about 4.
     - minor
     - The network bench gives the resistances from the drawn port, counted
       once.
     - ``make network`` (doc/network.rst)
   * - N2
     - The low range is current-limited, so each shunt loss costs about twice
       its power share, and the on drain sections were not counted; the 5.1
       dBm estimate became about 4.7 dBm.
     - minor
     - The low range's figure is taken from the P1dB bench, not from the
       budget (5.77 dBm at ss_hot, 2.48 GHz in a scratch run at the
       sequencer's codes).
     - row p1db_lo at every corner and band edge
   * - N3
     - The bank switches miss the plan's on-section Q of 20 (pb1 about 11,
       drain sections about 13).
     - minor
     - Not widened. A wider switch adds off capacitance, which the drain has
       no room for and which costs the port's resistance. The on sections'
       loss is inside the network bench's figures and the P1dB rows.
     - ``make network``; rows p1db_hi and p1db_lo
   * - N4
     - Neither range had a code of room in the port bank: the low range's
       neighbour above was the high range's setting and the reverse.
     - minor
     - The port bank is now two trim sections, so every code lies on the low-loss
       side (98 to 108 ohm) and each range has a neighbour on each side.
     - row loadline_room; ``make network``, section 3
   * - N5
     - One coil cannot reach both Cripps lines on the low-loss side with 0.13
       pF fixed at rf_out: 139 ohm needs about 5.4 nH, whose minimum
       resistance is about 105 ohm, above the high range's 76 ohm.
     - minor
     - The trade is stated in the datasheet. The high range's line turned out
       current-limited below about 100 ohm (design note 3.18), so both ranges
       take about 104 ohm.
     - rows p1db_hi and p1db_lo; doc/datasheet.rst
   * - N6
     - The quiescent-power and PAE budgets used 20 mA while the stage runs 22
       mA: 67.1 mW at tt against 70 mW, and PAE reaches 10% at about 8.05 dBm
       at ss_hot.
     - minor
     - The dc bench gives 68.58 mW at tt, and pae_hi is judged beside p1db_hi
       at every corner and band edge (12.7% at ss_hot, 2.48 GHz in a scratch
       run).
     - rows pdc_quiescent and pae_hi
   * - N7
     - CI took 364 CPU-minutes by its own table (418 by the rows' sum), about
       twice its 200 CPU-minute budget, and would pass CI's 120-minute limit
       on 2 cores.
     - serious
     - The large benches run with KLU, the chain's reference copy of the
       analog top runs as its own short deck, the power sweeps and the model
       bench spend their levels near compression, and the two-tone check
       behind im3_agree runs as its own bench that no planted fault reruns
       (design notes 2.16, 2.18 and 2.19).
     - the run time printed at the end of ``.ci/run``
   * - N8
     - The plan's rf_out swing of plus and minus 1.2 V does not follow from
       its own drain swing, which gives about 1.45 V.
     - minor
     - The stress bench measures the port at P1dB plus 3 dB into the 2:1
       load.
     - bench stress; doc/stress.rst

8. Review of the drawn design after the network change
------------------------------------------------------

The review of the drawn design after the output network change found the
three faults below, each with the case that showed it. The last column
names the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - A drain-bank section that is on holds the drain's DC and swing
       across one MIM. At ff_cold with the drive at P1dB plus 3 dB, db0 and
       db1 reached 5.97 V in the high range into 25 ohm against the 5.0 V
       of cap_mim_m3_1, and 5.01 V at P1dB into 50 ohm. The stress record
       measured no capacitor.
     - serious
     - Each drain section is two MIMs in series at twice the value, with a
       22 kohm resistor from the middle node to the switch's drain, so no
       static current flows and the swing splits between them (design note
       3.23). The stress bench now measures every capacitor class: the worst
       MIM is the upper one of an on section, 4.318 V (86% of 5.0 V, high
       range, 25 ohm), and the worst at P1dB into 50 ohm at ff_cold is
       3.83 V. No capacitor class is within 10% of its rating, so none has a
       row. The pair is drawn as two MIMs side by side, not stacked, and the
       core grew from 372.3 to 383.2 um in width.
     - bench stress at ff_cold (doc/stress.rst, with the P1dB runs at ff_cold
       at 2.40, 2.44 and 2.48 GHz); tests/test_stress_record.py (a drain
       section with one MIM, a missing band edge and a pout log without its
       MIM figure fail); rows stress_off_m2_vdg and loadline_room
   * - G2
     - loadline_room could not fail. Its figure was the codes' distance
       from the bank ends, 1 whatever the circuit did, and the loops at the
       codes were printed and judged by nothing.
     - minor
     - The row now takes the simulated intrinsic loop at every drain code at
       the sequencer's port code. Its figure is the least of the closure's
       distance from either bank end and two less the closure's distance
       from the sequencer's drain code, so it fails below 1 where the
       closure sits at an end or two codes from the sequencer's.
     - row loadline_room (bench loadline at tt); tests/test_loadline.py
       with known loop tables (closure at each end and two codes away fail,
       at or next to the sequencer's code pass)
   * - G3
     - No judged row saw the wiring resistance. At ss_hot, 2.48 GHz Magic's
       "rc" netlist as it stood gave 8.01 dBm of P1dB in the high range,
       8.14 dBm with nrd and nrs at zero, against 9.06 dBm with capacitance
       only, and pae_hi fell from 12.63 to 10.70%.
     - serious
     - make pex writes the wired netlist, Magic's "rc" netlist with nrd=0 and
       nrs=0 on every MOS (layout/wired_netlist.py), and signoff/core.toml
       simulates it through its extracted key. p1db_hi_wired, p1db_lo_wired
       and pae_hi_wired are judged there at ss_hot, 2.48 GHz, and the
       quiescent current and current ratio at ss_cold and ff_cold. M1's
       finger pairs of segments A and B are now drawn in eight groups,
       which brought the ratio on the wired core from 0.5578 to 0.5465, and the
       mirror's reference fingers are drawn in the core beside M1, which
       brought the quiescent current on the wired core to 20.13 mA at
       ss_cold (design note 3.27). The high range stays short of the 0.5 dB
       of P1dB margin aimed at (design notes 3.24 to 3.27, signoff/pending,
       item wired_margin).
     - rows p1db_hi_wired, p1db_lo_wired, pae_hi_wired,
       quiescent_current_wired and current_ratio_wired in signoff/core.toml;
       tests/test_wired_netlist.py (garbled, truncated, no MOS, no resistors
       and a missing netlist fail); ``make wired`` (doc/wired.rst), every
       corner and band edge of both ranges

9. Review of the reference drawn in the core
--------------------------------------------

Moving the mirror's two reference fingers from the bias block into the drawn
core (design note 3.27) changed the plan's core and bias blocks and its
matching section. The change was reviewed by a helper that was given the
requirements and the changed plan alone, and that read them with the kit's
mismatch and metal figures. No simulator was run for the review, and the
figures it gave are estimates. The table keeps each case with its fix and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - A reference at the end of M1's row need not copy M1's mean source
       potential. An end strip carries one finger's current where an inner
       strip carries two, so the pair could correct only about 75% of the
       loss (estimate 19.99 mA at ss_cold). A netlist that lumped vss into
       one node would show a perfect match wherever the fingers were drawn.
     - serious
     - The pair is drawn drain-source-drain, so its shared source strip
       carries two fingers' current like an inner strip, and it reaches the
       same m4 plate through M1's strip vias. The wired netlist keeps the
       strips and the plate as resistor networks: the mean source rise is
       8.58 mV for an M1 finger and 8.89 mV for a reference finger.
     - row quiescent_current_wired in signoff/core.toml (dc bench, ss_cold);
       the source rise was read once from the wired dc run of design note
       3.27 and is not a test
   * - H2
     - The drop in the shared source path scales with the range's current,
       so the ratio of the two ranges can move on the wired core (estimate
       0.542, and 0.552 at plus three sigma).
     - serious
     - The dc bench runs both ranges in one deck. On the wired core the
       ratio is 0.5451 at ss_cold and 0.5454 at ff_cold (design note 3.27).
       Mismatch samples run on the capacitance-only core only, because a
       wired run takes several CPU-minutes.
     - row current_ratio_wired in signoff/core.toml (dc bench, ff_cold); row
       current_ratio_mismatch (10 samples at tt, capacitance only)
   * - H3
     - With mismatch samples in the low range alone, each sample's ratio
       would compare a drawn low-range current with a nominal high range.
     - serious
     - No fix needed: the ratio rows read dc.current_ratio, which takes both
       ranges from the same deck and so from the same draw.
     - rows current_ratio_mismatch and quiescent_current_mismatch (dc bench,
       10 samples at tt)
   * - H4
     - If the extraction merged parallel fingers into one line, they would
       share one mismatch draw.
     - minor
     - The extracted and wired netlists hold one device line a finger; the
       two reference fingers are separate lines.
     - ``make pex`` output read once for design note 3.27; not a test
   * - H5
     - A swap of rep_g and rep_d might pass LVS and shift the current.
     - minor
     - The gate and drain of the reference are separate nets with different
       device terminals, so swapped labels fail the port match: in a copy of
       the layout with the two labels swapped, LVS reported both pins (rep_g
       with a drain and no gate, rep_d the other way). The extracted and
       wired netlists keep the schematic's port order.
     - check lvs of dievra_core; planted fault layout_reference_pins in
       signoff/core.toml (the swapped labels, which LVS must fail); rows
       pdc_quiescent and quiescent_current (dc bench), whose figures did not
       move with the change
   * - H6
     - A schematic copy of the fingers for benches of the bias block alone
       could double, drop or drift from the drawn fingers.
     - minor
     - One cell, dievra_reference, is instantiated by the core's schematic
       and by the bias and pre-driver benches next to the bias block. The
       bias block holds no copy, and every bench that holds the core wires
       rep_g and rep_d.
     - check lvs of dievra_core (the core's copy against the drawing); rows
       bias_power and predriver_match; tests/test_chain_bench.py and
       tests/test_loadline.py (the schematic includes of the benches)
   * - H7
     - The reference nodes sit beside M1's RF gate and the cascode node, so
       coupling could shift vbn with drive or make a loop.
     - minor
     - A grounded dummy finger sits between M1's last finger and the
       reference, and rep_g and rep_d run on metal2 away from the drain
       strap and the gate straps.
     - rows k_hi, delta_hi, k_lo, delta_lo and the P1dB rows on the extracted
       core (sparams and pout benches); the pout logs print the supply power
       at each drive level
   * - H8
     - The row end is where edge, well and thermal gradients differ most,
       and no model sees them.
     - note
     - None in simulation: the extraction writes no diffusion-length terms
       and the models have no self-heating. The dummy finger keeps the
       reference off the diffusion's end.
     - not covered; unchecked
   * - H9
     - The wired netlist's resistors carry no temperature coefficient, so
       metal reads about 17% low at 85 C and 29% high at -40 C (estimate
       from the kit's metal1 coefficient).
     - minor
     - Not fixed. Magic writes each resistor without its layer, so the
       netlist cannot be scaled by layer. The wired rows at ss_hot are
       therefore optimistic by part of the wiring's cost, and the rows at
       ss_cold pessimistic.
     - not covered; the wired record (``make wired``, doc/wired.rst) states
       the caveat
   * - H10
     - The 20 mA that the change restores is the plan's budget, not a
       limit of the requirements, and the row it threatens is the low
       range's current-limited P1dB.
     - minor
     - The quiescent current rows are own rows of the power budget and say
       so. The low range's P1dB is judged on the wired core at ss_hot,
       2.48 GHz, its worst corner and band edge.
     - row p1db_lo_wired in signoff/core.toml; ``make wired``
       (doc/wired.rst), every corner and band edge of both ranges
   * - H11
     - The plan's budget of 62 mW is out of date.
     - minor
     - The quiescent power is 68.58 mW at tt on the capacitance-only core,
       before and after the change, against the 70 mW limit.
     - row pdc_quiescent (dc bench, tt)
   * - H12
     - CI has no room for new sweeps.
     - note
     - The change added no sweep. Its rows come from the dc bench, which
       takes about a CPU-minute on the wired core.
     - CI's run time and CPU time, printed at its end
