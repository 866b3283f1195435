* ============================================================================
* dievra.sp                  IP top: analog top and sequencer
* ============================================================================
* dievra_ctrl is the synthesized netlist of rtl/ctrl.sv, built into
* build/ctrl/dievra_ctrl.spice.

.subckt dievra rf_in rf_out iref clk rst_n tx_en range_hi ready vdd vdd_pa vss

Xctrl clk rst_n tx_en range_hi bias_en seg_en0 seg_en1 dbank0 dbank1 dbank2
+ pbank0 pbank1 ready vdd vss dievra_ctrl

Xanalog rf_in rf_out iref bias_en seg_en0 seg_en1 dbank0 dbank1 dbank2 pbank0
+ pbank1 vdd vdd_pa vss dievra_analog

.ends dievra
