* ============================================================================
* standin_ramp.sp              Stand-in block that ramps far over 1 uA
* ============================================================================
* IL is law_level*(1 + t/law_time) at every drive. A straight ramp has a
* ratio of 1 between window steps, so no geometric tail fits it. The last two
* windows of a point, centred 594.5 and 664.5 ns into it, differ by
* 70 ns/(law_time + 664.5 ns) of the later one: 4.49 % for 900 ns and 5.6 %
* for 600 ns.

.param law_level = 3u
.param law_time  = 900n

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bil  vss  vl  I = law_level*(1 + time/law_time)
Rdrv vdrv vss 1meg
.ends harvester
