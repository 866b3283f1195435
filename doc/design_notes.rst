Dievra design notes
===================

Each note records a design failure met while building Dievra, with its cause
and its fix. Sections 1 and 2 cover the first cut and section 3 the closing of
the corners and the drawn core. Figures come from ``signoff sim`` runs at tt on
the schematic, with ``signoff/dievra.toml`` or with a scratch configuration
that lists the same cells, unless a note says otherwise.

1. Circuit
----------

1.1 Segment feed switch wired with its pins swapped
   The first output-stage run gave -62 dB of gain and 1.5 nA of vdd_pa
   current. An operating-point probe showed M1's gate at 0 V. The feed switch
   Sn had vbn on its drain and vbn_sw on its gate, so no bias reached the gate.
   The pins were put in drain, gate, source order.

1.2 Too much fixed capacitance on the drain
   With the first bank sizes, the best P1dB of both ranges sat at drain code 0,
   and the loadline search found the least loop at code 0 in the high range.
   Two estimates were too large. Junction areas counted a full drain strip for
   every finger, where a strip is shared by two fingers, and the 20 pF Cblk put
   a 0.4 pF bottom-plate estimate on the drain side. Junctions now follow the
   shared-diffusion count, one drain strip for every two fingers, and Cblk is
   10 pF (6.5 ohm at 2.44 GHz). C_op fell from 588 to 448 fF.

1.3 A smaller series coil left the high-range line without a code below it
   Ls of 4.5 nH was tried to lower the high-range resistance toward the
   cascode's knee. In P1dB sweeps over the bank codes (scratch configuration
   with an ideal gain block in place of the pre-driver, 2.44 GHz) the high
   range still did best at drain code 0. A lossy pi calculation (Q 10 coils,
   Cblk 10 pF, no simulation) showed why: at 4.5 nH the transformed R against
   port capacitance has a broad minimum of 74 to 86 ohm, so no port code lies
   on either side of the line. Ls went back to 5 nH, whose minimum of about
   91 ohm lies near 1.0 to 1.2 pF. The port bank was resized (0.54 pF and
   2.6 pF sections) so that the high-range code lies on that flat part with one
   code on each side.

1.4 The low range could not reach its loadline
   With the first port bank (2.5 pF low-range section), the loadline search
   reached only 126 to 132 ohm at the top port code in the low range (scratch
   configuration with a stand-in bias block). The low-range section was raised
   to 2.6 pF, with its switch widened so that its off capacitance stays a
   quarter of the MIM. The search now finds 150 ohm at port code 2, the code
   nearest the 157 ohm target at tt, with code 3 above it.

1.5 Pre-driver gain with a resistor load
   In the pre-driver bench, a 150 ohm load resistor gave 5.4 dB of voltage
   gain, because its value is fixed by the DC drop while the 0.7 pF of
   segment gates takes the rest. The
   load is a PMOS current source, so the output is loaded by Rf and the gates
   alone. The stage needs about 59 mS (240 um) for 9.2 dB, more than the 35 to
   45 mS first planned.

1.6 Bias replica at the wrong drain voltage
   A plain diode replica sits at Vds = vbn (0.93 V) while M1 sits near 0.79 V,
   which ran the segments about 5% low. A 1.6 kohm poly resistor in the
   replica's drain drops the difference.

1.7 Bias with no operating point
   A 0 ohm resistor between iref and vbn made gmin and source stepping fail,
   and the transient operating point then ran without end. A 1 kohm poly
   resistor replaced it. The hung run held a ``signoff sim`` job of the dc
   bench for 14 minutes before it was ended.

1.8 P1dB lost in the pre-driver
   With the stage driven from an ideal gain block in a scratch run (drain code
   1, port code 1, 2.44 GHz, tt), P1dB in the high range was 10.85 dBm. With
   the real pre-driver it is 9.73 dBm at the same codes, so the pre-driver
   compresses first. The row is met at tt and the stretch row of 10 dBm is not.
   The pre-driver's headroom is the first place to look when the corners are
   closed.

1.9 Loadline codes and the best P1dB disagree
   The transfer run at tt and 2.44 GHz drove the stage at the chosen codes and
   at each neighbour one LSB away. In the high range the chosen codes (drain
   1, port 1) give 9.73 dBm, and drain code 0 or port code 0 give 0.1 dB more.
   In the low range the chosen codes (4, 2) give 4.57 dBm, and port code 1,
   whose 92 ohm line lies well below the Cripps line, gives 4.98 dBm because
   its network loses 1.5 dB less. The loadline fixes the codes as the
   specification requires, and the difference stays a listed miss.

1.10 vcas and the M1 gate feed settled after ready
   The whole-IP run at ss_hot found the choke current still rising by 2.6%
   between 50 ns after ready and the tone, in both ranges. Two feeds were
   slow. Each segment's enable shares its 4 pF M2 gate cap with vcas, which
   recovered through 11 kohm, and the 2 um feed switch Sn added several kohm to
   the 5 kohm gate resistor at ss_hot. vcas is now fed through about 3 kohm
   into a stack sized for 130 uA (0.42 mW for the bias block at tt), and Sn is
   20 um. The current then moves by 0.14% in the same window.

1.11 Knee voltage of the loadline target
   The search first aimed the line at a knee of 0.5 V, the plan's Vmin. The
   drain trough at P1dB in the high range is 0.87 to 0.92 V at tt, because the
   cascode's M2 enters triode near 0.75 V at 40 mA. With the 0.5 V knee the
   high range's target of 100 ohm lay above every code's line, and the search
   picked port code 0. The bench now aims at a knee of 0.8 V.

1.12 Pre-driver gain at ss_hot
   In the sign-off run the pre-driver bench gives 7.80 dB of voltage gain at
   ss_hot against the 8 dB planned, because the stage current falls to 4.7 mA
   with Rb 14% high and vdd at 1.71 V (3.8 mA at ss_cold). The overall gain
   rows are met there (23.9 dB). Taking the
   load mirror's reference from the bias block would hold the current, and is
   left for the corner work.

2. Benches and logic
--------------------

2.1 Figures lost between analyses
   In the sparams and dc decks, vectors computed after one analysis belong to
   that analysis's plot and are not visible after the next one, so the printed
   figures were empty. Each figure is now printed, or kept in a variable,
   before the next analysis starts.

2.2 Comparisons read as redirections
   In the chain and sequencer decks, ``<`` and ``>`` inside ``let`` are taken by
   ngspice's control language as output redirection. The decks use ``lt`` and
   ``gt``.

2.3 Drain capacitance from the device table
   ``@m...[cdd]`` gives only the intrinsic term of M2 (-0.2 fF against 233 fF
   measured for segment A). The loadline bench takes C_op from a small-signal
   run at the operating point, as Im(-i/v)/omega at the core's drain pin.

2.4 Sequencer waits came out short in transistor runs
   With a 0.5 ns step under Gear integration, or with a 2 ns step, the counter
   flops lost states and the waits came out as 6 in place of 16 cycles. The
   kit's cells carry no wiring or junction capacitance, so their inner nodes
   switch with almost no charge. Benches that run dievra_ctrl use trapezoidal
   integration with a step of 0.5 ns or less.

2.5 Hold margin of the sequencer's flops
   Fed from the clock pin with a 1 ns edge, the flops took new data about
   0.2 ns after the master latch closed at tt. Synthesis inserts one clock
   buffer (sky130_fd_sc_hd__clkbuf_4) on clk.

2.6 Width bins outside signoff
   ngspice run directly, without signoff's start-up file that sets
   ``ngbehavior=hsa``, picks the model width bin by total W, so a single 2 um
   finger ran 15% away from a finger of the wide M1. Direct runs need the same
   start-up file.

