* ============================================================================
* standin_leak.sp              Stand-in block with a fixed leak from vl
* ============================================================================
* law_r from vl to vss draws 1.2 V / law_r, 100 nA for 12 Mohm. A current
* law_ramp A/s on top grows from 0 at the start of the transient.

.param law_r    = 12meg
.param law_ramp = 0

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin   rfp  rfn 32.85k
Rleak vl   vss {law_r}
Bramp vl   vss I = {law_ramp}*time
Rdrv  vdrv vss 1meg
.ends harvester
