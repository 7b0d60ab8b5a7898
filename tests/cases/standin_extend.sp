* ============================================================================
* standin_extend.sp            Stand-in block with a surge of two time constants
* ============================================================================
* IL follows law_k*(v^2 - law_c), raised at the start by a factor of
* 1 + law_surge*exp(-t/10 ns) + law_slow*exp(-t/100 ns). A surge of one time
* constant is geometric and the fit reads it at the first check. With both,
* the fast one still bends the windows of the first check, and the point
* settles only once it has died away.

.param law_k     = 11u
.param law_c     = 0.15
.param law_surge = 10
.param law_slow  = 0

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Bil  vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c)*(1 + law_surge*exp(-time/10n) + law_slow*exp(-time/100n))
Rdrv vdrv vss 1meg
.ends harvester
