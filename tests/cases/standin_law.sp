* ============================================================================
* standin_law.sp               Stand-in block, IL from the pin voltage squared
* ============================================================================
* The mean of law_k*(v^2 - law_c) over whole periods of v = A sin(wt) is
* law_k*(A^2/2 - law_c), negative at low amplitude as a real chain is.

.param law_k = 11u
.param law_c = 0.15

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Bil  vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c)
Rdrv vdrv vss 1meg
.ends harvester
