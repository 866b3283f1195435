* ============================================================================
* dievra_bias.sp             finger-replica mirror and cascode bias
* ============================================================================

.subckt dievra_bias iref vbn vcas en vdd vdd_pa vss

* Enable inverter
XMi1 en_b en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Finger replica of M1, fed by iref
XRs iref dr vss sky130_fd_pr__res_high_po w=0.69 l=2.6
* Rs: 1.6 kohm drops 0.16 V, so the replica drain sits at the cascode node
* (vcas - Vgs2) and not at vbn; without it the segments run 5% low
XM1r dr iref vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* M1r: one unit finger of M1 at 100 uA
XPd iref en_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pd: takes the reference current while disabled, so the pin never floats
XRv iref vbn vss sky130_fd_pr__res_high_po w=0.69 l=1.5
* Rv: 1 kohm keeps the gate feeds' charge current off the replica drain

* Cascode stack
XRc vdd_pa vcas vss sky130_fd_pr__res_high_po w=0.35 l=2
* Rc: about 3 kohm, 130 uA at tt; each segment's enable shares its 4 pF gate cap
* with vcas, which must recover well inside the 8 cycles before ready
XM2c vcas vcas y vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* M2c: near the current density of M2, so vcas - Vgs2 follows M2's corner
XM1c y y z vss sky130_fd_pr__nfet_01v8 W=8 L=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* M1c: sets vcas at 2.1 V
XNe z en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* Ne: 5 V device, since its drain rises toward vdd_pa while disabled

.ends dievra_bias
