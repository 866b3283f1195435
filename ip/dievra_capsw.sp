* ============================================================================
* dievra_capsw.sp            one switched MIM section of a bank
* ============================================================================
* side: MIM side in um (2 fF/um2). nfs: switch fingers of 10 um. The bottom
* plate is biased through rb from en_pa_b, which is vdd_pa while the section is
* off, so the off switch's drain junction stays reverse-biased under the swing
* and nothing draws static current in either state.

.subckt dievra_capsw top en_pa en_pa_b vss side=10 nfs=4

XC1  top bp sky130_fd_pr__cap_mim_m3_1 W={side} L={side}

XMs  bp en_pa vss vss sky130_fd_pr__nfet_g5v0d10v5 W={10*nfs} L=0.5 nf={nfs}
+ ad={0.29*10*int((nfs+1)/2)} as={0.29*10*int((nfs+2)/2)}
+ pd={2*10.29*int((nfs+1)/2)} ps={2*10.29*int((nfs+2)/2)}
* Ms: 5 V device for the drain swing; width set per section by its Q

XRb  bp en_pa_b vss sky130_fd_pr__res_high_po_0p35 l=20
* Rb: 22 kohm, over 100 times the off section's reactance

.ends dievra_capsw
