* ============================================================================
* standin_resonator.sp         Stand-in block, IL through a sharp resonator
* ============================================================================
* The pin voltage drives a tank of Q = 30 tuned 1.67 % above the carrier,
* so the carrier sits on its skirt. The trapezoidal rule places the tank's
* resonance 0.2 % low at 40 steps a period and 0.09 % low at 60, which
* raises the tank's swing, and IL with it, by several per cent at the coarse
* step. IL follows the square of the tank voltage.

.param law_k = 11u
.param law_c = 0
.param tank_l = 10n
.param tank_c = 2.927p
.param tank_r = 1753.6
.param tank_gm = 1m

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
Rin   rfp  rfn 32.85k
Cin   rfp  rfn 35.9f
Gtank vss  tank rfp rfn {tank_gm}
Ltank tank vss {tank_l}
Ctank tank vss {tank_c}
Rtank tank vss {tank_r}
Bil   vss  vl  I = law_k*(V(tank,vss)*V(tank,vss) - law_c)
Rdrv  vdrv vss 1meg
.ends harvester
