=====================================
Hand-computed L-match of harvester915
=====================================

1 Design
========

The board match of harvester915 is a series inductor in each leg of the
balanced 50 ohm line and a capacitor across the two legs at the board end of
the bond wires. It gives a conjugate match at 915 MHz to the schematic block
at tt_27, taken at VL = 1.2 V and IL near 1 uA with the limiter switch off.
The values come from a hand calculation on a simulated input impedance, and
the bench harness uses them until the sizing tool writes the match.

The chosen values are listed below.

=============================  ===========  ================================
Element                        Value        Loss model at 915 MHz
=============================  ===========  ================================
series inductor, each leg      70.6 nH      Q = 30, 13.53 ohm in series
shunt capacitor, leg to leg    23.4 fF      Q = 100, 74.3 ohm in series
=============================  ===========  ================================

The source in the harness is balanced with a floating centre, as the feed of a
dipole is. The common mode of the die pins is then held only by the block and
the 10 Mohm ESD paths. A source centred on ground ties the pump capacitors to
ground through the series inductors, and the stage voltages of the chain then
settle over microseconds. In a 1.2 us transient at tt_27 and -19.10 dBm of a
copy of the harness with the centre grounded (a one-off ngspice run, not kept
in the repository, 2026-12-22), IL was 2.3 uA at 175 ns and still 1.54 uA at
1.14 us. The same run with the floating centre stayed within 1.5 % of
1.00 uA from 130 ns to 1.14 us.

2 Measured input impedance
==========================

The block was driven at its pins by an ideal balanced sine of differential
amplitude A, floating on the two 10 Mohm paths, with VL held at 1.2 V and the
switch gates at 0 V. The fundamentals of the differential voltage and current
were taken over periods 201 to 291 of the transient, at 48 points a period.
The run was ``ngspice -b benches/input_impedance.sp`` from the project root,
at tt_27 (sky130 combined library, section tt, 27 C), on 2026-12-22.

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
2026-12-22.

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

6 Sensitivity with this match
=============================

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

7 Limits
========

The match was sized on the schematic at tt_27 only, and the bench reads a
quasi-steady state about 100 ns after the carrier starts. The common mode of
the pins relaxes through the 10 Mohm paths over far longer times, which no
bench here simulates. Extraction adds the MIM
bottom plates, the rf buses and the switch wiring (Design review of the plan,
finding R9), and the final match must be computed again on the extracted
block. The impedance was measured with a sinusoidal drive, which the harness
does not apply (section 5).
