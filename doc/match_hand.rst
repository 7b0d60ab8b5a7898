=====================================
Hand-computed L-match of harvester915
=====================================

1 Design
========

The board match of harvester915 is a series inductor in each leg of the
balanced 50 ohm line and a capacitor across the port, ahead of the inductors.
Each match of this document is a conjugate match at 915 MHz to the block at
tt_27, taken at VL = 1.2 V and IL near 1.1 uA with the limiter switch off, and
each was computed by hand on the simulated input impedance of the block. The
last (section 14) stood in the harness until the tool wrote the match, which
the harness now reads from the include that ``pumpsizer rematch`` writes
(design review, section 6.4). The earlier matches of the hand sizing are kept in sections 2 to
13 with the runs that made them. The first of them was computed on the
schematic block with its capacitor at the board end of the bond wires, and
extraction detuned it (design review finding R9).

The matches are listed below.

=============================  ============  ============  ============  ================================
Element                        Tool sizing   Hand sizing,  Hand sizing,  Loss model at 915 MHz
                                             post-layout   schematic
=============================  ============  ============  ============  ================================
series inductor, each leg      61.2 nH       51.3 nH       70.6 nH       Q = 30
capacitor across the legs      2.44 pF       2.65 pF       23.4 fF       Q = 100
capacitor position             port          port          bond wires
=============================  ============  ============  ============  ================================

The source in the harness is balanced with a floating centre, as the feed of a
dipole is. The common mode of the die pins is then held only by the block and
the 10 Mohm ESD paths. A source centred on ground ties the pump capacitors to
ground through the series inductors, and the stage voltages of the chain then
settle over microseconds. In a 1.2 us transient at tt_27 and -19.10 dBm of a
copy of the harness with the schematic match and the centre grounded (a
one-off ngspice run, not kept in the repository, 2026-12-22), IL was 2.3 uA at
175 ns and still 1.54 uA at 1.14 us. The same run with the floating centre
stayed within 1.5 % of 1.00 uA from 130 ns to 1.14 us.

2 Measured input impedance
==========================

The block was driven at its pins by an ideal balanced sine of differential
amplitude A, floating on the two 10 Mohm paths, with VL held at 1.2 V and the
switch gates at 0 V. The fundamentals of the differential voltage and current
were taken over periods 201 to 291 of the transient, at 48 points a period.
The run was ``ngspice -b benches/input_impedance.sp`` from the project root,
at tt_27 (sky130 combined library, section tt, 27 C), on 2026-12-22. The deck
now takes its netlist from HARVESTER_NETLIST and sweeps two more amplitudes.
Run again with ``HARVESTER_NETLIST=build/netlists/harvester.spice`` on
2026-12-22, it gave the six rows below to the digits printed.

The results of that run are listed below.

=======  =======  ========  ========  ===========
A (V)    IL (uA)  Pin (uW)  R (ohm)   X (ohm)
=======  =======  ========  ========  ===========
0.570    0.648    3.577     531.9     -4877.5
0.580    0.804    4.354     610.8     -4810.4
0.585    0.895    4.797     653.5     -4775.2
0.590    0.996    5.280     698.4     -4738.7
0.595    1.107    5.806     745.5     -4700.7
0.600    1.229    6.376     794.7     -4661.1
=======  =======  ========  ========  ===========

The match is computed at A = 0.590 V, where IL = 0.996 uA and the block takes
5.28 uW, with Z = 698.4 - j4738.7 ohm (differential, series form).

3 Calculation
=============

All quantities are differential, at w = 2 pi 915 MHz = 5.749e9 rad/s.

1. Block admittance. Y = 1/Z = 30.44 + j206.54 uS, which is 32.85 kohm in
   parallel with 35.93 fF.
2. Pads and ESD paths. The two 300 fF pads in series give 150 fF, or
   j862.37 uS. The two 10 Mohm paths give 0.05 uS. The die admittance is
   Ydie = 30.49 + j1068.91 uS, a Q of 35.1, or Zdie = 26.67 - j934.77 ohm.
