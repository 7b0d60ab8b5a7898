* ============================================================================
* standin_surge.sp             Stand-in block far over 1 uA and rising
* ============================================================================
* IL starts at 20 uA and grows by 0.4 uA every nanosecond at any drive.

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bil  vss  vl  I = 20u*(1 + time/50n)
Rdrv vdrv vss 1meg
.ends harvester
