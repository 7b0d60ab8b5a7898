* ============================================================================
* standin_carrier.sp           Stand-in block with carrier current in IL
* ============================================================================
* IL follows law_k*(v^2 - law_c) plus law_g*v, a current at the carrier
* itself of about 70 uA amplitude near the answer. Its mean over whole
* carrier periods is zero, but a window that ends part way through a period
* picks up a share of it, so the answer holds only with whole-period windows.

.param law_k = 11u
.param law_c = 0.15
.param law_g = 100u

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Bil  vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c) + law_g*V(rfp,rfn)
Rdrv vdrv vss 1meg
.ends harvester