2.7 Sequencer states lost at ff_cold
   In the whole-IP run of the low range at ff_cold, ready rose 8 cycles early,
   and in the sequencer bench every flop went to 1 at once after the low range
   had powered down. All 16 flops share one buffered clock, so skew was ruled
   out. The kit's plain cell netlists carry no junction areas and no inner
   capacitance, and a wire-load estimate on the nets alone made the waits
   shorter still (11 in place of 16 cycles). With the cells taken from the
   kit's layout, extracted with capacitance, every wait and code came out
   right at ff_cold. The configuration lists the cells so, and the generated
   netlist keeps its wire-load estimate of 1 fF plus 1 fF for every pin on a
   net.

2.8 Figures refused by the sign-off command
   The idle peaks print in mV and are below 1 uV at tt, so signoff took them
   for a missing unit prefix and did not judge the rows. The chain benches
   list idle_mv in as_printed. The coil bench uses no supply, and the row on
   it failed for not using {vdd} until its reason said that the coil model has
   no supply.

2.9 Model parameter reader refused by Icarus
   The first model kept each range's parameters in an unpacked struct, which
   Icarus Verilog 13 does not support, and a case statement on the key string
   failed at run time with an operand width error. The parameters are arrays
   indexed by range_hi, and the keys go through an if chain. The model marks
   each key it reads and stops on a missing one, because a zero gain or time
   constant would otherwise pass unnoticed.

2.10 Envelope step taken from an unsettled level
   The first model bench swept up to -7 dBm of input (4.9 dB of compression
   in the high range) and then held -20 dBm for 80 ns before the step to
   -12 dBm. Coming down from deep compression, the output at -20 dBm started
   10% high and was still falling at the step (period amplitudes of a
   signoff sim run of the model bench at tt). The sweep now stops at -9 dBm, which is as far as
   the fit reads (4 dB of compression), the hold is 100 ns, and the bench
   prints the drift over the last 20 ns before the step (0.03 to 0.20% over
   the four corners in make model). Note that the model's first-order bias
   state, fitted to the step up, predicts about 3% for that step down from
   deep compression, so the model is not meant for drive far past P1dB.

2.11 Planted model fault chosen by trial
   A circuit fault for the model's IM3 row must lower the high range's P1dB
   by about 4 dB. Four slips in the bias block were run through the model
   bench at tt on patched copies: the replica's PMOS pair at 1 to 2 (IM3
   -34.2 dBc, P1dB 8.25 dBm), the vcas stack resistor ten times long (-40.0
   dBc), the vcas diode M2c drawn as a 1.8 V device (-40.2 dBc) and the
   pre-driver's sink at half its fingers (-33.5 dBc), against -39.3 dBc
   unfaulted. The stage holds its P1dB when its quiescent current or its
   cascode bias falls, because its mean current rises with drive. The
   pre-driver's sink drawn with one finger of four starves the pre-driver to
   a quarter of its current and gives -22.2 dBc, and is the planted fault.

2.12 Power sweep figures depend on the linear solver
   The same deck of the high-range sweep (extracted core, tt, 2.44 GHz, drain
   code 0, port code 1) gave 25.22 dB of small-signal gain and 10.14 dBm of
   P1dB with ngspice's default Sparse solver, and 25.14 dB and 10.05 dBm with
   KLU (scratch runs from the sign-off run folder). The time step control, not
   the circuit, moves the figures, so a P1dB within about 0.1 dB of its limit
   is not decided by the bench. The benches kept the default solver until
   CI's time budget called for KLU (note 2.18).

2.13 No pi in netlist expressions
   The stress bench's first run stopped on "Undefined parameter [pi]" in the
   values of its reactive loads, because netlist expressions under the kit's
   compatibility mode know no pi. The load include names its own twopi.

2.14 A minus sign read as a subtraction
   The stress bench built its vector of signs with ``compose ... values 1 1
   -1 1``, which the control language reads as 1 - 1, so the vector came out
   one element short, every later figure took the wrong sign, and signoff
   voided the run on ngspice's index warning. The signs are now set element
   by element, and the worst figures of the high range are kept offset to
   positive values while the low range runs.

2.15 Port offset left by switching in the capacitive load
   The stress bench first took its loads in the order 25 ohm, 100 ohm,
   inductive, capacitive. Behind the capacitive load the port's only DC return
   is Rdc (10 kohm), so the offset left at rf_out by the switch decayed over
   about 100 ns. The port peak at that load moved from 1.58 to 1.64 V when the
   first settling and the dwell went from 40 and 12 ns to 30 and 10 ns, while
   every other figure held within 0.01 V (ff_cold, high range). The capacitive load now comes first, from the operating point, and
   gives 1.51 V.

2.16 P1dB sweep levels far below compression
   The P1dB sweep stepped the drive from -36 dBm by 8 dB to -20 dBm and then
   by 1 dB, after 60 ns of first settling. It now jumps from -36 to -18 dBm,
   then steps by 1 dB, and settles for 40 ns first, which cuts the high
   range's transient at tt, 2.44 GHz from 235 to 150 ns. Against the old
   schedule P1dB moved by 0.007 dB (high range, tt, 2.44 GHz), 0.017 dB (low
   range, tt, 2.44 GHz) and -0.001 dB (low range, ss_cold, 2.48 GHz, where
   the input P1dB is lowest). A first try with the 1 dB steps from -19 dBm
   moved the high range's P1dB by 0.041 dB (10.177 against 10.136 dBm). The
   compressed point at -14 dBm lay 0.01 to 0.02 dB below the 1 dB line, and
   there 0.01 dB of its gain moves the interpolated P1dB by about 0.03 dB, so
   the bench decides P1dB to about 0.04 dB whatever its schedule. All runs
   were ``signoff sim`` on the extracted core.

2.17 Idle-window step limits that were not kept
   A profile of the high-range chain run at tt (``rusage`` in a scratch copy
   of the sign-off deck, extracted core, with the 35 ps train below) counted
   9,780 accepted time points and 31,634 Newton iterations in 512 s of
   transient analysis, 323 s of it in device evaluation. The points fell 752
   in reset, 284 before the enable, 2,978 from the enable to ready, 4,599 in
   the 36 ns idle window, 798 between the window and the tone and 248 in the
   tone. Three limits for the window were tried, and the train of note 3.11
   stays as drawn.

   A train of corners evenly 35 ps apart holds the step under about half the
   gap, because ngspice restarts at a tenth of the gap after each breakpoint
   and at most doubles its step. In a scratch deck of one RC it placed 4,900
   points in 36 ns against 11,300 for the train of note 3.11, but the chain
   run took 581 against 609 CPU seconds. A lossless 8 GHz tank kicked at the
   start of the window kept 3.2% of its amplitude after 29 ns with it, 11%
   with the train of note 3.11 and 99.99% with a fixed 17 ps step, because
   each breakpoint is followed by a first-order step that damps the ring.

   The triangle code model at 58.8 GHz, switched on for the window, places
   breakpoints that do not restart the step, and held the step at exactly
   17 ps with 2,100 points in 36 ns (the tank kept 61% at 8 GHz and 68% at
   10 GHz). In the chain run it moved gain_db from 24.73 to 24.99 dB in the
   sequenced IP and in its reference alike and took 738 CPU seconds, because
   it also shortened the steps after the window (down to 3 ps near the clock
   edges, and at most 45 in place of 74 ps in the tone, scratch deck).

   Sine sources on an idle capacitor, which set the step through the
   truncation error, gave steps of about a fifth of their period that
   jumped to the 0.5 ns limit where the samples aliased, and a d_osc clock
   through a dac_bridge placed about four points an edge, as many as a
   train. The same triangle held at 2 GHz in windows around both clock edges,
   with a 4 ns limit between them, gave 85 points a cycle in a scratch deck
   of the clock alone against 74 with the 0.5 ns limit, so the sequence keeps
   its 0.5 ns step throughout.

   Note that the train of note 3.11 damps a 10 GHz ring to 4.7% in 29 ns, so
   idle_mv can read a slowly growing oscillation low.

