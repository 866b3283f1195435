* ============================================================================
* dievra_shifter.sp          1.8 V to 2.5 V level shifter with drivers
* ============================================================================

.subckt dievra_shifter in out out_b vdd vdd_pa vss

* Input inverter, vdd domain
XMi1 in_b in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 in_b in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled pair
XMn1 nb in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mn1, Mn2: 4 times the pull-up width, so a 1.71 V gate at ss_cold wins
XMn2 na in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1 nb na vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 na nb vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output drivers
XMb1 out_b na vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2 out_b na vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb3 out out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* Mb3, Mb4: drive up to 3 pF of switch gate in about 1 ns
XMb4 out out_b vdd_pa vdd_pa sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends dievra_shifter
