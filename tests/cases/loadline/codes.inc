* Bank codes, written by hand for the loadline tests

.param dbank_hi   = 5
.param pbank_hi   = 2
.param dbank_lo   = 0
.param pbank_lo   = 1
