* ============================================================================
* dievra_capsw_stack.sp      drain-bank section with two stacked MIMs
* ============================================================================
* side is the side of each MIM in um, nfs the switch's 10 um fingers.

.subckt dievra_capsw_stack top en_pa en_pa_b vss side=14 nfs=4

* MIM pair, top plate of the pair on the drain
XC1  top mid sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XC2  mid bp  sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
* C1, C2: twice the section's capacitance each, so the pair gives the single
* MIM's value and each plate pair sees half of the drain swing

* Switch
XMs  bp en_pa vss vss sky130_fd_pr__nfet_g5v0d10v5 W={10*nfs} L=0.5 nf={nfs}
+ ad={0.29*10*int((nfs+1)/2)} as={0.29*10*int((nfs+2)/2)}
+ pd={2*10.29*int((nfs+1)/2)} ps={2*10.29*int((nfs+2)/2)}
* Ms: 5 V device for the drain swing; width set per section by its Q

* Bias resistors
XRb  bp en_pa_b vss sky130_fd_pr__res_high_po_0p35 l=20
* Rb: 22 kohm, over 100 times the off section's reactance
XRm  mid bp vss sky130_fd_pr__res_high_po_0p35 l=20
* Rm: 22 kohm across C2, 50 times its reactance in the smallest section.
* The middle node follows the bottom plate only, so no DC path crosses the
* pair and C1 holds the drain's DC. A divider across both MIMs would center
* the DC but draw current through every section that is on.

.ends dievra_capsw_stack
