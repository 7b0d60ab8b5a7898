* ============================================================================
* edges.sp                     Time points on the carrier period edges
* ============================================================================
* Benches that integrate over whole carrier periods include this after
* harness.sp. Benches that read only peaks or crossings leave it out, since
* the four corners a period hold the step at 1/40 of a period throughout.

* Vedge drives nothing. Its corners put a time point on every carrier period
* edge, so the integrals of IL and of the port power are read there exactly
* and the carrier ripple cancels window by window.
Vedge edge 0 pulse(0 1 0 {0.025/f_carrier} {0.025/f_carrier} {0.475/f_carrier} {1/f_carrier})
Redge edge 0 1meg
