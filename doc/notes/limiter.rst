Limiter and clock buffer: design failures
=========================================

1. Clock buffer duty cycle at typical
-------------------------------------

The first clock buffer used a PMOS of exactly twice the NMOS in every inverter
and a pass gate of the same size as the splitter inverter. At tt the high time
of clkp was 15.5 ps long (13 ps at ss), and clkp lagged clkn by up to 4 ps.
The rising edge of the input inverter was the slow one, and it slowed the
falling edges of both splitter branches, so the error was common to clkp and
clkn and the cross couple could not remove it. The pass gate branch was also
slower than the inverter branch.

The PMOS was widened to 2.2 times the NMOS in every inverter, and the pass gate
was widened by 10 %. The error is now 6.2 ps at tt, 2.8 ps at ss and 3.7 ps at
ff, with at most 2 ps of skew. Note that the ratio is a steep control: 2.5
gives -15 ps at ss, and a pass gate 1.5 times the inverter turns the skew to
-6 ps.

2. Limiter edge skew at ss
--------------------------

The first limiter drove each output with a 4 um PMOS over a 2 um NMOS. The
rising edges came 6.2 ps ahead of the falling edges at ss, which showed as
6.2 ps of duty-cycle error and of skew between outp and outn, because the cross
couple sits ahead of the output inverters and cannot correct them. The NMOS was
widened to 2.4 um, which brought both figures under 3 ps at the nominal input
at every corner.
