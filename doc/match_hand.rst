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
capacitor across the port      2.553 pF             Q = 100
series inductor, each leg      58.40 nH             Q = 30
bond wire, each leg            2 nH                 Q = 20 at 900 MHz
pad, each pin to ground        300 fF               none
block input (differential)     42.61 - j1603.34     extracted, sizing.json
=============================  ===================  ==========================

2 Calculation
=============

The source is 1 V open-circuit behind 50 ohm, so its available power is
1 / (8 x 50) W. At w = 2 pi 915 MHz = 5.749115e9 rad/s:

1. The capacitor is 0.6813 - j68.1315 ohm, its loss 1 / (w C Q). In parallel
   with the source it leaves a Thevenin source of 0.64856 - j0.47245 V behind
   32.4280 - j23.6223 ohm.
2. Both inductors in series are 22.3832 + j671.4966 ohm, each with
   w L / Q = 11.1916 ohm of loss, and both bond wires 1.1310 + j22.9965 ohm,
   each with 2 pi 900 MHz x 2 nH / 20 = 0.5655 ohm. The source impedance is
   then 55.9421 + j670.8707 ohm.
3. The two pads in series across the pins are j862.37 uS. They divide the
   source to Vth = 1.39227 - j1.28033 V, abs 1.89148 V, behind
   Zout = 310.8614 + j1556.1835 ohm.
4. GA = (abs(Vth)^2 / (8 Re Zout)) / (1 / 400) = 0.57545, -2.400 dB.
5. T = 4 Re Zout Re Zload / abs(Zout + Zload)^2 = 0.41665, -3.802 dB.
6. Sigma_M = GA T = 0.23976, -6.202 dB.

3 Result
========

The hand figures and those of sizing.json are listed below.

=============  ===========  =============
Figure         By hand      sizing.json
=============  ===========  =============
GA             -2.400 dB    -2.4 dB
T              -3.802 dB    -3.802 dB
Sigma_M        -6.202 dB    -6.203 dB
Zout           310.86 +     not kept
               j1556.18 ohm
=============  ===========  =============

pumpsizer.limiter takes Zout as the source at the die pins. The committed
switch was sized behind the match of the round before, whose Zout was
314.57 + j1566.79 ohm (sizing.json, limiter.clamp.thevenin).
