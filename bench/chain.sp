* chain: whole IP with its sequencer, high range
* ============================================================================
* chain.sp                   whole IP in the high range
* ============================================================================

.include $ROOT/build/ctrl/codes.inc
.param rhi = 1
.param dcode = {dbank_hi} pcode = {pbank_hi}
.param dbit0 = {dbank_hi0} dbit1 = {dbank_hi1} dbit2 = {dbank_hi2}
.param pbit0 = {pbank_hi0} pbit1 = {pbank_hi1}
.include $ROOT/bench/chain.inc
.end
