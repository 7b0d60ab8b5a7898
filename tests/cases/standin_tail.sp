* ============================================================================
* standin_tail.sp              Stand-in block with a slow tail in IL
* ============================================================================
* IL follows law_k*v^2 plus 0.4 uA that decays with a 3 us time constant.
* Two successive 20-period windows differ by about 0.3 % of 1 uA, so the
* tail passes for settled current, yet the block reaches the target only
* where the square law alone delivers it.

.param law_k = 0.1u
.param law_c = 0

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bil  vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c) + 0.4u*exp(-time/3u)
Rdrv vdrv vss 1meg
.ends harvester
