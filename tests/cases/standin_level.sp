* ============================================================================
* standin_level.sp             Stand-in block with a set IL and a slow surge
* ============================================================================
* IL is law_level at every drive, raised at the start by a factor of
* 1 + law_surge*exp(-t/10 ns) + law_slow*exp(-t/100 ns). At the first check
* the two fitted limits disagree by more than 0.5 % and less than 5 %, so
* whether the point settles there depends only on its distance from 1 uA.
* Levels of 1.465 and 1.455 uA give first limits of load current just over
* and just under 1.5 times the target, and at the second check levels of
* 1.31 and 1.29 uA give limits just over and just under 1.2 times it.

.param law_level = 1.2u
.param law_surge = 10
.param law_slow  = 0.3

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bil  vss  vl  I = law_level*(1 + law_surge*exp(-time/10n) + law_slow*exp(-time/100n))
Rdrv vdrv vss 1meg
.ends harvester
