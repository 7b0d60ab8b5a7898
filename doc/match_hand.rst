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
capacitor across the port      2.536 pF             Q = 100
series inductor, each leg      58.57 nH             Q = 30
bond wire, each leg            2 nH                 Q = 20 at 900 MHz
pad, each pin to ground        300 fF               none
block input (differential)     43.32 - j1614.39     extracted, sizing.json
=============================  ===================  ==========================

2 Calculation
=============

The source is 1 V open-circuit behind 50 ohm, so its available power is
1 / (8 x 50) W. At w = 2 pi 915 MHz = 5.749115e9 rad/s:

1. The capacitor is 0.6859 - j68.5883 ohm, its loss 1 / (w C Q). In parallel
   with the source it leaves a Thevenin source of 0.65157 - j0.47150 V behind
   32.5784 - j23.5750 ohm.
2. Both inductors in series are 22.4484 + j673.4513 ohm, each with
   w L / Q = 11.2242 ohm of loss, and both bond wires 1.1310 + j22.9965 ohm,
   each with 2 pi 900 MHz x 2 nH / 20 = 0.5655 ohm. The source impedance is
   then 56.1577 + j672.8727 ohm.
3. The two pads in series across the pins are j862.37 uS. They divide the
   source to Vth = 1.40403 - j1.28532 V, abs 1.90350 V, behind
   Zout = 314.5664 + j1566.7890 ohm.
4. GA = (abs(Vth)^2 / (8 Re Zout)) / (1 / 400) = 0.57592, -2.396 dB.
5. T = 4 Re Zout Re Zload / abs(Zout + Zload)^2 = 0.41817, -3.786 dB.
6. Sigma_M = GA T = 0.24084, -6.183 dB.

3 Result
========

The hand figures and those of sizing.json are listed below.

=============  ===========  =============
Figure         By hand      sizing.json
=============  ===========  =============
GA             -2.396 dB    -2.396 dB
T              -3.786 dB    -3.786 dB
Sigma_M        -6.183 dB    -6.183 dB
Zout           314.57 +     not kept
               j1566.79 ohm
=============  ===========  =============

The same Zout is the source that pumpsizer.limiter takes at the die pins.
