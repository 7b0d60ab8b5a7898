* ============================================================================
* standin_edge.sp              Stand-in block with a drifting step in IL
* ============================================================================
* Under step_dbm the load current creeps up from 10 nA at 0.05 nA/ns and
* stays far under 0.1 uA up to the last check of a point. Over it IL surges
* from 20 uA and grows by 0.4 uA every nanosecond. Neither side settles, so
* every point gives only its side of 1 uA. The step keys on the harness parameters pav_dbm and
* i_detector_budget, so a test can place it exactly between two probes.

.param step_dbm = -12.04

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
.param over  = {pav_dbm > step_dbm ? 1 : 0}
.param under = {1 - over}
.param base  = {i_detector_budget + 10n}
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bil  vss  vl  I = {over}*20u*(1 + time/50n) + {under}*({base} + 0.05*time)
Rdrv vdrv vss 1meg
.ends harvester
