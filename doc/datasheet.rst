Dievra datasheet
================

2.4 GHz class-A transmit driver, SKY130

1. Description
--------------

Dievra drives a 50 ohm antenna port from a 50 ohm source across 2.40 to
2.48 GHz. A resistive-feedback pre-driver at 1.8 V feeds a cascode output
stage at 2.5 V, which is split into two gate-switched segments and fed
through an off-chip 6 nH choke. A pi network of a 5 nH series coil and two
switched MIM banks presents the load to the stage. The static pin
``range_hi`` selects one of two ranges: the high range runs both segments for
at least 8 dBm of output P1dB, and the low range runs segment A alone at 0.543
of the quiescent current (run R1). A small sequencer latches the range while
the driver is off, applies the bank codes of that range and enables the bias
and the segments in order, so the banks never switch with the stage on.

Both ranges run on the low-loss side of the pi network, with the port bank
near its all-off end, where the drain sees 99 to 108 ohm at 0.8 to 1.1 dB of
loss in the network (section 7). The drain bank trims the drawn drain's own
0.75 pF against the choke.

The drawn core (pre-driver, segments, level shifters, both banks and the
blocking capacitor) measures 383.2 by 191.3 um. The bias block and both coils
sit outside it.

2. Pins
-------

The IP top ``dievra`` has the pins below. Logic pins are 1.8 V CMOS levels
referred to ``vss``.

==========  =========  ========  ===================================================
Pin         Direction  Domain    Description
==========  =========  ========  ===================================================
rf_in       input      RF        50 ohm input, AC coupled inside (5 pF)
rf_out      output     RF        antenna port, 50 ohm, no DC, 10 kohm to vss inside
vdd         supply     1.8 V     pre-driver, bias, level shifters, sequencer
vdd_pa      supply     2.5 V     output stage through the choke, cascode bias, banks
vss         ground
iref        input      1.8 V     reference current, 100 uA sunk into a diode to vss
clk         input      1.8 V     reference clock, 32 MHz
rst_n       input      1.8 V     asynchronous reset, active low
tx_en       input      1.8 V     transmit enable, synchronised inside
range_hi    input      1.8 V     range select, 1 selects the high range
ready       output     1.8 V     sequence complete, output settled
==========  =========  ========  ===================================================

3. Operating conditions
-----------------------

Every figure of section 5 holds over the conditions below unless its row
names a corner.

=====================  ===================  ==============================================
Parameter              Range                Note
=====================  ===================  ==============================================
vdd_pa                 2.375 to 2.625 V     2.5 V, plus or minus 5%
vdd                    1.71 to 1.89 V       1.8 V, plus or minus 5%
Temperature            -40 to 85 C
Process                ss, tt, ff           resistor and MIM corners with the devices
Frequency              2.40 to 2.48 GHz
iref                   100 uA               sets the stage and pre-driver currents
clk                    32 MHz
Source and load        50 ohm
Choke                  6 nH, Q 10           0.3 ohm DC resistance
Series coil            5 nH, Q 10
=====================  ===================  ==============================================

The corners simulated are tt (1.8 and 2.5 V, 27 C), ss_hot (ss, 1.71 and
2.375 V, 85 C, resistors and MIM high), ss_cold (the same at -40 C) and
ff_cold (ff, 1.89 and 2.625 V, -40 C, resistors and MIM low).

4. Enable sequence
------------------

A rising ``tx_en`` passes a two-flop synchroniser. The sequencer then applies
the bank codes of the latched range, raises ``bias_en`` two cycles later,
turns segment A on after 16 cycles, segment B (high range only) after 4 more
and raises ``ready`` after 8 more. A falling ``tx_en`` drops ``ready`` first
and undoes the steps in reverse, 4 cycles apart. ``range_hi`` is latched only
while the driver is off, so a change of the pin while on takes effect at the
next enable. The diagram gives the high range in clock cycles at 32 MHz.

