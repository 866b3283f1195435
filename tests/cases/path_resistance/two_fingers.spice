* two bank-switch fingers, written by hand for the path resistance tests
.subckt top bp vss en
X1 bp__a en vss__s1 vss__b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X2 bp__a en vss__s2 vss__b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
R1 vss__s1 vss__m 1.0
R2 vss__s2 vss__m 3.0
R3 vss__m vss 0.5
R4 bp__a bp 0.2
.ends top