3. Bond wires. Each wire is 2 nH with 2 pi 900 MHz 2 nH / 20 = 0.565 ohm.
   Both wires add 1.131 + j23.00 ohm, so the board sees
   Zload = 27.80 - j911.77 ohm, or Yload = Gload + jBload =
   33.40 + j1095.74 uS.
4. Form. The inductance that resonates the die is the main loss, so it is
   placed in series, where its resistance adds to 27.8 ohm. A shunt capacitor
   Cm at the load end raises the susceptance to B' = Bload + w Cm, with
   G' = Gload + w Cm / Qc. The series inductor cancels the remaining reactance
   X' = B' / (G'^2 + B'^2) and adds X' / Ql in series. A conjugate match needs
   G' / (G'^2 + B'^2) + X' / Ql = 50 ohm, which is the quadratic
   50 B'^2 - B' / Ql + 50 G'^2 - G' = 0, with the root
   B' = (1/Ql + sqrt(1/Ql^2 - 200 (50 G'^2 - G'))) / 100.
5. Iteration. G' depends on Cm through its Q, so the root is taken again with
   the new G' until Cm stops moving.

The passes of step 5 are listed below.

====  =========  ==========  ===========  ========
Pass  G' (uS)    B' (uS)     w Cm (uS)    Cm (fF)
====  =========  ==========  ===========  ========
1     33.40      1215.4      119.7        20.82
2     34.60      1228.8      133.1        23.15
3     34.74      1230.3      134.6        23.41
4     34.75      1230.5      134.8        23.44
====  =========  ==========  ===========  ========

6. Values. R' = 22.93 ohm and X' = 812.0 ohm, so the series inductance is
   812.0 / w = 141.2 nH, or 70.6 nH in each leg with 27.07 ohm of loss in all.
   Cm = 23.4 fF. With the rounded values the port sees 50.00 - j0.41 ohm
   (reflection 0.004).

The arithmetic was done in double precision in Python, used as a calculator.

4 Expected loss
===============

With a conjugate match the whole available power enters the port. The share
that passes each element is listed below.

====================  =======  ========
Element               Passes   Loss
====================  =======  ========
series inductors      45.87 %  3.39 dB
shunt capacitor       96.12 %  0.17 dB
bond wires            95.93 %  0.18 dB
ESD paths             99.84 %  0.01 dB
total to the block    42.22 %  3.74 dB
====================  =======  ========

The block needs 5.28 uW, so the expected sensitivity at tt_27 is
5.28 uW / 0.4222 = 12.5 uW, or -19.03 dBm. The inductors take most of the
power because the die, pads included, has a Q of 35 against their Q of 30.
Under the same element Q the other two-element form (series capacitors and a
shunt inductor) delivers 6.50 dB less than the available power, because its
inductor carries the die susceptance and the transformation together. The
series inductors alone deliver 3.42 dB less, 0.32 dB better than the
conjugate match, with a reflection of 0.076. The sizing tool, which maximises
GA T, is expected to move toward that point.

5 Simulated check
=================

The harness with these values drove the schematic block at the predicted
sensitivity and 1 dB above it. Power was taken as the mean of v i over
periods 110 to 291, at the 50 ohm port and at the block pins. The run was
``ngspice -b benches/match_check.sp`` from the project root, at tt_27, on
2026-12-22, with the deck and harness of commit 3406a6b.

The results are listed below.

=========  ========  =========  =========  ==========  ==========  =======  =======
Pav (dBm)  Pav (uW)  Port (uW)  Port (dB)  Block (uW)  Block (dB)  A (V)    IL (uA)
=========  ========  =========  =========  ==========  ==========  =======  =======
-19.03     12.50     12.44      -0.02      4.91        -4.06       0.600    1.036
-18.03     15.74     15.58      -0.04      7.45        -3.25       0.621    1.610
=========  ========  =========  =========  ==========  ==========  =======  =======

