* ============================================================================
* standin_garbled.sp           Stand-in block with a malformed element line
* ============================================================================

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn
Cin  rfp  rfn 35.9f
Bil  vss  vl  I = 14.4u*(V(rfp,rfn)*V(rfp,rfn) - 0.15
Rdrv vdrv vss 1meg
.ends harvester
