* ============================================================================
* standin_dip.sp               Stand-in block whose IL dips and rises again
* ============================================================================
* IL follows law_k*v^2 times 1 + law_bow*((t - law_vertex)/law_vertex)^2, a
* parabola whose vertex lies at the centre of the second window of the check
* at 640 periods (524.6 ns), or of that at 1280 periods (1049.2 ns). No geometric tail fits it, and the two limits of every check differ
* by one window step. At the last check the windows turn upward, and the
* block's window means spread by bow*0.0711/(1 + bow*0.0726) of the
* greatest. The load current lacks the 0.1 uA detector budget, so near
* 0.88 uA of load its spread is 4.55 % for a bow of 0.6 and 5.27 % for 0.7.

.param law_k   = 0.1u
.param law_c   = 0
.param law_bow = 0.2
.param law_vertex = 524.6n

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 31.7k
Cin  rfp  rfn 145.5f
Bil  vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c)*(1 + law_bow*((time - law_vertex)/law_vertex)*((time - law_vertex)/law_vertex))
Rdrv vdrv vss 1meg
.ends harvester