::

    clk          |_|‾|_|‾|_|‾|_ ... 31.25 ns period
    tx_en        __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________
    dbank,pbank  ==0==X=== codes of the latched range ============================X==0===
    bias_en      __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
    seg_en[0]    _____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________
    seg_en[1]    __________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________
    ready        _____________________________________________/‾‾‾‾\______________________
                   |<-4..5->|<---- 16 ------>|<-4->|<--8-->|   |<4>|<4>|<4>|<4>|

The table gives the waits as measured on transistors by the ctrl bench (run
R4, the synthesized sequencer netlist at every corner).

=================================  ============  =============
Interval                           Design        Measured
=================================  ============  =============
tx_en to bias_en                   4 to 5        4.13 to 4.16
bias_en to seg_en[0]               16            15.99 to 16.00
seg_en[0] to seg_en[1]             4             4.00
last segment to ready              8             8.00 to 8.01
ready off to seg_en[1] off         4             4.00
seg_en[1] off to seg_en[0] off     4             4.00
seg_en[0] off to bias_en off       4             4.00
=================================  ============  =============

In the low range segment B stays off, and ``ready`` follows segment A by 8
cycles. The whole way up takes 32 to 33 cycles from ``tx_en`` (1.004 us in run R4).

5. Characteristics
------------------

5.1 Runs
~~~~~~~~

Each figure names the run that made it.

====  =======================================================================================
Run   Command and netlist
====  =======================================================================================
R1    ``.ci/run`` on a clean clone of commit b589849 (1254 s and 121.5 CPU-minutes on 8 cores):
      ``signoff run`` on ``signoff/dievra.toml`` and ``signoff/core.toml``. The core is
      extracted with capacitance only, except in ``core.toml`` (with wire resistance); the
      bias block and the coils are schematics.
R2    ``make model`` of 2026-12-24 06:28 UTC (``doc/model.rst``): the model bench at every
      corner, fitted to the extracted core's sweep, then the model in Icarus Verilog, and
      one two-tone transient of the extracted core for the IM3 comparison.
R4    ``signoff sim signoff/dievra.toml ctrl --corner tt,ss_hot,ss_cold,ff_cold`` of
      2026-12-23 16:50 UTC: the synthesized sequencer on transistors (kit cells extracted).
      The sequencer's logic has not changed since; its codes have, and R1 reruns the bench.
R5    ``make plots`` of 2026-12-24 05:15 UTC (``scripts/plots.py``): pout_hi and pout_lo at
      tt and ss_hot, sparams and the loadline bench at tt, all on the extracted core.
R7    Scratch runs of 2026-12-24 on the drawn core, named where used: the transfer run
      (design note 3.19).
R8    ``make network`` of 2026-12-24 04:51 UTC (``doc/network.rst``): the output network
      at tt, ss_hot and ff_cold on the extracted core.
R9    ``make wired`` of 2026-12-25 01:08 UTC at commit 7e41398 (``doc/wired.rst``): pout_hi
      and pout_lo at every corner and band edge on the wired core, Magic's "rc" netlist
      with nrd=0 and nrs=0 on every MOS, with the reference drawn in the core and sweeps
      that dwell 6 ns a level.
R10   ``python3 scripts/stress_record.py`` of 2026-12-24 18:44 UTC (``doc/stress.rst``):
      the stress bench at ff_cold and pout_hi and pout_lo at ff_cold at each band edge, on
      the core extracted with capacitance only, before M1's fingers were grouped.
====  =======================================================================================

5.2 Table
~~~~~~~~~

