* ============================================================================
* standin_strong.sp            Stand-in block with 2 uA and no RF needed
* ============================================================================

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Iil  vss  vl  2u
Rdrv vdrv vss 1meg
.ends harvester
