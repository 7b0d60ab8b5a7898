* ============================================================================
* standin_climb.sp             Stand-in block that climbs slowly at low drive
* ============================================================================
* IL follows law_k*v^2 plus a climb of 1.5 nA/ns while the square-law part is
* under about 0.5 uA. With the answer near -14 dBm the load current at
* -20 dBm lies between 0.1 and 1 uA and is still rising after the last
* window. Near 1 uA the climb is gone and the point settles.

.param law_k = 0.1u
.param law_c = 0

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bsq  sq   vss V = V(rfp,rfn)*V(rfp,rfn)
Rsq  sq   env 10k
Csq  env  vss 1p
Bil  vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c) + 1.5*time/(1 + exp((law_k*V(env) - 0.5u)/0.03u))
Rdrv vdrv vss 1meg
.ends harvester