The port takes 99.5 % of the available power, so the match holds. The block
receives 0.32 dB less than the hand calculation predicts. In the harness its
impedance at -19.03 dBm is 617.9 - j4715.2 ohm (36.6 kohm in parallel with
36.3 fF), a lighter load than the 32.85 kohm measured with the ideal drive.
Note that the series inductors block the harmonic currents that the ideal
source supplied, so the pins see a distorted voltage, and the block delivers
more current from less power (1.036 uA from 4.91 uW). IL reaches 1 uA at
-19.10 dBm in the sensitivity bench (section 6), 0.07 dB below the predicted
point.

6 Sensitivity with the schematic match
======================================

The sensitivity bench was run on the schematic at the nine corners with
``signoff sim signoff/harvester.toml sensitivity --schematic --corner
tt_27,tt_m20,tt_85,ss_m20,ss_27,ss_85,ff_m20,ff_27,ff_85 --samples 0 -j 3
--out build/signoff/bench-work`` on 2026-12-22. Each run settled, bracketed
and converged.

The results are listed below, with the ngspice elapsed time of each run.

=======  =========  =======  ======  ==========
Corner   Pav (dBm)  IL (uA)  Points  Time (s)
=======  =========  =======  ======  ==========
tt_27    -19.10     1.000    6       4.5
tt_m20   -19.58     1.000    6       5.4
tt_85    -18.55     1.000    6       5.1
ss_m20   -19.22     1.001    6       6.8
ss_27    -18.93     1.001    6       5.5
ss_85    -18.77     1.000    6       4.5
ff_m20   -19.63     1.006    4       3.1
ff_27    -18.94     1.000    6       4.4
ff_85    -17.83     1.000    6       4.5
=======  =========  =======  ======  ==========

A 1.2 us transient of the same circuit at ss_m20 and -19.22 dBm (a one-off
ngspice run, not kept in the repository, 2026-12-22), with IL averaged over
windows of 40 periods, shows IL still
falling after the point where the bench stops: 1.00 uA in the window ending
at 175 ns, 0.95 uA at 437 ns and 0.91 uA at 1.14 us. Two windows of 20
periods agree within 2 % while this slow tail remains, so the ss_m20 figure
is optimistic by about 0.2 dB. At tt_27 the same check moves IL by less than
1.5 % over 1.2 us.

7 Post-layout figures of the schematic match
============================================

A full ``signoff run signoff/harvester.toml`` on 2026-12-22 simulated the
sensitivity bench on the extracted netlist with the schematic match. The
results are listed below.

=======  =========  ==================================================
Corner   Pav (dBm)  Result
=======  =========  ==================================================
tt_85    -5.61      converged
ff_27    -5.86      converged
ff_85    -5.88      converged
others   none       IL not settled at -12 dBm after 200 periods
=======  =========  ==================================================

The six corners without a figure are tt_27, tt_m20, ss_m20, ss_27, ss_85 and
ff_m20, and IL was near 10 nA at -12 dBm where it was printed. Every one of the
30 mismatch samples at tt_27 stopped the same way. In the extracted netlist,
which ``signoff extract signoff/harvester.toml harvester`` writes, each rf pin
has 71 fF of wiring to vss, the pins have 25 fF between them, and each pump
capacitor has 45 fF of top-plate wiring in parallel. This extra capacitance
moves the resonance of the board match well below 915 MHz.

8 Input impedance of the extracted block
========================================

The deck of section 2 was run on the extracted block with
``HARVESTER_NETLIST=build/extracted/harvester.spice ngspice -b
benches/input_impedance.sp`` from the project root, at tt_27, on 2026-12-22.
The netlist came from ``signoff extract signoff/harvester.toml harvester`` on
the same day and is identical to that of the sign-off run of section 7.

The results over periods 201 to 291 are listed below.

=======  =======  ========  ========  ===========
A (V)    IL (uA)  Pin (uW)  R (ohm)   X (ohm)
=======  =======  ========  ========  ===========
0.570    0.525    3.064     27.43     -1203.44
0.580    0.653    3.770     32.43     -1200.42
0.585    0.728    4.177     35.24     -1198.88
0.590    0.811    4.624     38.26     -1197.31
0.595    0.904    5.115     41.51     -1195.72
0.600    1.005    5.652     44.99     -1194.10
0.605    1.118    6.237     48.71     -1192.44
0.610    1.241    6.873     52.67     -1190.76
=======  =======  ========  ========  ===========

