* ============================================================================
* standin_step.sp              Stand-in block whose IL steps at step_dbm
* ============================================================================
* The block delivers nothing under step_dbm and a settled 2 uA over it. The
* lower end of every bracket is then under the floor, so the search bisects
* and the bracket closes at the resolution. The step keys on the harness
* parameter pav_dbm, so a test knows exactly where the root lies.

.param step_dbm = -15.98

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
.param over = {pav_dbm > step_dbm ? 1 : 0}
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bil  vss  vl  I = {over*2u}
Rdrv vdrv vss 1meg
.ends harvester
