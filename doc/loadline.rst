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
tt       2.40G  hi     1 / 1          88       0.84      4.34      43.5       0.049  1
tt       2.40G  lo     5 / 2          142      1.07      3.92      21.8       0.050  1
tt       2.48G  hi     1 / 1          93       0.75      4.46      43.6       0.003  1
tt       2.48G  lo     4 / 2          156      0.94      4.08      22.1       0.037  1
ss_hot   2.40G  hi     1 / 1          88       0.80      4.17      41.4       0.052  1
ss_hot   2.40G  lo     4 / 2          149      0.89      3.90      21.7       0.020  1
ss_hot   2.48G  hi     1 / 1          94       0.73      4.26      41.1       0.002  1
ss_hot   2.48G  lo     3 / 2          162      0.77      4.06      22.3       0.014  1
ss_cold  2.40G  hi     1 / 1          88       0.78      4.24      43.4       0.046  1
ss_cold  2.40G  lo     4 / 2          158      0.84      3.96      22.2       0.007  1
ss_cold  2.48G  hi     2 / 3          107      0.19      5.29      44.0       0.002  0
ss_cold  2.48G  lo     3 / 2          169      0.72      4.14      23.1       0.022  0
ff_cold  2.40G  hi     2 / 1          88       0.95      4.34      42.1       0.040  0
ff_cold  2.40G  lo     6 / 3          149      1.13      4.11      21.9       0.019  0
ff_cold  2.48G  hi     1 / 1          93       0.84      4.57      43.9       0.005  0
ff_cold  2.48G  lo     5 / 3          163      1.00      4.25      22.0       0.052  0
=======  =====  =====  =============  =======  ========  ========  =========  =====  ====

3. Failures
-----------

Every run gave a result.
