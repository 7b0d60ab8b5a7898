=====================================
Hand-computed L-match of harvester915
=====================================

1 Design
========

The board match of harvester915 is a capacitor across the balanced 50 ohm
port and a series inductor in each leg, ahead of the bond wires and pads.
``pumpsizer rematch`` sized it on the extracted block at tt_27, at VL = 1.2 V
and IL at its target with the limiter switch off, and sizing.json holds it.
This document checks its figures by hand, a second calculation of the GA, T
and Sigma_M that the tool computes with scikit-rf. tests/test_match.py holds
the tool's figures to the results of section 3.

The committed values and the loss model are listed below.

=============================  ===================  ==========================
Element                        Value                Loss at 915 MHz
=============================  ===================  ==========================
capacitor across the port      2.682 pF             Q = 100
series inductor, each leg      56.50 nH             Q = 30
bond wire, each leg            2 nH                 Q = 20 at 900 MHz
pad, each pin to ground        300 fF               none
block input (differential)     37.75 - j1482.32     extracted, sizing.json
=============================  ===================  ==========================

2 Calculation
=============

The source is 1 V open-circuit behind 50 ohm, so its available power is
1 / (8 x 50) W. At w = 2 pi 915 MHz = 5.749115e9 rad/s:

1. The capacitor is 0.6485 - j64.8545 ohm, its loss 1 / (w C Q). In parallel
   with the source it leaves a Thevenin source of 0.62601 - j0.47889 V behind
   31.3005 - j23.9443 ohm.
2. Both inductors in series are 21.6550 + j649.6499 ohm, each with
   w L / Q = 10.8275 ohm of loss, and both bond wires 1.1310 + j22.9965 ohm,
   each with 2 pi 900 MHz x 2 nH / 20 = 0.5655 ohm. The source impedance is
   then 54.0865 + j648.7021 ohm.
3. The two pads in series across the pins are j862.37 uS. They divide the
   source to Vth = 1.29133 - j1.22365 V, abs 1.77901 V, behind
   Zout = 275.5483 + j1443.2088 ohm.
4. GA = (abs(Vth)^2 / (8 Re Zout)) / (1 / 400) = 0.57429, -2.409 dB.
5. T = 4 Re Zout Re Zload / abs(Zout + Zload)^2 = 0.41739, -3.795 dB.
6. Sigma_M = GA T = 0.23970, -6.203 dB.

3 Result
========

The hand figures and those of sizing.json are listed below.

=============  ============  =============
Figure         By hand       sizing.json
=============  ============  =============
GA             -2.409 dB     -2.409 dB
T              -3.795 dB     -3.795 dB
Sigma_M        -6.203 dB     -6.203 dB
Zout           275.55 +      not kept
               j1443.21 ohm
=============  ============  =============

pumpsizer.limiter takes Zout as the source at the die pins. The committed
switch was sized behind the match of 5b4ba52, whose Zout was
291.38 + j1494.94 ohm (sizing.json, limiter.clamp.thevenin), and the match
was then sized again for the wider switch and the 0.45 um pin junctions.
