* ============================================================================
* dievra_bias.sp             reference mirrors and cascode bias
* ============================================================================

.subckt dievra_bias iref vbn vcas ipd rep_g rep_d en vdd vdd_pa vss

* Enable inverter
XMi1 en_b en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reference diode
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=9.16
* Mref: L 1 um so that its copies match to well under 1%
XPd iref en_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pd: takes the reference current while disabled, which turns every copy off

* Pre-driver current, 2 x iref
XMpd ipd iref vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4
+ ad=2.32 as=3.48 pd=9.16 ps=13.74
* Mpd: sinks the pre-driver mirror's diode current, so the stage current
* follows iref and not a poly resistor

* Replica feed, 2.05 x iref
XMx  fx iref vss vss sky130_fd_pr__nfet_01v8 W=4.1 L=1 nf=1
+ ad=1.19 as=1.19 pd=8.78 ps=8.78
* Mx: 51 uA into the PMOS pair, a quarter of the replica's current; the
* 2.5% over iref / 2 sets 21 mA in the output stage
XMpa fx fx vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2
+ ad=2.9 as=5.8 pd=10.58 ps=21.16
XMpb rep_g fx vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8
+ ad=11.6 as=14.5 pd=42.32 ps=52.9
* Mpa, Mpb: 1 to 4 at L 1 um and 0.2 V of overdrive, so the pair adds
* about 1% to the replica's spread and Mpb stays saturated at 1.71 V

* Feed of the finger replica of M1, two unit fingers at the unit's current
* density. The fingers (ip/dievra_reference.sp) are drawn in the core at the
* end of M1's row, gate on rep_g and drain on rep_d, so that they see M1's
* strip and via wiring; a bench without the core holds them next to this block.
XRs rep_g rep_d vss sky130_fd_pr__res_high_po w=0.69 l=1.3
* Rs: 0.8 kohm drops 0.16 V at 200 uA, so the replica drains sit at the
* cascode node (vcas - Vgs2) and not at vbn
XPr rep_g en_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pr: holds vbn low while disabled
XRv rep_g vbn vss sky130_fd_pr__res_high_po w=0.69 l=1.5
* Rv: 1 kohm keeps the gate feeds' charge current off the replica drain

* Cascode stack
XRc vdd_pa vcas vss sky130_fd_pr__res_high_po w=0.35 l=2.7
* Rc: about 4 kohm, 100 uA at tt, so the block stays under 1 mW at ff_cold;
* each segment's enable shares its 4 pF gate cap with vcas, which must still
* recover well inside the 8 cycles before ready
XM2c vcas vcas y vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* M2c: near the current density of M2, so vcas - Vgs2 follows M2's corner
XM1c y y z vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* M1c: sets vcas near 2.2 V, which keeps M1 out of triode at the current
* peak of the wider M2
XNe z en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* Ne: 5 V device, since its drain rises toward vdd_pa while disabled

.ends dievra_bias