The table lists every row of both sign-off configurations from run R1 with
its limit, the worst figure over the corners (and over 2.40, 2.44 and
2.48 GHz where the row sets the frequency, and over the mismatch samples
where it has any), where that worst figure lies and the spread of the
figures. Source names the netlist: extracted (the drawn core extracted with
capacitance only, with the bias block and coils as schematics), wired (the
rows of ``signoff/core.toml``, the drawn core with wire resistance, each MOS
terminal counted once), schematic (a block bench on its own), model (the
real-number model fitted to the extracted core at the same corner), RTL or
routed. The table is written by ``python3 scripts/readme_table.py --rst``
from the reports of run R1.
current_ratio, current_ratio_mismatch and current_ratio_wired are ratios of
the quiescent output-stage (choke) currents with no RF drive, and are not
held at P1dB. pdc_quiescent is judged at tt alone, as the specification
states it, so its figure bounds no other corner.

===================================  ===========================  ===============  =======================  ============================  =========  ======
Row                                  Limit                        Worst            Where                    Values (count)                Source     Status
===================================  ===========================  ===============  =======================  ============================  =========  ======
p1db_hi                              at least 8                   9.00136 dBm      ss_hot freq=2.48G        9.0014 to 11.899 (12)         extracted  pass
p1db_lo                              at least 4                   5.66636 dBm      ss_hot freq=2.48G        5.6664 to 8.6221 (12)         extracted  pass
current_ratio                        at most 0.55                 0.542974         ff_cold                  0.54294 to 0.54297 (4)        extracted  pass
pae_hi                               at least 10                  12.4973 %        ss_hot freq=2.48G        12.497 to 19.678 (12)         extracted  pass
pdc_quiescent                        at most 70                   68.5806 mW       tt only                  ..                            extracted  pass
gain_hi                              at least 12                  24.4537 dB       ss_hot                   24.454 to 27.054 (4)          extracted  pass
s11_hi                               at most -10                  -11.3906 dB      ss_hot                   -24.109 to -11.391 (4)        extracted  pass
s11_lo                               at most -10                  -12.8283 dB      ss_hot                   -20.078 to -12.828 (4)        extracted  pass
k_hi                                 at least 1                   6.89191          ss_cold                  6.8919 to 8.2788 (4)          extracted  pass
delta_hi                             at most 1                    0.960806         ff_cold                  0.9452 to 0.96081 (4)         extracted  pass
k_lo                                 at least 1                   8.20672          ss_cold                  8.2067 to 9.9496 (4)          extracted  pass
delta_lo                             at most 1                    0.959281         ff_cold                  0.9433 to 0.95928 (4)         extracted  pass
function_tt                          at least 12                  25.3722 dB       tt                       ..                            extracted  pass
function                             at least 12                  24.0255 dB       ss_hot                   24.026 to 26.427 (4)          extracted  pass
startup                              at least 1                   1                tt                       1 to 1 (4)                    extracted  pass
stability_idle                       at most 1                    0.000119783 mV   ss_hot                   1.2171e-06 to 0.00011978 (4)  extracted  pass
current_ratio_mismatch               at most 0.55                 0.547168         tt sample 6              0.53901 to 0.54717 (10)       extracted  pass
gain_hi_mismatch                     at least 12                  25.3832 dB       tt sample 10             25.383 to 25.791 (10)         extracted  pass
im3_hi                               at most -30                  -37.1332 dBc     ss_hot                   -42.548 to -37.133 (4)        model      pass
model_p1db                           at most 0.5                  0.177779 dB      tt                       0.12961 to 0.17778 (4)        model      pass
model_gain                           at most 0.5                  0.000420844 dB   ss_cold                  0.00021474 to 0.00042084 (4)  model      pass
logic_bench                          at most 0                    0                tt                       ..                            RTL        pass
logic_reset                          at most 0                    0                tt                       ..                            RTL        pass
logic_setup                          at least 0                   18.9317 ns       tt                       ..                            routed     pass
logic_hold                           at least 0                   0.156755 ns      tt                       ..                            routed     pass
logic_route                          at most 0                    0                tt                       ..                            routed     pass
startup_lo                           at least 1                   1                tt                       1 to 1 (4)                    extracted  pass
stability_idle_lo                    at most 1                    4.55494e-05 mV   ss_hot                   1.1787e-07 to 4.5549e-05 (4)  extracted  pass
function_lo                          at least 12                  19.4485 dB       ss_hot                   19.448 to 22.124 (4)          extracted  pass
codes_hi                             at least 1                   1                tt                       1 to 1 (4)                    extracted  pass
codes_lo                             at least 1                   1                tt                       1 to 1 (4)                    extracted  pass
gain_agree_hi                        at most 0.5                  0.2867 dB        ss_cold                  0.0018 to 0.2867 (4)          extracted  pass
gain_agree_lo                        at most 0.5                  0.3278 dB        ss_hot                   0.0541 to 0.3278 (4)          extracted  pass
cascode_node                         at most 1.8                  1.23685 V        ff_cold freq=2.44G       1.0633 to 1.2369 (4)          extracted  pass
choke_drop                           at most 50                   6.93182 mV       ff_cold                  6.0673 to 6.9318 (4)          extracted  pass
predriver_match                      at most -10                  -13.9205 dB      ff_cold                  -23.293 to -13.921 (4)        schematic  pass
bias_power                           at most 1                    0.9523268 mW     ff_cold                  0.63236 to 0.95233 (4)        schematic  pass
choke_rdc                            at most 1.5                  0.3 ohm          tt                       0.3 to 0.3 (4)                schematic  pass
seq_bias_wait                        at least 15.5, at most 16.5  15.99481 cycles  ff_cold                  15.995 to 15.997 (4)          schematic  pass
seq_segment_wait                     at least 3.5, at most 4.5    4.002896 cycles  ff_cold                  4.0007 to 4.0029 (4)          schematic  pass
seq_ready_wait                       at least 7.5, at most 8.5    8.003437 cycles  ss_cold                  8.002 to 8.0034 (4)           schematic  pass
seq_ready_wait_lo                    at least 7.5, at most 8.5    8.00416 cycles   ss_cold                  8.0029 to 8.0042 (4)          schematic  pass
seq_codes_hi                         at least 1                   1                tt                       1 to 1 (4)                    schematic  pass
seq_port_hi                          at least 1                   1                tt                       1 to 1 (4)                    schematic  pass
seq_codes_lo                         at least 1                   1                tt                       1 to 1 (4)                    schematic  pass
seq_port_lo                          at least 1                   1                tt                       1 to 1 (4)                    schematic  pass
seq_range_lo                         at least 1                   1                tt                       1 to 1 (4)                    schematic  pass
seq_reset                            at least 1                   1                tt                       1 to 1 (4)                    schematic  pass
loadline_room                        at least 1                   1                tt                       ..                            extracted  pass
knee_overdrive                       at least 0.5                 0.7406989 V      ss_cold                  0.7407 to 0.91807 (4)         schematic  pass
knee_m1_saturation                   at least 0                   0.0086104 V      ss_hot                   0.0086104 to 0.22142 (4)      schematic  pass
quiescent_current                    at least 20                  20.2244 mA       ss_cold                  20.224 to 23.106 (4)          extracted  pass
quiescent_current_mismatch           at least 20                  20.2599 mA       tt sample 10             20.26 to 24.11 (10)           extracted  pass
p1db_lo_mismatch                     at least 4                   6.73984 dBm      tt freq=2.48G sample 10  6.7398 to 7.6402 (10)         extracted  pass
model_p1db_lo                        at most 0.5                  0.265483 dB      ss_hot                   0.18342 to 0.26548 (4)        model      pass
model_gain_lo                        at most 0.5                  0.00055166 dB    ss_cold                  0.00020434 to 0.00055166 (4)  model      pass
im3_agree                            at most 3                    2.32977 dB       ss_cold                  0.56308 to 2.3298 (4)         model      pass
stress_off_m2_vdg                    at most 5.5                  5.11611 V        ff_cold                  ..                            extracted  pass
core_gain_hi (core.toml)             at least 12                  22.8435 dB       ss_hot                   22.843 to 25.626 (4)          wired      pass
p1db_hi_wired (core.toml)            at least 8                   8.24476 dBm      ss_hot freq=2.48G        ..                            wired      pass
p1db_lo_wired (core.toml)            at least 4                   4.88121 dBm      ss_hot freq=2.48G        ..                            wired      pass
pae_hi_wired (core.toml)             at least 10                  10.6 %           ss_hot freq=2.48G        ..                            wired      pass
quiescent_current_wired (core.toml)  at least 20                  20.125 mA        ss_cold                  ..                            wired      pass
current_ratio_wired (core.toml)      at most 0.55                 0.545381         ff_cold                  ..                            wired      pass
===================================  ===========================  ===============  =======================  ============================  =========  ======

