* ============================================================================
* edges.sp                     Time points on the carrier period edges
* ============================================================================
* Benches that integrate over whole carrier periods include this after
* harness.sp. Benches that read only peaks or crossings leave it out, since
* its corners add time points that they do not need.

* Vedge drives nothing. Its corners put a time point on every carrier period
* edge, so the integrals of IL and of the port power are read there exactly
* and the carrier ripple cancels window by window. The corners lie on
* twentieths of a period, which are on the grid of every step count that
* the benches use (40, 60, 120 and 320 a period). A corner between grid
* points forces short steps there, and at 60 steps a period it moved the
* port power of a reactive stand-in by 0.6 %.
Vedge edge 0 pulse(0 1 0 {0.05/f_carrier} {0.05/f_carrier} {0.45/f_carrier} {1/f_carrier})
Redge edge 0 1meg
