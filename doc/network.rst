Output network record
=====================

1. Run
------

The network bench drives the drain node with a 1 A AC current while an
ammeter joins the M2 drains to it, so that one AC run splits the node's
admittance into the devices' part and the network's part (choke, drain bank,
Cblk, series coil, port bank, the 100 fF pad and the 50 ohm port). The core
is the drawn layout extracted with capacitance, the bias block and the coils
are schematics, and the stage is biased in the range under test. This file
was written by scripts/network_record.py on 2026-12-24 04:20 UTC from the command
``signoff sim bench/records.toml network --corner tt,ss_hot,ff_cold --samples 0 --out build/records/network -j 1``.

2. At the sequencer's codes
---------------------------

The table gives the resistance at the drain (choke included), the loss from
the drain to the port with and without the choke's share, the devices'
capacitance, and the drain code at which the node's small-signal
susceptance crosses zero at the sequencer's port code.

=======  =====  ====  =======  =========  ==================  ============  =============
Corner   Range  GHz   R (ohm)  Loss (dB)  Without choke (dB)  Devices (fF)  Tuned at code
=======  =====  ====  =======  =========  ==================  ============  =============
tt       hi     2.40  100.23   1.444      0.9255              753.7         4.92
tt       hi     2.44  101.93   1.485      0.9578              753.2         4.24
tt       hi     2.48  103.62   1.527      0.9908              752.7         3.64
tt       lo     2.40  102.66   1.431      0.8987              750.2         4.79
tt       lo     2.44  104.38   1.471      0.9298              749.9         4.1
tt       lo     2.48  106.08   1.511      0.9616              749.6         3.51
ss_hot   hi     2.40  98.057   1.578      1.071               764.3         4.12
ss_hot   hi     2.44  99.599   1.625      1.11                763.8         3.57
ss_hot   hi     2.48  101.13   1.673      1.15                763.3         3.05
ss_hot   lo     2.40  100.51   1.548      1.028               761.2         3.95
ss_hot   lo     2.44  102.05   1.594      1.065               760.8         3.41
ss_hot   lo     2.48  103.58   1.64       1.104               760.5         2.88
ff_cold  hi     2.40  101.57   1.357      0.8312              739.2         6.07
ff_cold  hi     2.44  103.39   1.394      0.8586              738.9         5.3
ff_cold  hi     2.48  105.21   1.432      0.8866              738.6         4.54
ff_cold  lo     2.40  103.85   1.354      0.8152              736           5.97
ff_cold  lo     2.44  105.69   1.39       0.8419              735.8         5.2
ff_cold  lo     2.48  107.53   1.427      0.869               735.6         4.43
=======  =====  ====  =======  =========  ==================  ============  =============

3. Every port code
------------------

The table gives the same figures at 2.44 GHz for each port code, with the
drain bank at the sequencer's code.

=======  =====  =========  =======  =========  =============
Corner   Range  Port code  R (ohm)  Loss (dB)  Tuned at code
=======  =====  =========  =======  =========  =============
tt       hi     0          106.48   1.474      3.93
tt       hi     1          104.38   1.471      4.04
tt       hi     2          101.93   1.485      4.24
tt       hi     3          100.05   1.487      4.39
tt       lo     0          106.48   1.474      3.98
tt       lo     1          104.38   1.471      4.1
tt       lo     2          101.93   1.485      4.3
tt       lo     3          100.05   1.487      4.46
ss_hot   hi     0          104.35   1.591      3.24
ss_hot   hi     1          102.05   1.594      3.37
ss_hot   hi     2          99.599   1.625      3.57
ss_hot   hi     3          97.619   1.634      3.73
ss_hot   lo     0          104.35   1.591      3.28
ss_hot   lo     1          102.05   1.594      3.41
ss_hot   lo     2          99.599   1.625      3.62
ss_hot   lo     3          97.619   1.634      3.78
ff_cold  hi     0          107.53   1.396      5.03
ff_cold  hi     1          105.69   1.39       5.13
ff_cold  hi     2          103.39   1.394      5.3
ff_cold  hi     3          101.7    1.391      5.43
ff_cold  lo     0          107.53   1.396      5.1
ff_cold  lo     1          105.69   1.39       5.2
ff_cold  lo     2          103.39   1.394      5.37
ff_cold  lo     3          101.7    1.391      5.5
=======  =====  =========  =======  =========  =============

4. Failures
-----------

Every run gave a result.
