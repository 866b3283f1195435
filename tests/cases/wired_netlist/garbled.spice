* A resistor whose value lost its digits
.subckt pair d g s vss
X0 d g s__a_2t0 vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
Rw0 s__a_2t0 s 4x.1
Cw0 d vss 1.5e-15
.ends pair
