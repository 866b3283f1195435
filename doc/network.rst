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
was written by scripts/network_record.py on 2026-12-24 04:51 UTC from the command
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
tt       hi     2.40  101.06   1.408      0.885               753.7         4.92
tt       hi     2.44  102.81   1.448      0.9153              753.2         4.24
tt       hi     2.48  104.56   1.488      0.9462              752.7         3.64
tt       lo     2.40  103.53   1.394      0.8571              750.2         4.79
tt       lo     2.44  105.31   1.432      0.8861              749.9         4.1
tt       lo     2.48  107.07   1.471      0.9156              749.5         3.51
ss_hot   hi     2.40  99.379   1.519      1.005               764.3         4.12
ss_hot   hi     2.44  101.01   1.564      1.041               763.8         3.57
ss_hot   hi     2.48  102.63   1.609      1.078               763.3         3.05
ss_hot   lo     2.40  101.9    1.489      0.9605              761.2         3.95
ss_hot   lo     2.44  103.53   1.531      0.9947              760.8         3.41
ss_hot   lo     2.48  105.15   1.574      1.029               760.5         2.88
ff_cold  hi     2.40  102.06   1.336      0.8072              739.2         6.07
ff_cold  hi     2.44  103.91   1.372      0.8336              738.9         5.3
ff_cold  hi     2.48  105.77   1.409      0.8604              738.6         4.54
ff_cold  lo     2.40  104.36   1.332      0.7907              736           5.97
ff_cold  lo     2.44  106.24   1.367      0.8162              735.8         5.2
ff_cold  lo     2.48  108.12   1.403      0.8421              735.6         4.43
=======  =====  ====  =======  =========  ==================  ============  =============

3. Every port code
------------------

The table gives the same figures at 2.44 GHz for each port code, with the
drain bank at the sequencer's code.

=======  =====  =========  =======  =========  =============
Corner   Range  Port code  R (ohm)  Loss (dB)  Tuned at code
=======  =====  =========  =======  =========  =============
tt       hi     0          107.44   1.435      3.93
tt       hi     1          105.31   1.432      4.04
tt       hi     2          102.81   1.448      4.24
tt       hi     3          100.9    1.45       4.39
tt       lo     0          107.44   1.435      3.98
tt       lo     1          105.31   1.432      4.1
tt       lo     2          102.81   1.448      4.3
tt       lo     3          100.9    1.45       4.46
ss_hot   hi     0          105.89   1.527      3.24
ss_hot   hi     1          103.53   1.531      3.37
ss_hot   hi     2          101.01   1.564      3.57
ss_hot   hi     3          98.972   1.574      3.73
ss_hot   lo     0          105.89   1.527      3.28
ss_hot   lo     1          103.53   1.531      3.41
ss_hot   lo     2          101.01   1.564      3.62
ss_hot   lo     3          98.972   1.574      3.78
ff_cold  hi     0          108.1    1.373      5.03
ff_cold  hi     1          106.24   1.367      5.13
ff_cold  hi     2          103.91   1.372      5.3
ff_cold  hi     3          102.21   1.369      5.43
ff_cold  lo     0          108.1    1.373      5.1
ff_cold  lo     1          106.24   1.367      5.2
ff_cold  lo     2          103.91   1.372      5.37
ff_cold  lo     3          102.21   1.369      5.5
=======  =====  =========  =======  =========  =============

4. Failures
-----------

Every run gave a result.