Every row is met. P1dB keeps 1.00 dB in the high range and 1.67 dB in the
low range at ss_hot, 2.48 GHz, the corner that sets both, on the core
extracted with capacitance only, and 0.24 dB and 0.88 dB on the wired core.
Both stretch rows, which signoff prints as notes, are met: p1db_hi_stretch
reads 10.27 dBm at tt, 2.48 GHz and im3_1mhz_stretch -37.40 dBc at ss_hot
(run R1). The model rows compare the model with the transistor sweep of the
same corner at 2.44 GHz, and im3_agree compares the committed model's IM3
with a two-tone run of the extracted core at the same input (section 8).

The knee rows hold a copy of segment A with its drain at the 0.5 V knee of
the power budget while its vbn is ramped over 1 us until it carries twice
segment A's quiescent current, the class-A peak. This is an operating point
taken slowly, not the stage under RF drive. M2's overdrive there is 0.74 to
0.92 V, and M1 keeps 9 mV above its saturation voltage at ss_hot.

The transistor rows see the drawn core extracted with capacitance only,
except the rows marked wired, which ``signoff/core.toml`` judges on Magic's
"rc" netlist with nrd=0 and nrs=0 on every MOS, so that each terminal's
diffusion and contacts count once. At ss_hot, 2.48 GHz, the worst corner and
band edge, the high range gives 8.24 dBm of P1dB and 10.60% PAE there and the
low range 4.88 dBm (run R1); the high range keeps 0.24 dB and 0.60 points,
short of the 0.5 dB and 1.5 points aimed at. The quiescent current reads
20.13 mA at ss_cold and the current ratio 0.5454 at ff_cold on the same
netlist (run R1). ``doc/wired.rst`` gives both ranges at every corner and
band edge (run R9).

