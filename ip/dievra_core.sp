* ============================================================================
* dievra_core.sp             drawn core of the Dievra driver
* ============================================================================
* The M2 drains sit alone on drain; the drain bank and Cblk sit on dtune, so
* that an ammeter can be placed between the two pins.

.subckt dievra_core rf_in rf_out drain dtune coil vbn vcas ipd rep_g rep_d
+ bias_en seg_en0 seg_en1 dbank0 dbank1 dbank2 pbank0 pbank1 vdd vdd_pa vss

* Pre-driver
Xpre rf_in rfd ipd bias_en vdd vss dievra_predriver

* Level shifters
Xls_sa seg_en0 en_sa en_sa_b vdd vdd_pa vss dievra_shifter
Xls_sb seg_en1 en_sb en_sb_b vdd vdd_pa vss dievra_shifter
Xls_d0 dbank0  en_d0 en_d0_b vdd vdd_pa vss dievra_shifter
Xls_d1 dbank1  en_d1 en_d1_b vdd vdd_pa vss dievra_shifter
Xls_d2 dbank2  en_d2 en_d2_b vdd vdd_pa vss dievra_shifter
Xls_p0 pbank0  en_p0 en_p0_b vdd vdd_pa vss dievra_shifter
Xls_p1 pbank1  en_p1 en_p1_b vdd vdd_pa vss dievra_shifter

* Output segments, 54 and 46 percent
Xseg_a drain rfd vbn vcas en_sa en_sa_b vdd_pa vss dievra_segment nf1=114 nf2=86
Xseg_b drain rfd vbn vcas en_sb en_sb_b vdd_pa vss dievra_segment nf1=96  nf2=72

* Mirror reference, two unit fingers of M1
Xref rep_g rep_d vss dievra_reference
* ref: drawn at the end of M1's row with M1's finger pitch, strips and vias
* down to M1's vss plate, so that on the wired netlist it sees the source
* wiring of an M1 finger; the bias block feeds it on rep_g and rep_d

* Drain bank, binary steps of about 0.055 pF
* The output devices and their wiring hold 0.75 pF on their own, so the bank
* only trims. Each switch's off capacitance is about 0.24 of its MIM pair,
* which keeps the all-off baseline near 0.09 pF at an on-section Q of about
* 12. An on section holds the drain's DC and swing, up to 6 V at ff_cold into
* a 2:1 load, so each section is a pair of MIMs in series.
Xdb0 dtune en_d0 en_d0_b vss dievra_capsw_stack side=8.42  nfs=4
Xdb1 dtune en_d1 en_d1_b vss dievra_capsw_stack side=11.82 nfs=7
Xdb2 dtune en_d2 en_d2_b vss dievra_capsw_stack side=16.62 nfs=14
* db0 to db2: sides give 0.148, 0.288 and 0.565 pF a MIM at 2 fF/um2 and
* 0.19 fF/um of edge, twice the 0.074, 0.144 and 0.283 pF of the single MIMs

* DC block to the series coil
XCblk dtune coil sky130_fd_pr__cap_mim_m3_1 W=70 L=70
* Cblk: 10 pF, 6.5 ohm at 2.44 GHz; its top plate faces dtune, so the bottom
* plate's 70 fF to the substrate loads the coil side, not the drain

* Port bank
Xpb0 rf_out en_p0 en_p0_b vss dievra_capsw side=5.5 nfs=5
* pb0: 0.06 pF, a trim of about 2 ohm; both ranges sit on the pi's low-loss
* side, where every picofarad at the port costs resistance and loss
Xpb1 rf_out en_p1 en_p1_b vss dievra_capsw side=7.75 nfs=6
* pb1: 0.12 pF, a trim of about 5 ohm; Coff at a fifth of the MIM keeps the
* off section near 0.02 pF, at an on-Q of about 11

* DC path at the port
XRdc rf_out vss vss sky130_fd_pr__res_high_po_0p35 l=9.2
* Rdc: 10 kohm keeps rf_out at 0 V, 200 times the port

.ends dievra_core