The match is computed at A = 0.600 V, where IL = 1.005 uA and the block takes
5.65 uW, with Z = 44.99 - j1194.10 ohm. This is 31.74 kohm in parallel with
145.46 fF, against 32.85 kohm and 35.93 fF for the schematic. The wiring from
the pins to vss (35.5 fF in series) and between the pins (25 fF) accounts for
about 61 fF of the 110 fF added, and the rest was not broken down.

9 Post-layout calculation
=========================

The quantities are differential, at the same w as in section 3.

1. Die. The pads and ESD paths add 0.05 + j862.37 uS as before, so
   Ydie = 31.56 + j1698.63 uS, a Q of 53.8, or Zdie = 10.93 - j588.51 ohm.
2. Bond wires. They add 1.131 + j23.00 ohm, so the board sees
   Zload = 12.06 - j565.51 ohm, or Yload = 37.71 + j1767.51 uS.
3. Form. The form of section 3 needs B' = 1262.8 uS at the board end, which is
   less than Bload, so its capacitor would be negative. The form is therefore
   reversed. The series inductors come first from the load and give
   Z1 = Zload + XL / Ql + j XL, and the capacitor across the port cancels the
   susceptance of Z1. A conjugate match needs Re(1 / Z1) plus the loss
   conductance of the capacitor to equal 20 mS.
4. Solution. XL = 589.84 ohm, so Z1 = 31.73 + j24.33 ohm and
   1 / Z1 = 19.85 - j15.22 mS. The capacitor is 15.22 mS / w = 2.648 pF, and
   its 0.66 ohm of series loss adds the last 0.15 mS.
5. Values. The series inductance is 589.84 / w = 102.6 nH, or 51.3 nH in each
   leg with 19.66 ohm of loss in all. With 51.3 nH and 2.65 pF the port sees
   50.03 - j0.03 ohm (reflection 0.0004).

The arithmetic was done in double precision in Python, used as a calculator.

The share of the available power that passes each element is listed below.

====================  =======  ========
Element               Passes   Loss
====================  =======  ========
port capacitor        99.24 %  0.03 dB
series inductors      38.03 %  4.20 dB
bond wires            90.63 %  0.43 dB
ESD paths             99.84 %  0.01 dB
total to the block    34.15 %  4.67 dB
====================  =======  ========

The block needs 5.65 uW, so the expected sensitivity at tt_27 is
5.65 uW / 0.3415 = 16.55 uW, or -17.81 dBm. The extracted die has a Q of 54
against the inductors' 30, so the inductors lose 0.8 dB more than in section 4,
and the bond wires lose more because the load resistance has fallen to 12 ohm.
The series inductors alone (48.95 nH per leg, no capacitor) reach -17.71 dBm
with a reflection of 0.24, and the best delivered power over both values of
this form is 0.01 dB above the conjugate match.

10 Simulated check on the extracted block
=========================================

The harness with the values of section 9 drove the extracted block at the
predicted sensitivity and 1 dB above it. This check, like that of section 5,
was run before the harness drew the 100 nA detector budget from VL. The run was
``HARVESTER_NETLIST=build/extracted/harvester.spice ngspice -b
benches/match_check.sp`` from the project root, at tt_27, on 2026-12-22.

The results are listed below.

=========  ========  =========  =========  ==========  ==========  =======  =======
Pav (dBm)  Pav (uW)  Port (uW)  Port (dB)  Block (uW)  Block (dB)  A (V)    IL (uA)
=========  ========  =========  =========  ==========  ==========  =======  =======
-17.81     16.56     16.53      -0.01      5.21        -5.02       0.610    1.084
-16.81     20.84     20.72      -0.03      8.38        -3.96       0.633    1.771
=========  ========  =========  =========  ==========  ==========  =======  =======

