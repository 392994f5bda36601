Lane integration
================

1. Flop stand-ins one nanosecond late
-------------------------------------

The first behavioural lane used XSPICE bridges without delays in the flop
stand-ins. Their default delay of 1 ns moved every sample far outside the
400 ps retiming window of its bank, and the recovered stream showed no
transition histogram at all. Every bridge now has a 1 ps delay.

2. Behavioural lane stopped on a small time step
------------------------------------------------

With comparator stand-ins of 10 mV and 20 mV slope, the behavioural lane
stopped with "timestep too small" at 24 ns and at 45 ns. The slopes were
softened to 50 mV and the development deck runs with Gear integration. It then
carried 127 bits of PRBS7 with no error, at a cost of 40 CPU minutes, most of
it in the lossless lines of the delay stand-ins.

3. Coupling capacitors charged by the driver
--------------------------------------------

The first driver started at a full level. The operating point then charged the
100 nF board coupling capacitors to that level, and with a time constant of
10 us the charge stayed for the whole run as about 0.3 V of differential offset
at the pads, which closed the eye width at the CTLE output. The driver now
idles at zero until the first bit.

4. Transistor lane over its time-out
------------------------------------

The first transistor lane at typical did not finish within the bench's 30
minutes. Its deck holds about 1800 PSP devices behind the 4200 elements of the
channel model. A profile of 20 ns showed 147 s in the operating point (gmin
stepping) and 11.7 CPU s per simulated ns, of which about 70 % is device
evaluation. The KLU solver cut the transient and the operating point by about a
quarter with the same time points. The bench's time-out was raised to 60
minutes, and the lane sends 156 bits, the fewest that leave 127 compared bits
after the start-up words.

5. Operating point lost under KLU
---------------------------------

A trial of the KLU solver on 10 ns of the lane ran a quarter faster, but the
next whole lane, with the final variable delay, stopped at its operating
point: KLU reported a singular matrix at a noise node of a PSP device in the
retimer and in the divider, and gmin and source stepping both failed. The lane
runs on the default solver again and takes about 30 CPU minutes at typical.
