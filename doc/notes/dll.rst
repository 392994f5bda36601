DLL loop, retiming clock and steps bench
========================================

Design failures met on the DLL leaves and the steps bench, with their causes
and fixes.

1 Charge pump with drain switches
---------------------------------

The first dll_cp switched its 20 uA source and sink on and off with series
switches at their drains. With equal 200 ps up and dn pulses it put 6 to 14 fC
a period into vctl at typical, the charge of 300 to 700 ps of pump current, so
the DLL would have settled with that static phase offset and dll_lock could
never assert. The switched drain nodes jump between a rail and vctl on every
pulse, and the jump also kicks the long-L mirror gates, which then take
several nanoseconds to recover. The source and sink now run all the time and
are steered between vctl and a dummy node that a follower holds at vctl
(complementary n and p input pairs, so it covers 0.3 V to vdd - 0.3 V). The
residue is below 0.4 fC a period (under 20 ps) from 0.5 V to 0.7 V at every
corner, and it rises towards both ends of the band (up to 2 fC at ss and
0.3 V, where the n pair of the follower is off).

2 Pump mirrors in weak inversion
--------------------------------

Wide mirrors (w=12u l=3u) sat in weak inversion and had a low output
resistance, so dn rose 10 % from vctl = 0.3 V to 0.9 V and up was 13 to 19 %
above dn at 0.3 V. The n mirrors now use w=4u l=6u units (10 uA each) and the
p mirrors w=12u l=4u units, with 4 um p switches for headroom at the slow
corner. Up over dn lies between 0.95 and 1.08 from 0.3 V to vdd - 0.3 V at tt,
ss and ff.

3 Lock detector windows
-----------------------

The first dll_lock delayed c0 and c16 by inverter chains behind shared input
buffers and used the flops' inner nodes for the inverted checks. The windows
came out at -70 to +120 ps (c16) and -250 to +500 ps (c4), because the buffers
carried unequal loads and a TSPC flop still captures a rising D that arrives
after its clock. Each tap now has its own buffer and equal d and clock paths
into a pair of crossed flops, so the flop aperture sets the c16 window on
both sides alike. The measured windows follow inverter delay over the
corners, as given in the next table.

=======  ================  ================
Corner   c16 window (ps)   c4 window (ps)
=======  ================  ================
tt       -30 to +36        -189 to +209
ss       -39 to +49        -270 to +301
ff       -26 to +29        -135 to +154
=======  ================  ================

4 Steps bench run time
----------------------

The first steps bench swept vctl in one ngspice run, each point from its own
operating point and four and a half periods long, and then ran ten and a half
periods of closed loop. It used 419 CPU s at typical against the 150 s aimed
for. The four windows hold about 1350 PSP devices, so a nanosecond costs about
4 CPU s whatever the data activity, time step or solver (KLU gave no gain).
A stepped vctl in one transient is no cheaper, because vbp takes more than
5 ns to settle after a vctl step. Each sweep point now runs only until the
first edge has left c16, and the closed loop runs five periods. The bench
still takes 320 CPU s at tt and 470 CPU s at ff.

The first edge through a resting chain was within 3 ps of the next edges at
vctl = 0.3 V, but in the closed runs the chain delay grows after the start by
70 ps (tt, three periods) to 120 ps (ff), because the bias lines settle slowly
once the chain toggles. The swept lock point is therefore early, and the
steps are measured while the delay still moves. The bench prints the phase
error of the first and last comparison (phase_error_first_ps,
phase_error_last_ps) so that this shows.

5 Open points
-------------

The rt_buf delay is about 175 ps at tt, against a flop clock-to-q of 60 to
100 ps, because 24 flop clocks (about 65 um of gate) behind a small input gate
cannot be driven faster. The retiming edge therefore sits about 90 ps late in
the 400 ps window of each bank. The lock windows are built from inverters, so
they grow at ss and shrink at ff.
