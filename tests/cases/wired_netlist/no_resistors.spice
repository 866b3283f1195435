* The same two fingers extracted with capacitance only
.subckt pair x g s vss
X0 x g s vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 x g s vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
Cw0 x vss 1.5e-15
.ends pair
