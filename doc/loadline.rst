Loadline code search
====================

1. Run
------

The bank codes are searched on the intrinsic loadline of the output stage at each
corner and band edge. In each range every drain-bank and port-bank code is simulated.
The drain-bank code that gives the least loop area is kept for each port-bank code,
and of those the one whose resistance is nearest the Cripps line from a 0.8 V knee
is chosen. The record below was written by the command
``python3 scripts/loadline_sweep.py --config bench/records.toml --bench loadline_search --record doc/loadline.rst --corners tt ss_hot --edges 2.44G 2.48G`` on 2026-12-24, on the drawn core extracted with capacitance, the bias block and the coils as schematics.

2. Results
----------

The table gives the chosen codes and the line at the drive that swings the
intrinsic current to 95% of its quiescent value. Room is the least distance of a
chosen code from either end of its bank.

======  =====  =====  =============  =======  ========  ========  =========  =====  ====
Corner  Edge   Range  dbank / pbank  R (ohm)  Vmin (V)  Vmax (V)  Imax (mA)  Loop   Room
======  =====  =====  =============  =======  ========  ========  =========  =====  ====
tt      2.44G  hi     4 / 3          96       0.83      4.40      44.4       0.002  0
tt      2.44G  lo     4 / 0          105      1.32      3.70      24.6       0.006  0
tt      2.48G  hi     3 / 3          97       0.81      4.45      44.9       0.028  0
tt      2.48G  lo     3 / 0          108      1.30      3.74      24.6       0.027  0
ss_hot  2.44G  hi     3 / 3          94       0.76      4.23      43.1       0.029  0
ss_hot  2.44G  lo     3 / 0          105      1.27      3.50      23.2       0.020  0
ss_hot  2.48G  hi     3 / 3          95       0.74      4.25      42.9       0.010  0
ss_hot  2.48G  lo     3 / 0          106      1.25      3.52      23.1       0.025  0
======  =====  =====  =============  =======  ========  ========  =========  =====  ====

3. Failures
-----------

Every run gave a result.
