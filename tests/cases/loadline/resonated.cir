* loadline measurement case: resonated resistor
* ============================================================================
* resonated.cir              known loadline for the loadline measurement
* ============================================================================
* The device is a current source with its own C_dev, and the network is rload
* resonated by lres. The intrinsic line is a straight line of slope -rload.

.param freq     = 2.44e9
.param idc      = 20m
.param ipeak    = 18m
.param cdev     = 0.5p
.param rload    = 100
.param lres     = {1/((2*3.14159265358979*freq)**2*cdev)}
.param neg_sign = -1
.param pos_sign = 1
.param cop      = {cdev}
.csparam cop   = {cop}

* Device
idev   drain 0 dc {idc} sin({idc} {ipeak} {freq})
cdev   drain 0 {cdev}

* Ammeter between -C_op and +C_op
v_term drain dint 0
c_neg  dint  0    {neg_sign*cdev}
v_amm  dint  dtune 0
c_pos  dtune 0    {pos_sign*cdev}

* Network
vsup   sup   0     dc 2.5
lres   sup   dtune {lres}
rload  sup   dtune {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 4n 0 1p
let v_drain = v(dint)
let i_term  = i(v_term)
let i_amm   = i(v_amm)
let c_op    = 0*time + cop
wrdata loadline.dat v_drain i_term i_amm c_op
quit
.endc

.end
