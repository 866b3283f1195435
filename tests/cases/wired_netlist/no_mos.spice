* The bank's MIM and its return, with no MOS
.subckt mim top bp vss
X0 top bp__a_1t0 sky130_fd_pr__cap_mim_m3_1 l=5.9 w=5.9
Rw0 bp__a_1t0 bp 0.04
Rw1 bp vss 24.9
Cw0 bp vss 2.1e-15
.ends mim
