* ============================================================================
* standin_drift.sp             Stand-in block whose current never settles
* ============================================================================
* IL grows by 2 uA every 200 ns and stays under 10 uA up to the last check
* of a point, so it never settles and never counts as far over the target.

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Bil  vss  vl  I = 2u*(1 + time/200n)
Rdrv vdrv vss 1meg
.ends harvester
