* ============================================================================
* standin_weak.sp              Stand-in block that never delivers 1 uA
* ============================================================================
* At +5 dBm the pins see about 9 V, so IL stays near 0.4 uA.

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Bil  vss  vl  I = 10n*(V(rfp,rfn)*V(rfp,rfn) - 0.15)
Rdrv vdrv vss 1meg
.ends harvester
