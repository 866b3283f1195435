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
of the current. A small sequencer latches the range while the driver is off,
applies the bank codes of that range and enables the bias and the segments in
order, so the banks never switch with the stage on.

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
R1    ``.ci/run`` on a clean clone of commit ddf15e6 (1654 s and 185.3 CPU-minutes on 8 cores):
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

The table lists every row of the sign-off configuration with its limit, the
figure at the typical corner and the worst over the corners (and over 2.40,
2.44 and 2.48 GHz where the row sets the frequency). Source names the
netlist: extracted (the drawn core extracted, with the bias block and coils
as schematics), schematic (a block bench on its own), model (the
real-number model fitted to the extracted core at the same corner), RTL or
routed.

===========================  ===========  ===========  ===========  =============  ==========  ===
Row                          Limit        Typical      Worst        Where          Source      Run
===========================  ===========  ===========  ===========  =============  ==========  ===
p1db_hi                      >= 8 dBm     10.34        9.06         ss_hot 2.48G   extracted   R1
p1db_lo                      >= 4 dBm     7.26         5.76         ss_hot 2.48G   extracted   R1
pae_hi                       >= 10 %      15.31        12.63        ss_hot 2.48G   extracted   R1
current_ratio                <= 0.55      0.5430       0.5430       ff_cold        extracted   R1
pdc_quiescent                <= 70 mW     68.58                     tt only        extracted   R1
gain_hi                      >= 12 dB     25.61        24.41        ss_hot         extracted   R1
s11_hi                       <= -10 dB    -16.20       -11.31       ss_hot         extracted   R1
s11_lo                       <= -10 dB    -18.42       -12.75       ss_hot         extracted   R1
k_hi                         >= 1         7.50         6.82         ss_cold        extracted   R1
delta_hi                     <= 1         0.9538       0.9608       ff_cold        extracted   R1
k_lo                         >= 1         8.88         8.10         ss_cold        extracted   R1
delta_lo                     <= 1         0.9521       0.9593       ff_cold        extracted   R1
function_tt                  >= 12 dB     25.27                     tt only        extracted   R1
function                     >= 12 dB     25.27        24.00        ss_hot         extracted   R1
function_lo                  >= 12 dB     20.83        19.51        ss_hot         extracted   R1
startup, startup_lo          >= 1         1.00         1.00         every corner   extracted   R1
stability_idle               <= 1 mV      1.9e-05      1.2e-04      ss_hot         extracted   R1
stability_idle_lo            <= 1 mV      4.7e-06      4.6e-05      ss_hot         extracted   R1
gain_agree_hi                <= 0.5 dB    0.0830       0.2622       ss_cold        extracted   R1
gain_agree_lo                <= 0.5 dB    0.0216       0.2254       ss_hot         extracted   R1
codes_hi, codes_lo           >= 1         1.00         1.00         every corner   extracted   R1
current_ratio_mismatch       <= 0.55                   0.5468       tt sample 1    extracted   R1
gain_hi_mismatch             >= 12 dB                  25.46        tt sample 3    extracted   R1
quiescent_current            >= 20 mA     21.88        20.22        ss_cold        extracted   R1
quiescent_current_mismatch   >= 20 mA                  20.73        tt sample 6    extracted   R1
p1db_lo_mismatch             >= 4 dBm                  7.07         tt sample 3    extracted   R1
cascode_node                 <= 1.8 V     1.17         1.24         ff_cold 2.44G  extracted   R1
choke_drop                   <= 50 mV     6.56         6.93         ff_cold        extracted   R1
predriver_match              <= -10 dB    -23.29       -13.92       ff_cold        schematic   R1
bias_power                   <= 1 mW      0.7855       0.9523       ff_cold        schematic   R1
knee_overdrive               >= 0.5 V     0.8787       0.7407       ss_cold        schematic   R1
knee_m1_saturation           >= 0 V       0.1187       8.6e-03      ss_hot         schematic   R1
choke_rdc                    <= 1.5 ohm   0.3000       0.3000       every corner   schematic   R1
loadline_room                >= 1         1.00                      tt only        extracted   R1
stress_off_m2_vdg            <= 5.5 V                  5.13         ff_cold only   extracted   R1
core_gain_hi (core.toml)     >= 12 dB                  22.37        ss_hot         extr. + R   R1
seq_bias_wait                16 +- 0.5    16.00        15.99        ss_cold        schematic   R1
seq_segment_wait             4 +- 0.5     4.00         4.00         ss_cold        schematic   R1
seq_ready_wait               8 +- 0.5     8.00         8.00         ss_hot         schematic   R1
seq_ready_wait_lo            8 +- 0.5     8.00         8.01         ss_cold        schematic   R1
seq_codes_hi, seq_port_hi    >= 1         1.00         1.00         every corner   schematic   R1
seq_codes_lo, seq_port_lo    >= 1         1.00         1.00         every corner   schematic   R1
seq_range_lo, seq_reset      >= 1         1.00         1.00         every corner   schematic   R1
im3_hi                       <= -30 dBc   -39.71       -37.23       ss_hot         model       R1
model_p1db                   <= 0.5 dB    0.1412       0.1563       ss_cold        model       R1
model_gain                   <= 0.5 dB    1.3e-04      2.2e-04      ss_cold        model       R1
model_p1db_lo                <= 0.5 dB    0.1307       0.1896       ss_hot         model       R1
model_gain_lo                <= 0.5 dB    1.2e-04      2.6e-04      ss_cold        model       R1
im3_agree                    <= 3 dB      1.01         2.36         ss_cold        model       R1
logic_bench                  0 failures   0                         no corners     RTL         R1
logic_reset                  0 unknowns   0                         no corners     RTL         R1
logic_setup                  >= 0 ns      18.93                     slow and fast  routed      R1
logic_hold                   >= 0 ns      0.1568                    slow and fast  routed      R1
logic_route                  0            0                         routed once    routed      R1
p1db_hi_stretch              >= 10 dBm    10.34                     tt 2.48G       extracted   R1
im3_1mhz_stretch             <= -35 dBc   -39.99       -37.52       ss_hot         model       R1
===========================  ===========  ===========  ===========  =============  ==========  ===

The typical column of a row that sets the frequency is the worst of the three
frequencies at tt. Every row is met. P1dB keeps 1.06 dB in the high range and
1.76 dB in the low range at ss_hot, 2.48 GHz, the corner that sets both, and
both stretch rows are met. The model rows compare the model with the
transistor sweep of the same corner at 2.44 GHz, and im3_agree compares the
committed model's IM3 with a two-tone run of the extracted core at the same
input (section 8).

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
(``doc/stress.rst``). The off segment's M2 sees STRESS_VDG V from drain to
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
