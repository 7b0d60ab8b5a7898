* batch_diverge.sp: a point with no DC solution at drive = 1
* The current reverses as v(a) crosses 0.5 V, so a drive of 0.1 settles
* at 0.1 V and a drive of 1 has no solution at all.
.param drive=0.1
R1 a 0 1
B1 0 a i = {drive} * (v(a) < 0.5 ? 1 : -1)