2.18 KLU for the large benches
   CI took 364 CPU-minutes against its budget of 200. With ``.options klu``
   the high range's P1dB sweep (tt, 2.44 GHz, the network of note 3.16) gave
   the same 10.554 dBm, 25.616 dB and 15.99% as Sparse in 75 s against 85 s,
   and the high-range chain deck at tt gave 8.1 CPU-minutes against 10 to 15
   with Sparse, with the same codes, start-up and gain agreement. KLU now
   runs the power sweeps, the chain and sequencer decks, the model and
   two-tone benches, the loadline, stress and core benches. The small decks
   keep the default solver. On the same network the new sweep schedule of
   note 2.16 gave 10.554 against 10.605 dBm with the old one (tt, 2.44 GHz),
   a little over the 0.04 dB that note 2.16 found. The chain decks now release
   reset at 250 ns and raise tx_en at 306.25 ns, three clock cycles earlier on
   the same clock phase, with the tone 1.4 us after tx_en. In the low range at
   tt ready came 93.75 ns earlier and the idle window still opened 48.2 ns
   after it, with every flag and the gain agreement unchanged. The model
   bench's sweep lost its -26 dBm level and a third of its first settling,
   and the refitted model gave P1dB within 0.16 dB of the transistors at
   every corner (doc/model.rst).

2.19 CI over its time budget after KLU
   The first clean-clone run with KLU and the network of note 3.16 passed
   both configurations but took 2034 s and 231.8 CPU-minutes, against 30
   minutes and 200. Its run folders put 94 minutes in the chain decks, 48 in
   the power sweeps, 39 in the model bench and its planted fault and 19 in
   the sequencer deck. The chain decks carried a second extracted core, the
   reference copy of the analog top, through the whole 1.7 us power-up. The
   reference now runs as its own deck from bench/chain.py, with no sequencer
   and its tone at the same time. At tt the high range's chain took 408
   against 521 CPU-seconds (the two decks side by side on one machine), with
   the same codes, start-up, idle figures and gain (25.273 dB). With a 2 ns
   step limit before the tone the first reference deck did not resolve the
   tone at all (gain_err_db 26 dB). The tone now starts at the sequenced
   deck's time, and a train of breakpoints holds the step at an eighth of a
   period through it (note in bench/chain_ref.inc). The reference's gain
   still moved by 0.08 dB when its tone started 6 ns earlier (25.27 and
   25.36 dB at tt), so the 12 ns tone decides the gain to about 0.1 dB, and
   gain_agree_hi now reads 0.083 dB at tt where the single deck, whose two
   copies shared every time step, read 1e-6 dB. In the clean-clone run of
   ddf15e6 the rows read at worst 0.26 dB (high range, ss_cold) and 0.23 dB
   (low range, ss_hot) against their 0.5 dB limit, so half the limit is now
   taken by the tone's resolution and not by the sequencer. That run took
   1654 s and 185.3 CPU-minutes. The power sweeps and the model bench dwell 15 ns a
   level in place of 20 ns, which moved P1dB at ss_hot, 2.48 GHz by -0.017 dB
   (high range) and -0.038 dB (low range) for 13% less time, and the idle
   window's breakpoint train ends at 33.6 ns, just past the 30 ns window.

2.20 Vector elements and CPU time lost in the control language
   The network bench first printed its rows with ``$&gn[0]``, which ngspice
   expands to nothing in an echo line and then reports as no such variable,
   so the bench read no rows and failed. Each element is now copied to a
   scalar with ``let`` before the echo. The CPU time that .ci/run prints came
   out as zero at first, because ``times`` in a pipe runs in a subshell that
   has waited for no process. The script now writes ``times`` to a file from
   its own shell and reads that.

2.21 A loadline row that could not fail
   The row loadline_room took the distance of the sequencer's codes from the
   ends of their banks, which is 1 for drain code 3 and port codes 2 and 1
   whatever the circuit does, and the loops at the codes and their
   neighbours were printed and judged by nothing. The bench now simulates the
   intrinsic loop at every drain code at the sequencer's port code, takes the
   code of the least loop as the closure, and prints the least of the
   closure's distance from either end of the bank and 2 less its distance
   from the sequencer's drain code, so the row fails where the closure sits at
   an end code or two codes from the sequencer's. Its tests give it loop
   tables that close at each end, two codes away and at the sequencer's code.
   ``signoff sim signoff/dievra.toml loadline --corner tt`` on the drawn core
   extracted with capacitance (before the drain bank's sections were split,
   with the port code's neighbours still simulated) closed both ranges at
   drain code 4 (loops 0.009 and 0.002 against 0.056 and 0.077 at code 3),
   so the room is 1. It took 14.4 CPU-minutes. The port code's
   neighbours are no longer simulated, which saves two trials a range.

2.22 First sweep level compressed at ss_cold
   The power sweep now stops with an error where its first level after the
   jump from -36 dBm is already more than 0.5 dB below the small-signal gain,
   because the 1 dB point would otherwise be interpolated across the jump.
   With the jump to -18 dBm the high range at ss_cold, 2.48 GHz stopped there
   (26.418 against 26.989 dB, 0.57 dB down), since the stage compresses
   softly on the present network. The 1 dB steps now start at -20 dBm, where
   the same case is 0.34 dB down. In scratch copies of the sign-off deck the
   later start moved P1dB by -0.015 dB there (9.991 against 10.006 dBm) and by
   +0.004 dB in the low range at tt, 2.48 GHz (7.263 against 7.259 dBm).
   tests/test_pout_sweep.py runs the sweep on a cubic stage that is
   compressed 2.8 dB at the first level, which must stop, and on stages that
   pass.

2.23 Shorter power sweep, chain reference and planted model fault
   CI's time was cut in three benches, each checked at one corner against
   the deck before the change.

   The power sweep's first level starts at the operating point with no drive
   to settle from, so it now settles 5 ns in place of 40 ns. In the low range
   at tt, 2.48 GHz (``signoff sim signoff/dievra.toml pout_lo --corner tt
   --at freq=2.48G --samples 0``, against the deck whose steps started at
   -18 dBm) P1dB read 7.2587 against 7.2585 dBm, PAE 11.41 against 11.41%,
   the small-signal gain 21.073 dB in both and the drain-bank MIM 3.192 V in
   both, for 126 against 182 CPU seconds. In the high range at ss_cold, 2.48 GHz (scratch copies
   starting the steps at -20 dBm) P1dB read 10.018 against 9.991 dBm and the
   small-signal gain 26.992 against 26.989 dB, inside the 0.04 dB to which
   note 2.16 found the bench decides P1dB. A time step of a 24th of a period
   in place of a 32nd saved another quarter of the time but moved single
   levels' gain by up to 0.035 dB and P1dB by -0.050 dB (low range, tt,
   2.48 GHz), so it was not kept.

   The chain's reference deck lets its step grow to 5 ns while the analog top
   sits idle before the tone. At tt (the sign-off run's reference deck run by
   hand) it gave the same reference gain to the printed digits, 25.3604 dB in
   the high range and 20.8569 dB in the low range, in 55 against 95 and 45
   against 84 CPU seconds.

   The planted pre-driver fault of im3_hi reran the whole model bench, both
   ranges, at every corner. The bench now runs one range a call, as the
   benches model (high range, with the two-tone runs) and model_lo, so the
   fault reruns the high range alone. Each call fits its own range and takes
   the other range's lines of the parameter file from the committed
   model/params_CORNER.txt, which the model needs to load.
   scripts/model_records.py runs both benches and joins their ranges. At tt
   the previous bench, run by hand on the sign-off run's netlist, printed
   every figure of both ranges to the same digits as the two new benches, and
   took 794 CPU seconds against 409 for model and 326 for model_lo, so the
   fault's rerun takes about half as long. In a patched copy the fault still
   failed im3_hi at tt on the high range alone (-23.02 against -39.66 dBc
   unfaulted, limit -30 dBc) in 410 CPU seconds.

   Scaled from the run folders of the last clean-clone run, these changes
   take about 29 CPU-minutes off CI (chain reference 5, power sweeps 9, model
   benches 2, planted model fault 13), which leaves it near 205 CPU-minutes
   with the rows on the wiring-resistance netlist, still over its budget of
   200. The chain decks' idle window (note 2.17), the sequencer deck and the
   two-tone check were not shortened.

