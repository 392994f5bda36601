Front end: design failures
==========================

1 Termination in long rppd bodies
---------------------------------

A long rppd (w=2u l=5u) reads 681, 757 and 613 ohm at tt, ss and ff, which is
+11 % and -10 %. The sheet corner (234 to 286 ohm/sq) and the body's positive
temperature coefficient add at both ends of the temperature range, so a 100
ohm termination made of long bodies misses the 10 % window at ss and at ff.
The legs are now one short body each (w=4u l=0.5u). Its head resistance, which
has a negative temperature coefficient and no sheet corner, is about 35 % of
the total, and the leg reads 49.9, 52.3 and 47.5 ohm. The CTLE loads use the
same short segments, four in series, to hold the output common mode.

2 Input pair too narrow for the tail
------------------------------------

A first pair of w=20u l=0.13u needed 0.75 V of Vgs at 1.25 mA. With its gate
at 0.85 V the source sat at 0.10 V, which put the tail of 62 bias units in
triode (its knee is near 0.15 V). At ss the second stage sees only 0.80 V at
its gate, so the stage could not work there. The pair is now w=80u ng=20, and
the sources sit at 0.23 V at ss and 0.26 V at tt.

3 Boost of code 0 close to zero
-------------------------------

Without a fixed capacitor the boost of code 0 was 0.14 dB at ss and 0.06 dB at
ff, because the only source capacitance left is that of the off switches,
and the output pole takes nearly as much away. The boost_low row is a lone
maximum, and a negative figure fails it. A fixed 0.1 pF across the sources
now gives 0.36 to 0.68 dB over the corners.

4 Tail current over budget at ff
--------------------------------

Tails of 62 units drew 5.03 mA for both stages at ff against the 5 mA budget.
The tail devices run at 0.31 to 0.34 V of drain voltage at ff, closer to the
0.37 V of the unit diode than at the other corners, and the short unit
(l=0.5u) has a low output resistance. With 60 units the CTLE draws 4.85 mA at
ff and 4.46 mA at tt.

5 Eye shut by the board coupling
--------------------------------

In the first transient eye run the driver started at a full level, so the
operating point charged the 100 nF coupling capacitors to half the swing. That
charge decays with a 10 us time constant, and over the run it put a 340 mV
differential offset on the CTLE output, which closed the eye at the zero
threshold (width 0 UI with 505 mV of opening). The driver of the eye run now
starts at the mid level. Any transient deck with AC coupling must start its
driver at the mid level for the same reason.
