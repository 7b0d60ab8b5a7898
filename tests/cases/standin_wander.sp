* ============================================================================
* standin_wander.sp            Stand-in block that wanders round 1 uA
* ============================================================================
* IL swings by 40 % about 1 uA with a 210 ns period at every drive level.
* The longest window, 140 ns at the last check, spans two thirds of a swing,
* so two successive windows never agree and no point is far from the target.

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bil  vss  vl  I = 1u*(1 + 0.4*sin(6.283185307*time/210n))
Rdrv vdrv vss 1meg
.ends harvester