2.24 CI over its budget with the wired core
   The rows on the wired core added more CPU time than the 15 minutes first
   allowed for. A stepped power sweep on the wired netlist took 12 to 29
   CPU-minutes on one thread (design note 3.24). In a scratch run of its
   first level with ngspice's rusage report, the matrix factorisation took
   48 of 61 s against 0.9 of 10 s on the capacitance-only core, because the
   21,378 wiring resistors give the matrix 5,794 equations and about 200,000
   fill-in entries. Removing the largest resistors of each net where a
   parallel path stayed (6,144 of them, at least 100 times that path) left
   the fill-in nearly as it was, so the netlist is simulated as extracted.
   The benches were shortened instead, each checked at one corner:

   * The power sweeps dwell 10 ns a level in place of 15 ns. At ss_hot,
     2.48 GHz on the capacitance-only core (``signoff sim
     signoff/dievra.toml pout_hi pout_lo --corner ss_hot --at freq=2.48G
     --at dwell=10n --samples 0``, against ``--at dwell=15n``) P1dB moved by
     -0.038 dB in the high range (9.038 against 9.075 dBm), by -0.033 dB in
     the low range (5.740 against 5.773 dBm) and PAE by -0.08 points, for
     about 30% less time a sweep.
   * The dc bench runs on KLU. On the wired core at ss_cold it took 71 CPU
     seconds against about 6 minutes and gave the same 19.2788 mA.
   * The sequencer deck holds its step at 1 ns in place of 0.5 ns. Every
     sequencer row read the same to 0.003 cycles at tt and ff_cold, and the
     run at tt took 296 against 412 CPU seconds.
   * The model bench dwells 10 ns a level. At tt the transistor P1dB moved by
     -0.03 dB (10.44 against 10.47 dBm), model_p1db read 0.160 against
     0.137 dB and im3_hi -39.62 against -39.66 dBc, in 338 against 409 CPU
     seconds.

   make test runs the two configurations side by side, so the wired core's
   long sweeps start with the rest and do not add their wall time to the
   capacitance-only runs. A step of 1 ns in the chain deck was tried and
   dropped: at tt it saved 5% and moved the chain's gain by 0.08 dB.

2.25 CI within its budget
   No clean-clone run finished after the rows on the wired core and the
   drawn reference were added, and the scaled figures of note 2.23 left CI
   near its 200 CPU-minutes. The benches were shortened again, each checked
   at one corner against the committed deck in a second copy of the project
   (``signoff sim signoff/dievra.toml BENCH --corner C -j 1``, up to ten
   simulations side by side on the 8 cores; CPU seconds from GNU time):

   * The power sweeps dwell 6 ns a level in place of 10 ns. At ss_hot,
     2.48 GHz on the capacitance-only core P1dB read 9.001 against 9.038 dBm
     in the high range and 5.666 against 5.740 dBm in the low range, PAE
     12.50 against 12.57% and 8.85 against 8.98%, for 36 against 56 and 32
     against 48 CPU seconds. The shorter dwell reads P1dB lower, as 15 to
     10 ns did (note 2.24), so the rows err on the safe side.
   * The model bench settles its first level 10 ns in place of 40 ns,
     dwells 6 ns a level in place of 10 ns and holds the step's start 70 ns
     in place of 100 ns. At ss_cold the transistor P1dB read 9.960 against
     9.986 dBm, model_p1db 0.130 against 0.182 dB, im3_hi -38.45 against
     -38.16 dBc and the fitted memory time constant 40.5 against 39.8 ns,
     for 120 against 160 CPU seconds.
   * The two-tone check settles 100 ns in place of 150 ns and records one
     period of the 20 MHz grid in place of two. At ss_cold im3_agree read
     2.3298 against 2.3291 dB, for 76 against 109 CPU seconds.
   * The loadline bench steps 4 ps in place of 2 ps. At tt every loop moved
     by at most 0.0006 (loop_hi_d3 0.0390 against 0.0396), both ranges
     still closed at drain code 4 and loadline_room read 1, for 331 against
     605 CPU seconds.
   * The sequencer deck runs with ngspice's device bypass. At ff_cold every
     sequencer row read the same to 0.0003 cycles, for 179 against 231 CPU
     seconds. The same option in the chain decks was dropped: at tt the
     chain read idle_mv 3.66 mV against 1.9e-5 mV, a numerical ripple that
     fails stability_idle, and took longer (453 against 357 CPU seconds).
   * The chain decks' idle-window train places its breakpoints 32 ps apart
     in place of 10 ps. ngspice cuts the step to a tenth of the gap after
     each breakpoint, so the old train gave 9,200 of the deck's 15,268 time
     points. At tt the high range's chain read every figure as before
     (idle_mv 1.87e-5 mV, gain 25.372 dB, gain_err_db 0.024 dB) with the
     window's longest step 16.9 against 14.1 ps and 9,637 time points, for
     302 against 357 CPU seconds. At 40 ps the longest step was 21.2 ps,
     past the 21 ps at which the deck sets its figure out of bounds.

   make test still runs the two configurations side by side, but now gives
   signoff/core.toml two cores and signoff/dievra.toml the rest, so that no
   more simulations run than there are cores. The clean clone of 03c755a
   took 218.1 CPU-minutes on 8 cores and 175.3 held to two, so CPU time
   grows with the load on the machine.
   The clean-clone run of 9a51c9a with an empty HOME took 1368 s and 130.9
   CPU-minutes, both configurations SIGNOFF PASS. There the worst P1dB was
   9.00 and 5.67 dBm at ss_hot, 2.48 GHz on the capacitance-only core and
   8.24 and 4.88 dBm on the wired core, and the model's worst P1dB error was
   0.178 dB in the high range (tt) and 0.265 dB in the low range (ss_hot),
   against 0.156 and 0.190 dB in the clean-clone run of ddf15e6.
   The first split gave each configuration one job below 4 cores. A
   reading of the Makefile afterwards found that on a 2-core machine the
   wired core's two runs end early, and the capacitance-only run would then
   go on one simulation at a time with a core idle, near CI's 120 minutes.
   Below 4 cores the capacitance-only configuration now takes every core and
   the wired core one; the 2-core time was not measured. The clean clone of
   b589849, which adds the fifth planted fault, ran with the shared folder
   beside it in 1254 s and 121.5 CPU-minutes, with every row's figure as in
   the run of 9a51c9a.

3. Corners and the drawn core
-----------------------------

3.1 Low-range P1dB set by the cascode, not by the drive
   With the pre-driver's current taken from the reference, low-range P1dB at
   ss_hot, 2.44 GHz was still 2.7 dBm. A run with the pre-driver replaced by
   an ideal gain block of 60 ohm output resistance compressed at nearly the
   same drain swing: at the 1 dB point the drain trough sat near 0.8 V and the
   cascode node at 0.27 V, so M1 entered triode at the current peak because
   M2 ran out of Vds (scratch decks from the sign-off run folders, ss_hot,
   schematic). M2 was made 1.5 times wider (1264 um), which gave 4.0 dBm in
   the low range and 9.9 dBm in the high range at the same codes. Twice the
   width gave no more. M1c was narrowed to raise vcas by about 0.1 V.

