* ============================================================================
* dievra_segment.sp          gate-switched cascode slice of the output stage
* ============================================================================
* nf1 counts 2 um fingers of M1, the unit of the bias mirror, so the segment
* current is nf1 times the mirror's unit current. nf2 counts 8 um fingers of
* M2. Segment A takes nf1 = 114, segment B nf1 = 96 (split 0.543). Junctions
* count shared diffusions, one drain strip for every two fingers.

.subckt dievra_segment drain rfg vbn vcas en_pa en_pa_b vdd_pa vss nf1=114 nf2=86

* Output devices
XM1 x    g1 vss vss sky130_fd_pr__nfet_01v8 W={2*nf1} L=0.15 nf={nf1}
+ ad={0.29*2*int((nf1+1)/2)} as={0.29*2*int((nf1+2)/2)}
+ pd={2*(2+0.29)*int((nf1+1)/2)} ps={2*(2+0.29)*int((nf1+2)/2)}
* M1: 2 um fingers match the mirror's unit finger; 420 um over both segments
* stays saturated with the drain at the 0.5 V knee and twice the quiescent
* current at ss_hot, where M2 leaves it about 9 mV of margin
XM2 drain g2 x vss sky130_fd_pr__nfet_g5v0d10v5 W={8*nf2} L=0.5 nf={nf2}
+ ad={0.29*8*int((nf2+1)/2)} as={0.29*8*int((nf2+2)/2)}
+ pd={2*(8+0.29)*int((nf2+1)/2)} ps={2*(8+0.29)*int((nf2+2)/2)}
* M2: 5 V device for the 4.4 V drain peak; 1264 um in all, 1.5 times the
* first cut, because the narrower M2 pulled the cascode node to 0.3 V at the
* current peak at ss_hot

* RF coupling into M1
XCc g1 rfg sky130_fd_pr__cap_mim_m3_1 W={sqrt(14*nf1)} L={sqrt(14*nf1)}
* Cc: 3 pF for A, about 9 times the M1 gate, so 10% of the swing is lost

* M1 gate feed from vbn
XSn vbn_sw en_pa vbn vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2
+ ad=2.9 as=5.8 pd=10.58 ps=21.16
* Sn: no DC current, only charges Cc; 20 um keeps its resistance well under
* Rg at ss_hot, where a 2 um switch left the M1 gate 2% short at ready
XRg vbn_sw g1 vss sky130_fd_pr__res_high_po_0p35 l=4.6
* Rg: 5 kohm, 30 times the M1 gate reactance at 2.44 GHz
XPd1 g1 en_pa_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pd1: holds M1 off while the segment is off

* M2 gate from vcas
XSp vcas en_pa_b g2 vdd_pa sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* Sp: passes vcas with 2.1 V of drive; 10 um settles the M2 gate in 20 ns
XPd2 g2 en_pa_b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pd2: pulls M2 gate low when off, so the off segment cannot conduct in the
* drain troughs
XCg g2 vss sky130_fd_pr__cap_mim_m3_1 W={sqrt(20*nf1)} L={sqrt(20*nf1)}
* Cg: 4 pF for A, RF ground at the cascode gate (16 ohm at 2.44 GHz)

.ends dievra_segment
