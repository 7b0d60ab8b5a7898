* ============================================================================
* chain_tank_low.sp            Stand-in chain, resonator under the carrier
* ============================================================================
* Placed after drive_lines() in place of the chain. The pins drive a tank of
* Q = 30 tuned 1.67 % under the carrier, whose swing the trapezoidal rule
* lowers by several per cent at 40 steps a period against 60, and IL follows
* the square of the tank voltage.

.param law_k = 20u
Rin   rfp  rfn  30k
Gtank 0    tank rfp rfn 1m
Ltank tank 0    10n
Ctank tank 0    3.1296p
Rtank tank 0    1753.6
Bil   0    vl   I = law_k*V(tank)*V(tank)