3.2 Starved PMOS devices in the new bias chain
   The first replica feed used a 4 um by 2 um PMOS diode at 50 uA, which
   needed 1.68 V of Vsg, so its NMOS copy sat in triode and the segments ran at
   62% of their current (bias bench, tt). The pre-driver's 6 um diode at
   400 uA needed 1.28 V and left its sink near triode. The PMOS pair is now
   20 and 80 um at L 1 um, and the pre-driver's diode is one 5 um finger at
   200 uA.

3.3 Pre-driver mirror ratio short by 15%
   Md sits at its own Vsg (1.15 V) while Ml sits near 0.88 V, and at L 0.15 um
   channel-length modulation gave a ratio of 35 in place of 40 (operating
   point at tt). Ml was given 42 fingers for 7.6 mA at tt.

3.4 Bias block over 1 mW at ff_cold
   With the replica fed 200 uA from vdd, the bias bench gave 1.035 mW at
   ff_cold. The vcas stack resistor Rc went from about 3 to 4 kohm.

3.5 Quiescent power over 70 mW
   Raising the replica feed by 5% raised the high-range current by 9% (the
   higher vcas added to it) and the quiescent power to 70.9 mW at tt. The feed
   is 2.5% over, which gives 21.9 mA and 68.6 mW (dc bench, tt).

3.6 Loadline codes at tt detuned at the cap-high corners
   The loadline search at tt chose drain code 6 in the low range, which gave
   2.8 dBm at ss_hot, 2.48 GHz, against 4.3 dBm at drain code 3 (pout_lo over
   the four corners and three frequencies, schematic, one run for each code).
   The codes are chosen by their worst case over the corners and band edges,
   as the plan's power budget asks.

3.7 P1dB sweep too slow on the extracted core
   The extracted core has every finger as its own device (about 900), and a
   P1dB level that restarts from the operating point with 40 ns of settling
   took about 55 s (scratch deck from the sign-off run folder of pout_lo, tt,
   2.44 GHz). The sweep now runs as one transient that stops at the end
   of each level, raises the drive and resumes, at 32 points a period: 60 ns
   of first settling and 20 ns a level. Doubling the dwell to 40 ns moved P1dB
   by 0.013 to 0.037 dB (schematic, tt and ss_hot, 2.44 GHz, both ranges).

3.8 Inner nets renamed in the extracted core
   The dc and pout decks failed on the extracted core because the probes
   v(xdut.xcore.xdb0.bp) and v(xdut.xcore.xseg_a.x) do not exist there: the
   extracted netlist is flat and names them xdb0_bp and xseg_a_x. The decks use
   the flat names, so they need the drawn core.

3.9 Wire resistance too slow to simulate in every bench
   Magic's extraction with resistance gives about 32,000 lines for the core.
   One low-range P1dB run with it had not finished its first level after
   20 CPU minutes, against 3 minutes for the whole sweep with capacitance only
   (tt, 2.48 GHz). The models configuration therefore simulates the core with
   capacitance only, and the drawn core is signed off with resistance in its
   own configuration (signoff/core.toml, row core_gain_hi). The P1dB rows do
   not see the wire resistance, which stays listed in signoff/pending.

3.10 Drain wiring pulled the codes to the bottom of the bank
   On the first extracted core the drain net carried about 0.4 pF more than
   the schematic, 250 fF of it as coupling to the two cascode nodes, whose
   metal3 plates lay under the drain buses. The best low-range drain code at
   tt, 2.48 GHz moved from 3 to 0 and P1dB there fell to 3.7 dBm at the
   schematic's code (scratch decks from the sign-off run folders, extracted
   core). The cascode nodes are now metal1 and metal2 bars between the rows,
   which cut the drain's wiring capacitance from 402 to 268 fF; the 123 fF
   that remains to the cascode nodes is the M2 fingers' own strips. The best
   codes still lie at drain code 0 in both ranges on the extracted core. A
   15 nH choke, tried to take up the excess, lost more in its shunt loss than
   the retuning gained (3.34 against 3.61 dBm at ss_hot, 2.48 GHz).

3.11 Idle window not resolved by a pulse breakpoint train
   A pulse train of zero amplitude and no pulse width was meant to hold the
   chain decks' step at 20 ps over the idle window, but added no time points
   (5,269 rows against 5,281). In a small deck, trains with no pulse width
   placed no breakpoints, and a train of 1 ps edges placed so many that 76 ns
   took 42,000 points. A train of 10 ps edges, 10 ps wide, every 60 ps held
   the step under 15 ps. The idle window is now 30 ns, about 50 ns after
   ready, and the deck prints the largest step in it and fails the figure if
   that step exceeds 21 ps.

3.12 Low range short at ss_hot on the extracted core
   The low-range row is met on the schematic (4.08 dBm at ss_hot, 2.48 GHz,
   first stepped sweep after notes 3.1 and 3.6) and missed on the extracted
   core (3.61 dBm, sign-off run of the models configuration). Three attempts
   are recorded: the reference-fed pre-driver (2.0 to 2.6 dBm on the
   schematic), the wider M2 with codes by worst case (4.1 dBm on the
   schematic), and the drain wiring of note 3.10 with the codes set on the
   extracted core (3.6 dBm). The network explains most of the shortfall. An
   AC run of the output network alone (Q 10 coils, both banks, tt) gives
   90 ohm at 1.0 dB of loss with the port bank off, and 158 to 174 ohm at
   3.4 to 3.7 dB of loss at the low range's port code, because the low range's
   2.6 pF port section makes the 5 nH coil carry about 2.5 times the load
   current. A calculation of the same pi network with Q 10 coils (no
   simulation) gives about 118 ohm at 0.8 dB of loss with the port bank near
   zero, estimated at 1 to 2 dB more low-range power, but that resistance lies
   below the low range's Cripps line, and the specification sets each range's
   resistance on its line. The choice stays with the specification.

3.13 Wire resistance costs 1.3 to 1.5 dB of P1dB
   Magic's extraction with wire resistance could be simulated once KLU was
   chosen as the linear solver: with the default solver the run had printed no
   level after 15 minutes, and with KLU the whole sweep took about 25 minutes
   on one thread. At ss_hot, 2.48 GHz the low range gave 16.67 dB of
   small-signal gain and 2.16 dBm of P1dB, against 19.29 dB and 3.61 dBm on
   the capacitance-only netlist, and the supply power fell from 39.6 to 37.4
   mW (scratch runs of the pout_lo deck from a ``signoff sim`` run folder,
   with ``.options klu`` added). The phase of the gain moved by 18 degrees.
   The high range at the same corner gave 21.79 dB of gain and 7.42 dBm of
   P1dB, against 8.69 dBm in the sign-off run, so with wire resistance it
   misses its 8 dBm row too. Most of the gain goes in the vss net and in the
   contacts of the devices (doc/layout_notes.rst, section 3). Magic gives a
   diffusion contact 185 ohm and the kit's transistor models carry their own
   source and drain resistance, so part of this may be counted twice; that was
   not checked. No fix has been made. The sign-off configuration still
   simulates the core with capacitance only, and the figures stand in
   signoff/pending.

