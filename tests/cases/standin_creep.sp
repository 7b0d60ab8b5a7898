* ============================================================================
* standin_creep.sp             Stand-in block that creeps at low drive
* ============================================================================
* IL follows law_k*v^2, plus a creep of 0.15 nA/ns while the square law part
* is under about 60 nA. There the current stays under 0.1 uA and its windows
* never agree. Near 1 uA the creep is gone. The envelope filter has a time
* constant of 10 ns, so it settles within the lead-in of a point.

.param law_k = 0.23u
.param law_c = 0

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bsq  sq   vss V = V(rfp,rfn)*V(rfp,rfn)
Rsq  sq   env 10k
Csq  env  vss 1p
Bil  vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c) + 0.15*time/(1 + exp((law_k*V(env) - 60n)/5n))
Rdrv vdrv vss 1meg
.ends harvester
