Dievra design review
====================

The plan was reviewed by reading and calculation before the first circuit was
drawn, and a second reading of the plan and the requirements added three
cases. The table below keeps each finding with its failing case, its
severity, the fix taken or the reason for none, and the test or run of the
project that covers it. Rows named in the last column are rows of
``signoff run signoff/dievra.toml``.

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
       corner, 0.28 V at ss_cold); dc bench (vcas_v,
       vx_hi_v); row cascode_node (highest M1 drain voltage at P1dB); row
       p1db_hi at ss_cold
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