The stress bench drives both ranges at ff_cold at P1dB plus 3 dB into a 2:1
load at four phases and measures every device and capacitor class
(``doc/stress.rst``). The off segment's M2 sees 5.12 V from drain to
gate against its 5.5 V gate rating (run R1), the only class within 10% of
its rating, and row stress_off_m2_vdg holds it. Every MIM stays within the
5.0 V of cap_mim_m3_1: the upper MIM of a drain-bank section that is on
reaches 4.318 V, and at P1dB into 50 ohm at ff_cold the drain-bank MIMs reach
at most 3.83 V over the band (run R10).

The flow's slack rows give the least slack of the routed sequencer over the
slow view (ss_n40C_1v60) and the fast view (ff_n40C_1v95), with a 5% derate,
at 32 MHz. The routed design has no DRC or antenna violation.

6. Typical curves
-----------------

Output power and gain against the available input power, both ranges, at tt
and ss_hot, 2.48 GHz (run R5, extracted core). Each sweep stops at its
first point past 1 dB of compression, marked x.

.. image:: img/pout_gain.png

PAE against output power, high range, tt and ss_hot, 2.48 GHz (run R5,
extracted core).

.. image:: img/pae.png

S11 and S21 from 0.1 to 10 GHz, both ranges, tt (run R5, extracted core).

.. image:: img/sparams.png

Rollett K and |delta| from 0.1 to 10 GHz, both ranges, tt (run R5, extracted
core).

.. image:: img/stability.png

