* ============================================================================
* standin_drift.sp             Stand-in block whose current never settles
* ============================================================================
* IL doubles every 50 ns, so two successive windows never agree within 2 %.

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Bil  vss  vl  I = 2u*(1 + time/50n)
Rdrv vdrv vss 1meg
.ends harvester
