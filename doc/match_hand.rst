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
capacitor across the port      2.623 pF             Q = 100
series inductor, each leg      57.39 nH             Q = 30
bond wire, each leg            2 nH                 Q = 20 at 900 MHz
pad, each pin to ground        300 fF               none
block input (differential)     39.85 - j1537.69     extracted, sizing.json
=============================  ===================  ==========================

2 Calculation
=============

The source is 1 V open-circuit behind 50 ohm, so its available power is
1 / (8 x 50) W. At w = 2 pi 915 MHz = 5.749115e9 rad/s:

1. The capacitor is 0.6631 - j66.3133 ohm, its loss 1 / (w C Q). In parallel
   with the source it leaves a Thevenin source of 0.63626 - j0.47610 V behind
   31.8130 - j23.8050 ohm.
2. Both inductors in series are 21.9961 + j659.8834 ohm, each with
   w L / Q = 10.9981 ohm of loss, and both bond wires 1.1310 + j22.9965 ohm,
   each with 2 pi 900 MHz x 2 nH / 20 = 0.5655 ohm. The source impedance is
   then 54.9401 + j659.0748 ohm.
3. The two pads in series across the pins are j862.37 uS. They divide the
   source to Vth = 1.33689 - j1.24976 V, abs 1.83007 V, behind
   Zout = 291.3761 + j1494.9413 ohm.
4. GA = (abs(Vth)^2 / (8 Re Zout)) / (1 / 400) = 0.57472, -2.405 dB.
5. T = 4 Re Zout Re Zload / abs(Zout + Zload)^2 = 0.41641, -3.805 dB.
6. Sigma_M = GA T = 0.23932, -6.210 dB.

3 Result
========

The hand figures and those of sizing.json are listed below.

=============  ===========  =============
Figure         By hand      sizing.json
=============  ===========  =============
GA             -2.405 dB    -2.406 dB
T              -3.805 dB    -3.805 dB
Sigma_M        -6.210 dB    -6.21 dB
Zout           291.38 +     not kept
               j1494.94 ohm
=============  ===========  =============

pumpsizer.limiter takes Zout as the source at the die pins. The committed
switch was sized behind the match of 5895698, whose Zout was
310.86 + j1556.18 ohm (sizing.json, limiter.clamp.thevenin), and the match
was then sized again for the wider switch.