Two-tone IM3 against the output power a tone, both ranges, at 40 and 1 MHz
spacing (run R2, model fitted at tt).

.. image:: img/im3.png

7. Output network and loadline
------------------------------

The table gives the resistance at the drain and the network's loss at the
sequencer's codes, from the network bench on the extracted core (run R8,
``doc/network.rst``). The loss includes the on drain sections, and the
second figure adds the choke's share.

=======  =====  ===============  ==================  ===============
Corner   Range  R at 2.44 GHz    Loss, network       Loss with choke
=======  =====  ===============  ==================  ===============
tt       high   102.8 ohm        0.92 dB             1.45 dB
tt       low    105.3 ohm        0.89 dB             1.43 dB
ss_hot   high   101.0 ohm        1.04 dB             1.56 dB
ss_hot   low    103.5 ohm        0.99 dB             1.53 dB
ff_cold  high   103.9 ohm        0.83 dB             1.37 dB
ff_cold  low    106.2 ohm        0.82 dB             1.37 dB
=======  =====  ===============  ==================  ===============

The resistances lie below the specification's 180 and 360 ohm and between
the two ranges' Cripps lines from a 0.8 V knee (about 76 and 139 ohm). The
Q 10 series coil loses 3 dB or more where the port capacitance takes the
resistance up to those values, and the stage compresses on M1's
transconductance before its drain reaches the knee, so below about 100 ohm
the high range's line is current-limited (design notes 3.12, 3.16 and 3.18).
The loadline search on the extracted core closes the intrinsic loop at drain
code 4 in both ranges at tt, 2.44 GHz (``doc/loadline.rst``), and the
sequencer takes drain code 3, where the small-signal susceptance crosses
zero at ss_hot, 2.48 GHz, the corner that sets P1dB (design note 3.19).

The plot gives the intrinsic drain current against the drain voltage at the
sequencer's codes in each range, with the line from (Vmin, Imax) to (Vmax,
0), at tt and 2.48 GHz (run R5, loadline bench on the extracted core).

.. image:: img/loadline.png

8. Behavioural model
--------------------

``model/dievra_model.sv`` is a real-number SystemVerilog model on the
complex envelope. AM-AM follows Rapp and AM-PM follows Saleh, with one set
for each range, and a first-order bias state with the time constant of the
stage's answer to an envelope step scales the gain while the bias settles.
``ready`` gates the output. The model bench fits one set for each range at its
own corner from a stepped sweep and a step on the extracted core, and the
committed sets are ``model/params_CORNER.txt``. The table gives those of tt
(run R2).

=========  ===========  ===========  ==========================================
Parameter  High range   Low range    Meaning
=========  ===========  ===========  ==========================================
gain       19.04        11.3         small-signal voltage gain, V/V
sat        1.667        1.41         Rapp saturation at the output, V peak
smooth     1.41         1.12         Rapp smoothness p
pm_alpha   -26.1        -8.1         Saleh AM-PM, rad/V^2
pm_beta    15.54        1.368        Saleh AM-PM, 1/V^2
tau_ns     34.5         30.3         bias time constant, ns
memory     1.88         2.19         gain change per V^2 of unsettled bias
=========  ===========  ===========  ==========================================

The model's IM3 at 40 MHz spacing lies 0.62 to 2.36 dB above that of a
two-tone transient of the extracted core at the same input, so the model is
pessimistic at every corner (run R2). At the output power where the 40 MHz
IM3 is -30 dBc (6.84 dBm mean at tt), a pi/4-DQPSK and an 8DPSK burst
(1 Msym/s, root-raised cosine 0.4) leave the model with 0.92% and 0.94% RMS
EVM. ``doc/model.rst`` holds the IM3 sweeps and the modulated records at
every corner.

9. Layout
---------

The drawn core passes KLayout's and Magic's DRC and the netgen LVS (run R1,
``signoff/core.toml``). The picture is made by ``make layout-png``.

.. image:: img/core_layout.png