3.14 Loadline search on the extracted core
   The loadline bench was run once with the drawn core extracted (tt, 2.44
   GHz, in a record since replaced by doc/loadline.rst). In the high range
   the loop is least at drain code 0 for port codes 0 and 1 and does not
   close there (loop area 0.23 and
   0.086, against 0.001 to 0.06 on the schematic), so the drawn drain holds
   more capacitance than the bank can take out. The line closes only with the
   low-range port section on (port codes 2 and 3, 99 and 96 ohm), where the
   network loses about 3.5 dB, and the search picks port code 3, which the
   transfer run puts far below code 1. The low range closes at drain code 1,
   port code 2 (160 ohm). The sequencer keeps the codes chosen by the
   extracted core's worst-case P1dB (note 3.10). The transfer run on the
   extracted core (tt, 2.44 GHz, one ``signoff sim`` run for each code pair)
   gives 10.14 dBm at the high range's codes (drain 0, port 1) against 9.80 at
   drain code 1, 10.23 at port code 0 and 6.86 at port code 2, and 5.84 dBm at
   the low range's codes (0, 2) against 5.36 at drain code 1, 6.83 at port
   code 1 and 5.28 at port code 3. As on the schematic (note 1.9), port code 0
   in the high range and port code 1 in the low range give more power at tt
   with resistances below the Cripps line.

