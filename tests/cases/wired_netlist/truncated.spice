* The netlist cut off before its .ends, as a full disk leaves it
.subckt pair d g g2 s vdd vss
X0 x__a_1t0 g s__a_2t0 vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 x__a_1t1 g s__a_2t0 vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 d__a_3t0 g2 x vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.5
X3 d__a_3t1 g2 d vdd sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15 nrd=0.07 nrs=0.07
X4 d x sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 g g2 vss sky130_fd_pr__res_high_po_0p35 l=4.6
Rw0 s__a_2t0 s 47.1
Rw1 x__a_1t0 x 22.5
Rw2 x__a_1t1 x 22.5
Rw3 d__a_3t0 d 0.41
Rw4 d__a_3t1 d 1.3e-1
