* ============================================================================
* standin_shift.sp             Stand-in block whose pins shift in common mode
* ============================================================================
* In its first 55 ns the block takes 50 ns of law_pull from each pin, as
* the pump capacitors of a chain take charge through the floating source.
* With the pad's 300 fF and the stand-in's own common-mode capacitance
* law_ccm, the pins land law_pull*50n/(300f + law_ccm) below where they
* started, and relax through the ESD paths with a time constant of 300 us.
* IL is the square law scaled by the pins' common mode, so a search that
* leaves the shift in place reads it.

.param law_k    = 11u
.param law_c    = 0.15
.param law_pull = 60u
.param law_ccm  = 29.7p
.param law_gain = 3

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin   rfp  rfn 32.85k
Cin   rfp  rfn 35.9f

* capacitance that only the common mode sees, built of linear elements
* because a ddt() source stalls the transient, and damped by 10 ohm
Bcm    cm     vss  V = (V(rfp) + V(rfn))/2
Rcm    cm     cm_r 10
Ccm    cm_r   cm_i {law_ccm}
Vcm    cm_i   vss  0
Fcmp   rfp    vss  Vcm 1
Fcmn   rfn    vss  Vcm 1

* 5 ns edges, 45 ns flat, so 50 ns of law_pull in all
Ipullp rfp vss pulse(0 {law_pull} 1n 5n 5n 45n 1)
Ipulln rfn vss pulse(0 {law_pull} 1n 5n 5n 45n 1)

Bil   vss  vl  I = law_k*(V(rfp,rfn)*V(rfp,rfn) - law_c)*(1 + law_gain*(V(rfp) + V(rfn))/2)
Rdrv  vdrv vss 1meg
.ends harvester
