* chain_lo: whole IP with its sequencer, low range
* ============================================================================
* chain_lo.sp                whole IP in the low range
* ============================================================================

.include $ROOT/build/ctrl/codes.inc
.param rhi = 0
.param dcode = {dbank_lo} pcode = {pbank_lo}
.param dbit0 = {dbank_lo0} dbit1 = {dbank_lo1} dbit2 = {dbank_lo2}
.param pbit0 = {pbank_lo0} pbit1 = {pbank_lo1}
.include $ROOT/bench/chain.inc
.end
