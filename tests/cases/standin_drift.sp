* ============================================================================
* standin_drift.sp             Stand-in block whose current never settles
* ============================================================================
* IL grows by 2 uA every 400 ns and stays under 10 uA up to the last check
* of a point (1280 periods, 1.4 us), so it never settles and never counts as
* far over the target.

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Bil  vss  vl  I = 2u*(1 + time/400n)
Rdrv vdrv vss 1meg
.ends harvester
