Channel model
=============

1. Impedance defined at high frequency
--------------------------------------

The first ladder set its lossless impedance to 50 ohm per leg. A line of
1.5 ns that loses 15 dB at 625 MHz has a series resistance close to its
reactance at that frequency, and the dielectric branches add about 15 % of
capacitance below 1 GHz. The characteristic impedance came out at 62 ohm per
leg at 625 MHz, so the channel was not 100 ohm differential where its loss is
defined. The generator now solves the lossless impedance so that the magnitude
of the characteristic impedance is 50 ohm at 625 MHz (37.4 ohm lossless, 43
ohm at 3 GHz).

2. Delay longer than the lossless delay
---------------------------------------

With 1.5 ns of lossless delay the pulse peak came 2.1 ns after the source
pulse, because the internal inductance of the skin branches and the
low-frequency dielectric capacitance both slow the line. The lossless delay of
host15 was lowered to 1.2 ns, which gives 1.52 ns of group delay at 625 MHz
and a pulse peak 1.84 ns after the source pulse.

3. Empty branches from the fit
------------------------------

The non-negative least-squares fit of the branch weights can return a zero
weight, which gave a division by zero in the branch resistance and NaN in the
response. Branches of zero weight are now dropped before the subcircuit is
written.

4. Bench could not import the project module
--------------------------------------------

signoff runs ``build/venv/bin/python benches/channel.py`` from the project
root, so the script folder and not the root is on the module path and
``import ormatch`` failed. The bench puts the project root on the path itself.

5. Caveats
----------

The FFT reference uses an 80 ns window (12.5 MHz grid to 25 GHz). The lowest
skin pole (3 MHz) leaves a tail that has not settled at the end of that
window, which shows as an offset of about 0.6 mV ahead of the pulse, or 0.2 %
of its peak. This is most of the 0.27 % pulse error.

Each leg holds 21 elements a section, so host15 has about 4200 elements and
host18 about 5000. A 200 ns transient of host15 alone with 20 ps steps took
about 20 s of CPU in ngspice, most of it matrix load and factor time.