The port takes 99.8 % of the available power, so the match holds. At
-17.81 dBm the block impedance in the harness is 39.95 - j1192.8 ohm
(35.7 kohm in parallel), a lighter load than the 31.74 kohm measured with the
ideal drive, so the block receives 0.35 dB less than predicted and still
delivers 1.084 uA, as in section 5.

11 Sensitivity with the post-layout match
=========================================

The sensitivity bench was run on the extracted block with ``signoff sim
signoff/harvester.toml sensitivity --corner
tt_27,tt_m20,tt_85,ss_m20,ss_27,ss_85,ff_m20,ff_27,ff_85 --out
build/signoff/rematch-work -j 3`` on 2026-12-22. In this version of the bench
a point that still drifts while both of its last windows are under 0.1 uA, or
both over 10 uA, decides only its side of the bracket and is never reported.

The results are listed below. The time is the elapsed time that ngspice
reported for each run, with three runs at a time.

=======  =========  =======  ======  ========  ===============================================
Corner   Pav (dBm)  IL (uA)  Points  Time (s)  Result
=======  =========  =======  ======  ========  ===============================================
tt_27    -17.98     1.003    6       5.9       converged
tt_m20   -18.02     1.008    6       7.1       converged
tt_85    -17.86     1.000    6       4.9       converged
ss_m20   none                1       2.0       IL not settled at -20 dBm after 200 periods
ss_27    none                1       2.1       IL not settled at -20 dBm after 200 periods
ss_85    -17.96     1.001    6       6.1       converged
ff_m20   -18.22     1.004    6       5.7       converged
ff_27    -18.11     1.001    6       5.2       converged
ff_85    -17.49     1.000    6       5.1       converged
=======  =========  =======  ======  ========  ===============================================

Every one of the 30 mismatch samples at tt_27 converged, from -18.42 dBm
(sample 12) to -17.58 dBm (sample 2) with a standard deviation of 0.19 dB, in
5.5 to 7.7 s a run. The same command drew 30 samples at each of the other
corners as well. Of those, 21 at tt_m20, 24 at ss_m20 and 25 at ss_27 gave no
figure, each stopped by an unsettled point at -20 dBm, or between -19.37 and
-18 dBm for six samples at ss_m20. Every sample at the other corners converged,
at -17.15 dBm or below.

In a one-off transient of the ss_m20 circuit of that run at -20 dBm (not kept
in the repository, 2026-12-22), IL averaged over windows of 20 periods fell
from 1.87 uA in the first window to 103 nA in the window ending at period 200,
and settled near 55 nA after about 560 periods. The bench extends a point to
200 periods at most, so this point is neither settled nor far enough from
1 uA to give its side, and the run is flagged.

The schematic block with the post-layout match, run once with ``signoff sim
signoff/harvester.toml sensitivity --schematic --corner tt_27 --samples 0
--out build/signoff/rematch-schematic -j 1`` on 2026-12-22, gave no figure
(IL not settled at -12 dBm after 200 periods, in 2.6 s). In a one-off
transient of its deck, IL was 0.19 uA at -8 dBm and 18.4 uA at -4 dBm after
800 periods, so the harness no longer matches the schematic block.

12 Sensitivity in the sign-off
==============================

The search was then given three more rules. A point under 1 uA whose current
is still falling at the last window decides only its side, because IL starts
high from the operating point and falls as the pump capacitors charge, while a
rising point still flags the run. A figure comes only from a settled point at
or above the target. The harness then drew the 100 nA detector budget from VL,
so the block had to deliver 1 uA to the load on top of it. The sign-off of the CI
rehearsal (``bash .ci/run`` on a clean clone of commit 65f1e0e, pinned to two
cores, 2026-12-22) then measured the rows on the extracted block as listed
below.

=======  =========  =======  ======  ==========  ========
Corner   Pav (dBm)  IL (uA)  Points  Side only   Time (s)
=======  =========  =======  ======  ==========  ========
tt_27    -17.81     1.004    6       0           7.2
tt_m20   -17.89     1.007    7       0           8.8
tt_85    -17.67     1.002    6       0           5.7
ss_m20   -17.56     1.015    6       1           9.4
ss_27    -17.80     1.002    6       1           9.0
ss_85    -17.78     1.003    6       0           8.3
ff_m20   -18.06     1.004    6       0           7.6
ff_27    -17.94     1.003    6       0           6.2
ff_85    -17.31     1.003    6       0           6.3
=======  =========  =======  ======  ==========  ========