3.15 Pre-driver sizes give 0.15 dB of low-range P1dB
   The pre-driver was probed at the low range's P1dB drive (ss_hot, 2.48 GHz,
   scratch decks from a ``signoff sim`` run folder). Its own gain falls 0.31
   dB there, while the output stage's falls 0.78 dB. M1's current swings from
   3.1 to 11.3 mA around 7 mA, and its fundamental gm falls from 54.2 to 51.8
   mS, half from its curvature and half from the self-bias, since Ml holds the
   mean current and Rf pulls the gate about 5 mV down. An ideal source in
   place of Ml gave 0.54 dB more P1dB, about 0.3 dB of it from Ml's 3 mS
   output conductance, and an ideal header 0.08 dB. M1 stays at least 0.42 V
   above saturation. Thirteen size changes were run on the schematic (M1 from
   160 to 480 um, Ml and Md at L 0.3 um or with 10 um fingers, Rf from 200 to
   300 ohm, and combinations). The best, Ml at 46 fingers (8.2 mA at tt), M1
   at 264 um and Rf at 210 ohm, raised the extracted core's low-range P1dB
   from 3.61 to 3.76 dBm and the high range's schematic P1dB by 0.17 dB, and
   took the quiescent power to 69.73 mW at tt against the 70 mW row. A wider
   M1 alone made it worse (2.53 dBm at twice the width, against 2.71 dBm on
   the schematic at the sequencer's codes), and Rf above 250 ohm broke the
   match. The change was not taken, because it leaves 0.27 mW of the quiescent
   row and the pre-driver 2.2 mA over its 6 mA budget for 0.15 dB, and the row
   is still missed. Closing the gap to the stiff drive needs a different
   pre-driver (degeneration, a DC-blocked Rf with its own gate bias, or a
   tuned load), which was not tried.

3.16 Low range on the lossy side of the pi network
   With the 2.6 pF low-range port section, the 5 nH coil carried about 2.5
   times the load current, and the network bench (``make network``, tt,
   2.44 GHz, extracted core, previous banks) gave 175 ohm at 3.85 dB of loss
   in the low range and 96 ohm at 1.63 dB in the high range. The port bank
   was cut to two trim sections of 0.06 and 0.12 pF, so both ranges sit near
   the bank's all-off end, on the side of the resistance minimum where the
   coil current stays near the load current. At the sequencer's codes the
   same bench now gives 103 to 105 ohm at 2.44 GHz over tt, ss_hot and
   ff_cold, at 0.82 to 1.04 dB of loss in the network and 1.37 to 1.56 dB
   with the choke's share (doc/network.rst). The low range's P1dB at ss_hot,
   2.48 GHz rose from 3.61 to 5.77 dBm (scratch run of pout_lo at the
   sequencer's codes).

3.17 Drawn drain with no room left for the bank
   The network bench splits the drain node's admittance into the devices'
   part and the network's part. The M2 drains and their drawn wiring alone
   hold 0.75 pF at tt (0.74 to 0.76 pF over the corners), more than the
   0.57 to 0.72 pF that the pi network with a 30 nH choke takes. A 10 nH choke
   with drain steps of 0.07 pF still left the low range 0.08 pF over its
   need at drain code 0. The choke is now 6 nH, which takes up 0.71 pF, and
   the drain steps are 0.055 pF with 0.09 pF of off capacitance in all. The
   loadline search on the extracted core (tt, 2.44 GHz) now closes the
   intrinsic loop at drain code 4 for every port code in both ranges (loop
   area 0.002 to 0.024 there, against 0.03 to 0.27 at the other codes). The
   6 nH choke's shunt loss (920 ohm) costs about 0.45 dB in the ranges'
   108 ohm, counted in the figures above.

3.18 The high range preferred the port section off
   The first re-plan kept a 0.6 pF port section on in the high range (83 ohm,
   Ls 4.7 nH). At ss_hot, 2.48 GHz it gave 8.85 dBm of P1dB at its best drain
   code, against 9.32 dBm with the section off (97 ohm), scratch runs on the
   extracted core. At P1dB the drain swung only from 1.0 to 3.8 V, so the
   stage compresses on M1's transconductance before the drain reaches the
   knee, and below about 100 ohm the line is current-limited. The Cripps
   target of the loadline bench, (vdc - 0.8 V) / idc, is about 76 ohm in the
   high range, below every resistance that gives the most power. Ls went to
   5 nH and the port section to a 0.12 pF trim, which gave 9.41 dBm at ss_hot,
   2.48 GHz with Ls 5 nH and the 7.5 nH choke then in use.
3.19 Codes from the loadline search, and the transfer run
   The loadline search on the extracted core closes the intrinsic loop at
   drain code 4 in both ranges at tt, 2.44 GHz (note 3.17). Its port code is
   the one nearest the Cripps line, which lies outside the port bank's 100 to
   108 ohm in both ranges (about 76 and 139 ohm), so the search ends on the
   bank's ends (port codes 3 and 0). The sequencer takes port code 2 in the
   high range and 1 in the low range, one trim step from those ends, so that
   each range keeps a neighbour on both sides. At drain code 4 the worst
   P1dB at ss_hot, 2.48 GHz was 8.86 dBm (high) and 5.57 dBm (low), and at
   drain code 3, where the small-signal susceptance crosses zero at that
   corner (doc/network.rst), 9.10 and 5.77 dBm. The sequencer takes drain
   code 3 in both ranges. The transfer run at ss_hot, 2.48 GHz (one
   ``signoff sim`` run of the pout deck for each code pair, extracted core,
   the sweep schedule of note 3.7) gives the figures in the table below. Drain code 2 gives 0.22 and 0.13 dB
   more than the chosen codes, and in both ranges P1dB kept rising towards
   the bank's lower end (9.58 dBm at drain code 1, port code 1 in the high
   range with the 7.5 nH choke), because a drain left inductive swings less
   and compresses later. The codes stay at the line's closure, one step
   above the corner's best P1dB, and the difference stays a listed miss.

   =====  ===========  ============  ==========  ==========  ==========  ==========
   Range  Codes        At the codes  Drain - 1   Drain + 1   Port - 1    Port + 1
   =====  ===========  ============  ==========  ==========  ==========  ==========
   high   drain 3, 2   9.10 dBm      9.32 dBm    8.86 dBm    9.08 dBm    9.12 dBm
   low    drain 3, 1   5.77 dBm      5.90 dBm    5.57 dBm    5.84 dBm    5.67 dBm
   =====  ===========  ============  ==========  ==========  ==========  ==========

3.20 Terminal resistance counted twice in the "rc" netlist
   The kit's FET models hold about 51 ohm a side for one 2 um finger of M1
   (the rdsw term and the subcircuit's default nrd and nrs), and Magic's "rc"
   netlist adds 47 ohm a strip on top, 30.8 ohm of it in the six contacts,
   and 90 to 118 ohm a finger a side when all 210 fingers conduct
   (doc/layout_notes.rst, section 3.1). The 5 V devices carry the same two
   terms. The sign-off's "rc" netlist therefore counts the terminal
   resistance of every MOS device about twice, which is listed in
   signoff/pending as a fault of the extraction for this design.
   scripts/short_contacts.py joins every MOS source and drain node of the
   "rc" netlist to its nearest wiring node. With that netlist in place of the
   core in the pout decks of ``signoff sim`` run folders at ss_hot, 2.48 GHz,
   with ``.options klu`` (scratch runs, 13.7 and 13.5 CPU-minutes), the high
   range gives 7.84 dBm of P1dB and 22.75 dB of gain (7.42 dBm and 21.79 dB on
   Magic's netlist as it stands, 8.69 dBm and 24.18 dB with capacitance only)
   and the low range 2.52 dBm and 17.50 dB (2.16 dBm and 16.67 dB, 3.61 dBm
   and 19.29 dB). The double count explains about a third of the loss of
   P1dB to resistance, and the wiring left still takes the high range below
   its 8 dBm row.

3.21 Off segment's M2 within 2% of its gate rating
   In the low range segment B is off and its M2 gate is held at 0 V by Pd2,
   so the whole drain swing stands across its gate oxide at the drain. The
   stress bench (doc/stress.rst, ff_cold, extracted core with capacitance
   only, drive at P1dB plus 3 dB) gives 5.39 V of drain-to-gate voltage into
   40 - j30 ohm and 5.06 to 5.12 V into 25 and 100 ohm, against the 5.5 V gate
   rating of the 5 V device. Every other class stays below 90% of its
   rating, the on segments' M2 at 3.31 V and the off bank switches at
   4.73 V. Holding the off segment's M2 gate at a mid level, such as vcas
   (2.0 to 2.2 V), while Pd1 keeps its M1 off would take about 2 V from that
   figure, since the off M2 cannot conduct with its M1 off. Its cascode node
   would then sit near vcas less M2's threshold, so the off M1's Vds must be
   checked by the same bench. No change has been made in ip/ yet, and the row
   stress_off_m2_vdg holds the figure at ff_cold.
   After the re-plan of note 3.16 the same bench (doc/stress.rst, run of
   2026-12-24 04:30 UTC) gives 5.13 V, 93% of the rating, the low range's
   smaller swing into about 104 ohm, and no other class moved above 90%.

3.22 P1dB with the wiring resistance after the re-plan
   The own check of note 3.20 was run on the redrawn core at the sequencer's
   codes, ss_hot, 2.48 GHz: ``signoff extract signoff/core.toml
   dievra_core``, then ``python3 scripts/short_contacts.py`` on its netlist
   (1,352 terminals joined, 5,996 resistors dropped), in place of the core in
   the run folders of the transfer run, with ``.options klu`` (scratch runs,
   9.4 and 10.1 CPU-minutes). The high range gives 8.38 dBm of P1dB at
   23.17 dB of gain, against 9.10 dBm and 24.39 dB with capacitance only, and
   the low range 5.04 dBm at 18.87 dB against 5.77 dBm and 19.93 dB. The
   wiring costs 0.72 and 0.73 dB, and both rows are met there, the high
   range by 0.38 dB. No row judges these figures yet.

3.23 Drain-bank MIMs over their rating
   A drain-bank section that is on has its MIM between the drain and the
   switch's drain near 0 V, so the plates carry the drain's DC level and its
   whole swing. The review of the output network change found 5.97 V across
   the on sections' MIMs at ff_cold into 25 ohm in the high range (stress
   bench, drive at P1dB plus 3 dB) and 5.01 V at P1dB into 50 ohm (pout_hi
   at ff_cold, 2.44 GHz), against the 5.0 V that cap_mim_m3_1 is documented
   for (SkyWater SKY130 PDK documentation, Device Details, MiM capacitors).
   The stress bench measured no capacitor at that time.
   Each drain section is now dievra_capsw_stack, two MIMs in series of twice
   the single MIM's capacitance each (sides 8.42, 11.82 and 16.62 um), with a
   22 kohm res_high_po from the middle node to the bottom plate. The resistor
   holds the middle node at the bottom plate's DC level without a DC path
   across the pair, so nothing draws static current. The upper MIM therefore
   keeps the drain's DC level and the swing splits between the two. A divider
   across both MIMs would center the DC level but draw current through every
   section that is on.
   The stress bench now measures every capacitor class. Its record
   (doc/stress.rst, run of 2026-12-24 18:44 UTC, extracted core with
   capacitance only, 2.5 CPU-minutes) gives 4.318 V across the upper MIM of
   an on section (high range, 25 ohm) and 1.637 V across the lower one, 86%
   and 33% of the rating. The off sections' MIMs reach 0.51 V, the port-bank
   MIMs 3.45 V, Cblk 2.86 V, Cg 2.36 V and Cc and Cin 0.84 V, so no MIM class
   is within 10% of its rating and none has a row. At P1dB into 50 ohm at
   ff_cold the worst drain-bank MIM holds 3.82, 3.83 and 3.73 V in the high
   range and 3.40, 3.41 and 3.42 V in the low range at 2.40, 2.44 and
   2.48 GHz (the record's P1dB run, 16.4 CPU-minutes).
   On the same extracted core, ``signoff sim signoff/dievra.toml loadline
   --corner tt --samples 0`` (27.7 CPU-minutes) closes both ranges at drain
   code 4, one above the sequencer's code 3 (loops 0.027 and 0.019 against
   0.039 and 0.057 at code 3), so code_room is 1. pout_hi and pout_lo at
   ss_hot, 2.48 GHz with ``--samples 0`` (6.2 CPU-minutes for both) give
   9.04 dBm of P1dB at 12.6% PAE in the high range and 5.76 dBm in the low
   range, against 9.10 and 5.77 dBm with single MIMs (note 3.22), so the rows
   p1db_hi, pae_hi and p1db_lo stay met.

3.24 Rows on the wired core
   signoff/core.toml now simulates the core from Magic's "rc" netlist with
   nrd=0 nrs=0 on every MOS instance (make pex, layout/wired_netlist.py), so
   each terminal strip is counted once, and judges five rows on it. The first
   runs, on the core as drawn before note 3.26 with the schematic bias block,
   were single ``signoff sim signoff/core.toml BENCH --corner C --samples 0``
   calls on one thread. At ss_hot, 2.48 GHz the high range gives 8.20 dBm of
   P1dB, 10.71% of PAE and 22.66 dB of gain (24.3 CPU-minutes), and the low
   range 4.97 dBm (28.8 CPU-minutes). Both P1dB rows are met, the high range
   by 0.20 dB against the 0.5 dB of margin kept for every P1dB row. The dc
   bench at ss_cold gives 19.28 mA of high-range stage current against 20 mA (20.22 mA with
   capacitance only) and a current ratio of 0.5578 against 0.55 (0.5430).
   The wiring of M1's sources lowers the stage current at ss_cold by 4.6% and
   raises the ratio by 0.015.

3.25 Mirror reference with M1's strip resistance (attempt, not kept)
   The reference fingers M1ra and M1rb in ip/dievra_bias.sp were given
   nrd=0.24 and nrs=0.18, the 118 and 90 ohm of M1's drawn drain and source
   strips with every finger conducting, so that the mirror sees the same
   source degeneration as M1 on the wired core. On the wired core the dc bench
   gives 20.13 mA at ss_cold, which meets quiescent_current_wired, with the
   ratio unchanged at 0.5581, and pout_hi at ss_hot, 2.48 GHz gives 8.29 dBm
   and 10.67% (27.4 CPU-minutes). The capacitance-only core keeps the kit's
   default terminal resistance on M1, however, so there the reference now
   has more degeneration than M1. Its dc bench gives 70.81 mW of quiescent
   power at tt against the 70 mW of pdc_quiescent (68.58 mW before), and
   21.13 mA at ss_cold. The wired row needs 3.7% more current at ss_cold and
   the capacitance-only row allows 2.1% more at tt, so no value of nrs
   meets both, and the change was not kept. A reference that is drawn with
   M1 in the core would see the same wiring in both netlists.

3.26 Segments A and B in groups along M1's row (kept)
   With M1's finger pairs spread evenly, nearly every source strip was
   shared by an A pair and a B pair. Such a strip carries two fingers'
   current in the high range and one in the low range, so in the low range,
   with B off, A ran hotter than its share and the ratio rose to 0.5578 on
   the wired core. layout/blocks.py now places the pairs in eight groups of
   A followed by B, which leaves 15 shared strips of 106. Segment B's gate
   strap then starts at its first finger, past the Cc feed pad, so that pad
   now runs along the strap to it (section 4, Cc of segment B). The redrawn
   core passes DRC, LVS and the extraction check (``signoff run --only
   drawn`` on a copy of signoff/core.toml that named its GDS). On the wired core the dc bench gives a
   ratio of 0.5460 at ss_cold and 0.5465 at ff_cold, and 19.28 and 21.87 mA
   of stage current (11.7 CPU-minutes for both), so current_ratio_wired is
   met and quiescent_current_wired is not. pout_hi at ss_hot, 2.48 GHz gives
   8.22 dBm, 10.76% and 22.69 dB (11.6 CPU-minutes), and pout_lo 4.85 dBm
   and 18.41 dB (20.9 CPU-minutes). The low range loses 0.12 dB because
   segment A now carries its own share of the current, and it keeps 0.85 dB
   above its row.
   With capacitance only, signoff/dievra.toml gives 9.06 dBm and 12.61% in the high range and
   5.78 dBm in the low range at ss_hot, 2.48 GHz, and its dc bench is
   unchanged (68.58 mW at tt, 20.22 mA at ss_cold, ratio at most 0.5430).
   The high range stays short of the 8.5 dBm and 11.5% aimed at. No change
   at the choke's shunt loss or at the pre-driver's compression was run.

3.27 Mirror reference drawn in the core (kept)
   Notes 3.25 and 3.26 left the reference fingers as a schematic in the bias
   block, so on the wired core only M1 saw its source wiring. The two unit
   fingers moved into their own cell (ip/dievra_reference.sp), which the
   core instantiates on the new pins rep_g and rep_d, and which the bias and
   pre-driver benches place next to the bias block. layout/blocks.py draws
   them at the right end of M1's row, after a grounded dummy finger, as one
   drain-source-drain device. Their shared source strip carries two fingers'
   current like an inner strip of M1 and reaches the same m4 vss plate
   through M1's strip vias. The redrawn core passes DRC, LVS and the
   extraction check (``signoff run signoff/core.toml --only
   drc,lvs,pex``), and the extracted netlists keep one device line a finger,
   so each finger keeps its own mismatch draw. Single ``signoff sim`` runs
   on one thread gave these figures. On the wired core the dc bench gives
   20.13 mA at ss_cold (19.28 mA before) and a ratio of 0.5451, and 22.88 mA
   and 0.5454 at ff_cold. The mean source rise of an M1 finger is 8.58 mV
   and that of a reference finger 8.89 mV, so the wiring now costs 0.5% of
   the current instead of 4.6%. On the capacitance-only core the dc bench is
   unchanged (68.58 mW at tt, 20.22 mA at ss_cold, ratio 0.5430 at ff_cold).
   The schematic bias bench gives 0.786 mW and the pre-driver bench an S11
   of -23.3 dB at tt. pout_hi on the wired core at ss_hot, 2.48 GHz gives
   8.28 dBm and 10.65%, and pout_lo 4.92 dBm, so the stage current is no
   longer the cause of the high range's short margin.

4. Layout
---------

Each DRC, LVS or extraction failure met while drawing the core is listed
below with its cause and its fix. The drawing itself, its straps and its
path resistances are described in doc/layout_notes.rst.

Each DRC or LVS failure met while drawing is listed below with its cause and
its fix.

* Shifter, difftap and nsdm/psdm overlap: the 20 um output pfet (two 10 um
  fingers) reached the vdd_pa well tap. The rails are now placed above the
  tallest pfet finger that ip/ asks for.
* Bank section, LU.2 (n-diffusion more than 15 um from a p-tap): the switch
  rows of the large sections had a tap at the right end only. Each row now has
  a tap at both ends, and rows hold at most 34 fingers.
* Core LVS, two bank sections' bottom plates shorted to vss: where the MIM is
  wider than the switch rows (db0, pb1), the metal3 bottom plate covered the
  metal3 pad of the vss via stack. The vss trunk now sits right of the MIM.
* Core LVS, rfd open: the pre-driver's metal4 riser stopped 0.1 um short of
  the top-level riser (also a met4.2 spacing error). The risers now overlap.
* Core LVS, g1 open in the gate feed: the metal3 track started at Rg instead
  of at Pd1's drain. Tracks now start at the first device that they join.
* Gate feed, met3.6 (minimum area): an unconnected via pad on the second vbn
  strip, the same track fault.
* Pre-driver, LU.3 (p-diffusion more than 15 um from an n-tap): the 39 um
  header row had a well tap at its left end only. An n-tap strip with local
  interconnect now runs between the header and the load rows.
* Pre-driver, li.3: the local interconnect bridge to that tap strip left a
  0.06 um notch. The bridge now has the strip's height.
* Pre-driver, via3.4 (metal3 enclosure): the via3 row of the Rf to out strip
  began left of the strip. The strip now starts 0.4 um further left.
* DC path resistor, met3.6: its one-cut via stack left a metal3 pad of
  0.11 um2. The stack now has three cuts.
* Core, met5.2 (metal5 spacing): the widened m5 riser of the pb1 section came
  within 1.5 um of the m5 pad of the Rdc via stack. Both are vss, so the gap
  is now filled with metal5.
* Bank section, via2.1a, via3.1 and via4.1 (cut longer than one cut): the new
  m1 to m5 stack along the vss trunk overlapped the stack that core.py draws
  below the trunk, so cuts of the two arrays merged. The trunk stack now
  starts 3 um above the section's origin and is drawn only in sections of
  more than one row.
* Bank section, met4.2 and met4.5b: the m4 pads of those two stacks left a
  gap under 0.3 um. The trunk is now filled on m2, m3 and m4.
* Core, capm.2b and capm.11: the m3 feed from the Cc top plate down to the M1
  gate strap ended 0.6 um from Cc's bottom plate. The feed now runs on m4 and
  its m3 pad stays on the strap, more than 1.34 um from the MIM.
* Stage, met3.3c and met3.3d: the M1 gate strap came 0.35 um from the m3 vss
  strip while joined to the wide m3 feed pad. The strap moved away, and the
  vss strip was later replaced by via3 on each source strip.
* Stage, via3.5: via3 on the 0.33 um source strips had 0.065 um of m3 on
  both sides. Each source strip now has a 0.38 um m3 pad over its three cuts.
  A pad for each cut first left notches under 0.3 um (m3.2).
* Core LVS, both M2 gate nets shorted to vss: the m4 laid under the vss spine
  ran under Cg of segment B, whose top plate is m4 (also a MiM contact error
  from via4 under the capm). The m4 now stops 0.6 um below that MIM.
* Core LVS, Cc of segment B open from its gate strap: with the finger pairs
  in groups, the g1_B strap starts at the first B finger, right of the
  metal3 pad under the Cc feed. The pad now runs along the strap to it.
