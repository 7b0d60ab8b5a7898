* ============================================================================
* standin_extend.sp            Stand-in block that settles after extensions
* ============================================================================
* IL follows law_k*(v^2 - law_c), raised at the start by a factor of
* 1 + law_surge*exp(-t/10 ns). Two 20-period windows at 915 MHz then differ
* by 0.45 % of law_surge at the first check, 0.051 % at the second and
* 0.0058 % at the third, so a surge of 10 settles after one extension and a
* surge of 80 after two.

.param law_k     = 11u
.param law_c     = 0.15
.param law_surge = 10

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Bil  vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c)*(1 + law_surge*exp(-time/10n))
Rdrv vdrv vss 1meg
.ends harvester
