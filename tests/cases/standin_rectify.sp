* ============================================================================
* standin_rectify.sp           Stand-in block with a diode across its input
* ============================================================================
* The diode rectifies the pin voltage, so DC and even harmonics flow back
* through the bond wires and the series inductors of the match into the
* source. The port power of v*i is then lower than that of the fundamental.
* An antiparallel pair gives odd harmonics only, which the pads and the
* inductors keep from the source, so it is not used.

.param law_k = 20u
.param law_c = 0

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin  rfp  rfn 32.85k
Cin  rfp  rfn 35.9f
Din  rfp  rfn dinput
Bil  vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c)
Rdrv vdrv vss 1meg
.ends harvester

.model dinput d is = 1e-10 n = 1
