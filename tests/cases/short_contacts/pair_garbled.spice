* Two fingers sharing a drain strip and one on an inner net, with the
* resistor names and node names of Magic's extraction
.subckt pair d s g x vss
X0 d__a_1t0 g s__a_2t0 vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 d__a_1t1 g s__a_2t1 vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 x g s__a_2t2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.5
X3 x__a_3n1 d sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Rw0 d__a_1t0 d__a_1t1 22.47
Rw1 d__a_1t0 d__a_1n0 157.6
Rw2 d__a_1t1 d__a_1n0 157.6
Rw3 d__a_1t0 d__a_1n1 448.8
Rw4 d__a_1n0 d
Rw5 d__a_1n1 d 1.3
Rw6 s__a_2t0 s 47.1
Rw7 s__a_2t1 s__a_2n0 47.2
Rw8 s__a_2n0 s 0.5
Rw9 s__a_2t2 s__a_2n0 12.0
Rw10 x x__a_3n0 50.0
Rw11 x__a_3n0 x__a_3n1 0.8
Rw12 s__a_2t1 s__a_2n9 30.0
Cw0 d__a_1t0 vss 1e-15
Cw1 x__a_3n0 vss 2e-15
Cw2 s__a_2n9 vss 3e-15
.ends pair
