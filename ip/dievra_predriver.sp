* ============================================================================
* dievra_predriver.sp        resistive-feedback CS pre-driver with header
* ============================================================================
* The gate sits at the drain level through Rf, so the stage biases itself at
* the Vgs of the mirrored load current (about 0.8 V at out).

.subckt dievra_predriver rf_in out ipd en vdd vss

* Enable inverter
XMi1 en_b en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Header switch
XMh vdd_sw en_b vdd vdd sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=80
+ ad=116 as=116 pd=892.8 ps=892.8
* Mh: 400 um drops under 50 mV at 8 mA; off, it cuts the mirror and the stage

* Load current mirror
XMd ipd ipd vdd_sw vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* Md: one finger of Ml; its 200 uA is sunk by the bias block, twice iref
XMl out ipd vdd_sw vdd sky130_fd_pr__pfet_01v8 W=210 L=0.15 nf=42
+ ad=30.45 as=31.9 pd=222.18 ps=232.76
* Ml: 42 fingers for 7.5 mA, since Md's larger Vds gives it 15% more per
* finger; 5 um fingers keep it saturated with out at 0.85 V and vdd at 1.71 V
* Ml is a current source in place of a load resistor, so out is loaded by Rf
* and the segment gates alone and the gain holds at 1.8 V.

* Input block
XCin rf_in g sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* Cin: 5 pF, its 13 ohm of reactance is part of the match

* Gain stage
XM1 out g vss vss sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=60
+ ad=69.6 as=69.6 pd=549.6 ps=549.6
* M1: 240 um for the gain at 7.3 mA; less width loses it into the 0.7 pF of
* both segment gates
XRf out g vss sky130_fd_pr__res_high_po w=6 l=2.4
* Rf: 200 ohm, Rin = Rf / (1 + Av) near 50 ohm

.ends dievra_predriver
