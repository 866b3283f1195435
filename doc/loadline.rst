Loadline code search
====================

1. Run
------

The bank codes are searched on the intrinsic loadline of the output stage at each
corner and band edge. In each range every drain-bank and port-bank code is simulated.
The drain-bank code that gives the least loop area is kept for each port-bank code,
and of those the one whose resistance is nearest the Cripps line from a 0.8 V knee
is chosen. The record below was written by the command
``python3 scripts/loadline_sweep.py`` on 2026-12-23, on the schematic netlists.

2. Results
----------

The table gives the chosen codes and the line at the drive that swings the
intrinsic current to 95% of its quiescent value. Room is the least distance of a
chosen code from either end of its bank.

=======  =====  =====  =============  =======  ========  ========  =========  =====  ====
Corner   Edge   Range  dbank / pbank  R (ohm)  Vmin (V)  Vmax (V)  Imax (mA)  Loop   Room
=======  =====  =====  =============  =======  ========  ========  =========  =====  ====
tt       2.40G  hi     2 / 1          84       0.83      4.36      46.9       0.001  1
tt       2.40G  lo     6 / 2          135      1.01      3.99      24.4       0.066  1
tt       2.48G  hi     2 / 1          88       0.76      4.46      46.8       0.052  1
tt       2.48G  lo     5 / 2          147      0.97      4.04      23.8       0.072  1
ss_hot   2.40G  hi     2 / 1          84       0.71      4.27      46.7       0.021  1
ss_hot   2.40G  lo     5 / 2          139      0.89      3.88      23.8       0.088  1
ss_hot   2.48G  hi     2 / 3          93       0.23      5.36      48.8       0.060  0
ss_hot   2.48G  lo     4 / 2          152      0.77      4.05      24.6       0.052  0
ss_cold  2.40G  hi     3 / 3          94       0.23      5.30      50.1       0.031  0
ss_cold  2.40G  lo     5 / 2          149      0.86      3.92      23.5       0.079  0
ss_cold  2.48G  hi     2 / 3          87       0.19      5.50      50.5       0.044  0
ss_cold  2.48G  lo     1 / 0          98       1.31      3.41      23.6       0.069  0
ff_cold  2.40G  hi     2 / 1          84       0.92      4.48      47.2       0.018  0
ff_cold  2.40G  lo     7 / 3          142      1.06      4.20      24.8       0.009  0
ff_cold  2.48G  hi     2 / 1          89       0.85      4.59      47.3       0.025  1
ff_cold  2.48G  lo     6 / 2          138      1.08      4.17      24.8       0.033  1
=======  =====  =====  =============  =======  ========  ========  =========  =====  ====

3. Failures
-----------

Every run gave a result.
