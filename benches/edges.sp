* ============================================================================
* edges.sp                     Time points on the carrier period edges
* ============================================================================
* Benches that integrate over whole carrier periods include this after
* harness.sp. Benches that read only peaks or crossings leave it out, since
* its corners add time points that they do not need.

* Vedge drives nothing. Its corner at every carrier period edge puts a
* time point there, so the integrals of IL and of the port power are read
* there exactly and the carrier ripple cancels window by window. ngspice
* takes about three short steps after every corner, so a sawtooth with one
* corner a period costs 3 time points a period where a pulse cost 12. The
* corner lies on the grid of every step count that the benches use.
Vedge edge 0 pwl(0 0 {1/f_carrier} 1 r=0)
Redge edge 0 1meg
