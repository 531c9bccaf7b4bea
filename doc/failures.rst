Design failures
===============

Each entry is a failure met while bringing up the first cut, with its cause and fix. Figures come
from the schematic, from sparam (K, gain) and rf_hi (output, settling) at the corner named.

PMOS legs carried a fraction of their current
---------------------------------------------

The bias legs were first drawn with two to eight fingers of 20 to 40 um. At the same gate voltage a
40 um finger carried about one eighth of the current that its width predicts, so the driver sat at
a tenth of its bias. The kit's PSP binning does not cover such wide fingers. Every PMOS in the bias
and boost cells now uses 5 um fingers (ng = w / 5 um), which mirror within a few percent.

Interstage node with no DC path
-------------------------------

With a series capacitor from the driver and the coupling capacitors of the output stage, the
interstage node floated, and the operating point failed with a singular matrix. The interstage now
has a 3 nH shunt inductor to vss, which is also part of the match.

Loop through the shared supply near 1 GHz
-----------------------------------------

With both collector feeds on vcc behind the 1 nH package, S-parameters at tt gave K below zero from
0.7 to 1.1 GHz, and K above 1 there once the package inductance was removed. The driver now has its
own supply node behind a 29 ohm rsil with 5.4 pF of decoupling, and vcc carries a 4.4 ohm, 25 pF
snubber across the package resonance.

Output stage unstable near 2 GHz
--------------------------------

The output stage alone, driven from 50 ohm, had K of 0.59 near 2 GHz through its collector-base
capacitance. Series resistors ahead of the coupling capacitors brought K to 1.4 at tt but left
0.52 at fast_cold, where the amplifier then oscillated near 250 MHz under drive (v(avg) and the
supply current kept swinging to the end of rf_hi). Shunt feedback around the stage (RFO, 425 ohm,
with CFO) gave K of 1.71 or more at every corner for about 1.9 dB of gain, and the series resistors
shrank to 2 to 3 ohm. After the later change of the driver's feedback capacitor, signoff run reads
K of 1.21 at fast_cold and 1.39 or more elsewhere.

Driver feedback capacitor too small
-----------------------------------

The driver's feedback capacitor was 0.15 pF, 435 ohm at the carrier, so the feedback was mostly
reactive and the driver's gain ranged from 11 dB at slow_hot to 19 dB at fast_cold. With 2 pF the
feedback was resistive, and the large-signal gain at the fixed drive spanned 24.6 to 25.6 dB over
the corners. That capacitor then set the slowest pole of the boost path (below), so it is now
0.49 pF, still mostly resistive at 135 ohm against the 980 ohm resistor.

Sense transistor in saturation
------------------------------

The first averaging resistor ahead of the boost diode was 425 ohm. At the fixed drive the sense
current reached about 0.8 mA, so the sense collector sat at 0.14 V at slow_hot and 0.24 V at tt,
deep in saturation, and its base current loaded the driver's input. The resistor is now 80 ohm and
the diode 200 um wide, which holds the sense collector near 0.55 V at tt under drive.

Boost settling limited by the mirror gates
------------------------------------------

A 4.1 kohm second-pole resistor against about 3 pF of mirror gate capacitance gave a 12 ns pole, and
boost_settle read 26.7 ns at tt. The resistor is now 290 ohm, and settling read 10 to 16 ns over
the corners.

Boost settling limited by the driver's feedback
-----------------------------------------------

After the fast first step, v(avg) crept for another 10 to 20 ns with a time constant near 4 ns.
Runs without self-heating, without the package and with the boost held ruled those out. Under
drive the driver's collector sags, and the 2 pF feedback capacitor recharges through the 980 ohm
resistor and the base feed with a 2.6 ns time constant, which moves the driver's base and so the
sense current. With 0.49 pF the boost settles in 7.0 ns at tt and 8.9 ns at slow_hot.
