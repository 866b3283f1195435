Loadline code search
====================

1. Run
------

The bank codes are searched on the intrinsic loadline of the output stage at each
corner and band edge. In each range every drain-bank and port-bank code is simulated.
The drain-bank code that gives the least loop area is kept for each port-bank code,
and of those the one whose resistance is nearest the Cripps line from a 0.8 V knee
is chosen. The record below was written by the command
``python3 scripts/loadline_sweep.py --config bench/loadline_drawn.toml --bench loadline_drawn --record build/records/loadline_drawn_tt.rst --corners tt --edges 2.44G`` on 2026-12-23, on the drawn core extracted with capacitance, the bias block and the coils as schematics.

2. Results
----------

The table gives the chosen codes and the line at the drive that swings the
intrinsic current to 95% of its quiescent value. Room is the least distance of a
chosen code from either end of its bank.

======  =====  =====  =============  =======  ========  ========  =========  =====  ====
Corner  Edge   Range  dbank / pbank  R (ohm)  Vmin (V)  Vmax (V)  Imax (mA)  Loop   Room
======  =====  =====  =============  =======  ========  ========  =========  =====  ====
tt      2.44G  hi     0 / 3          96       0.23      5.56      48.5       0.045  0
tt      2.44G  lo     1 / 2          160      0.77      4.35      26.0       0.012  0
======  =====  =====  =============  =======  ========  ========  =========  =====  ====

3. Failures
-----------

Every run gave a result.
