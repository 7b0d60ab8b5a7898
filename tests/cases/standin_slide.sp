* ============================================================================
* standin_slide.sp             Stand-in block that slides down at low drive
* ============================================================================
* IL follows law_k*v^2 plus 0.6 uA that falls by 0.4 nA/ns while the
* square-law part is under about 0.5 uA. At -20 dBm the current stays between
* 0.1 and 1 uA and still falls at a steady rate after the last check, which
* no geometric tail fits. Near 1 uA the slide is gone and the point settles.

.param law_k = 0.1u
.param law_c = 0

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bsq  sq   vss V = V(rfp,rfn)*V(rfp,rfn)
Rsq  sq   env 10k
Csq  env  vss 1p
Bil  vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c) + (0.6u - 0.4*time)/(1 + exp((law_k*V(env) - 0.5u)/0.03u))
Rdrv vdrv vss 1meg
.ends harvester
