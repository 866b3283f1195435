* ============================================================================
* dievra_reference.sp        unit-finger replica of M1 for the bias mirror
* ============================================================================
* Two unit fingers of M1, at its width and length, so the mirror's ratio is a
* finger count. The core draws them at the end of M1's row with M1's finger
* pitch, strips and vias down to the same vss plate, so that on the netlist
* with wiring resistance each finger sees the wiring of an M1 finger. The
* core instantiates this cell on its pins rep_g and rep_d, where the bias
* block's PMOS feed and resistors join it; a bench that holds the bias block
* without the core instantiates it next to the bias block.

.subckt dievra_reference g d vss

XM1ra d g vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1rb d g vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* M1ra, M1rb: each one unit finger of M1 at 100 uA; two instances, so two
* mismatch draws average

.ends dievra_reference