The worst of the 30 mismatch samples at tt_27 was -17.38 dBm and the best
-18.29 dBm. Both rows, sensitivity and sensitivity_mc, are met.

13 Limits
=========

The post-layout match was sized on the extracted block at tt_27 only, and
the bench reads a quasi-steady state about 100 ns after the carrier starts.
The common mode of the pins relaxes through the 10 Mohm paths over far longer
times, which no bench here simulates. The chain starts from its operating
point with a current well above its settled value, and at low drive it takes
several hundred nanoseconds to fall (ss_m20 at -20 dBm). The search uses such
a point only for its side, which assumes that the fall is monotonic. The
impedance was measured with a sinusoidal drive, which the harness does not apply (sections 5
and 10). The match must be computed again on the extracted block whenever the
layout changes (Design review of the plan, finding R9).

The sign-off extracts capacitance only (parasitics "c"). The same rows were
measured once with wire resistance as well, in a clone of commit 099a9b9 with
parasitics "rc" (``signoff run signoff/harvester.toml --only lvs,pex,spec -j 3``,
2026-12-22). The sensitivity was 0.18 to 0.30 dB worse at every corner, from
-17.99 dBm (ff_m20) to -17.19 dBm (ff_85), and the worst of the 30 mismatch
samples was -17.36 dBm, so both rows still hold. Each run took 18 to 36 s
against the budget of 20 s, about four times the run with "c", so the
sign-off keeps "c" and the match was not sized on the "rc" netlist.

14 Match of the tool's sizing
=============================

``pumpsizer size`` wrote N = 5, nfet 2.9 / 0.15 um, pfet 0.91 / 0.35 um and
14.59 um pump capacitors (design review, section 5). The block was laid out
and extracted with ``signoff extract signoff/harvester.toml harvester``, and
the deck of section 2 was run on it with the amplitudes 0.56 to 0.63 V,
``HARVESTER_NETLIST=build/extracted/harvester.spice``, at tt_27, on
2026-12-23. The rows near 1.1 uA, over periods 201 to 291, are listed below.

=======  =======  ========  ========  ===========
A (V)    IL (uA)  Pin (uW)  R (ohm)   X (ohm)
=======  =======  ========  ========  ===========
0.590    0.727    2.315     42.60     -1785.97
0.600    0.868    2.731     48.54     -1784.96
0.610    1.027    3.206     55.08     -1783.98
0.620    1.207    3.750     62.31     -1782.99
0.630    1.406    4.369     70.25     -1781.94
=======  =======  ========  ========  ===========

At IL = 1.1 uA, interpolated in ln IL, A = 0.614 V, the block takes
3.44 uW and Z = 58.16 - j1783.56 ohm, which is 54.8 kohm in parallel with
97.4 fF. The calculation of section 9 then gives the values below. The die
with its pads has a Q of 77.7, Zdie = 9.05 - j702.90 ohm, and the board sees
Zload = 10.18 - j679.90 ohm.

=============================  ==========
Quantity                       Value
=============================  ==========
series reactance, both legs    703.61 ohm
series inductor, each leg      61.2 nH
capacitor across the port      2.44 pF
share reaching the block       26.65 %
expected sensitivity, tt_27    -18.89 dBm
=============================  ==========

The arithmetic was done in double precision in Python, used as a calculator,
and it gives the values of section 9 again from the impedance of section 8.
The block needs 2.5 dB less power than the hand sizing for the same current
(3.44 against 6.14 uW, section 8 interpolated at 1.1 uA),
and the match passes 1.08 dB less of it, because the die Q has risen from 54
to 78 against the inductors' 30. The sensitivity of the sign-off bench at the
nine corners is listed in the design review, section 5.5, from -17.72 dBm at
ss_m20 to -19.73 dBm at ff_85, with -18.85 dBm at tt_27.
