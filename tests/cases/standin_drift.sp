* ============================================================================
* standin_drift.sp             Stand-in block whose current never settles
* ============================================================================
* IL grows from 1.2 uA by 1.2 uA every 4.5 us and stays under 2 uA up to the
* last check of a point (2560 periods, 2.8 us). Its windows move by at least
* 3.8 % there, so it never settles and never lies far enough from the target
* to give its side.

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Bil  vss  vl  I = 1.2u*(1 + time/4.5u)
Rdrv vdrv vss 1meg
.ends harvester
