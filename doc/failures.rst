==========================
Ormatch design failures
==========================

Every design that did not work is kept here with its cause and its fix,
block by block, first for the first-cut lane and then for the second pass
over the corners, the logic and the model. Figures are from the benches
named in each entry, on the schematic unless the entry names the model or the
RTL.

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

Front end
=========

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

Limiter and clock buffer
========================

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

Delay chains and flop
=====================

Each entry gives the design that did not work, its cause and the fix.

1. Latch on the starved rails
-----------------------------

The first delay cell had two current-starved inverters with weak cross-coupled
inverters on the same starved nodes. When an input switched, the driver and
the latch device of the other polarity were both limited by a starving device
carrying the same current, so the output stalled near mid rail. At 20 uA of
replica current the cell never finished a falling edge. The latch was then
moved to the rails with long devices, which made the delay fall short of 1/I
and still stalled at the slow end. The fix gave the latch its own starving
pair at a fifth of the cell current. Once a buffer drove the outputs, the
latch moved to the outputs (see 8).

2. Threshold mismatch on slow edges
-----------------------------------

A cell that drives its output straight from the starved inverter has slow
edges everywhere. The threshold mismatch of every switching device then turns
into time at the rate of the edge, about 2 sigma(Vt) / vdd of the delay for
each device, independent of load and current. Twelve fixed seeds at tt gave 5
to 7 % delay sigma per cell with minimum-length switches. The fix is a starved
inverter that drives an internal ramp node and a buffer inverter that drives
the output, so every input of the chain sees a sharp edge. The same seeds gave
1.3 % (rising) and 0.6 % (falling) on the unloaded chain.

3. Large starving devices share charge with the ramp
----------------------------------------------------

Starving devices of 8u x 2u were chosen for current matching. Between edges a
rail-side starving device sits in triode, and its channel capacitance (about
Cox W L) is then tied to the switch. When the switch closes, the ramp shares
charge with it and drops most of the way to the buffer threshold at once, so
the delay hardly followed the current (94 ps at the start current and 105 ps
at a third of it). The starving devices were made 2u x 0.5u (nmos) and
4u x 0.5u (pmos), which trades some current matching for control.

4. Starving devices next to the ramp
------------------------------------

Moving the starving devices between the switches and the ramp removes the
triode state, but the switch then degenerates the starving source, and the
large gate-source capacitance kicks vbn and vbp at every edge. In a two-cell
deck the cell took 1.4 ns. A wider switch loads the previous buffer too much.
The rail-side order was kept.

5. Replica of a different length
--------------------------------

A replica of 2u x 1.5u for a 4u x 0.5u starving device put vbn close to vdd
and gave rising and falling delays that differed by a factor of two, because
the current of short and long devices does not scale with W/L in strong
inversion. The replica devices of dll_bias are now exact copies of one
starving device of each type.

6. Operating point of four windows
----------------------------------

The operating point of the bench with four windows failed in gmin and source
stepping. The flops hold dynamic nodes that float at DC, and the bias nodes
did not find their level in the large system. The bench now solves the bias
alone first and passes its node voltages as .nodeset, and adds a 1 Tohm shunt
on every node (.option rshunt).

7. Too little range with a 0.6 cap
----------------------------------

With the subtraction capped at 0.6 of the start current, the chain at tt only
reached 1.23 times its start delay at vctl = vdd - 0.3 V, because most of a
cell's delay is not set by the starving current. The cap was raised to 0.75
(6 of 8 units) and the steering device widened, which keeps the delay at
vctl = vdd below 2.5 times the start point because of that same fixed part.

8. Rising and falling delays drift apart
----------------------------------------

Without a latch, every rising edge of a p output is made by the starving nmos
and every falling edge by the starving pmos. Their ratio moved with the
current (136 ps against 154 ps a half cell at the start point, 249 ps against
201 ps at vctl = vdd at tt), so a clock pulse lost the difference in every
cell and vanished inside the fourth window at the slow end. Resizing the
replica and the buffer moved the crossover but could not remove it. The fix
is a latch across the outputs at a third of the buffer strength. An output
then only crosses once both sides have switched, so both edge directions take
the same path and the same delay (157 ps and 158 ps at the start point, 300 ps
and 301 ps at vctl = vdd in a one-window deck at tt).

9. Start point spread over corners
----------------------------------

With a start current of 10 units of ibias, the chain at vctl = vss measured
1.65 T at tt, 2.26 T at ss and 1.26 T at ff (dll bench). The spread of 1.8
from ff to ss is close to that of a
plain inverter chain, because most of a cell's delay (buffer, switches and
the charge shared with the starving devices) is not set by the starving
current, so a start point defined by iref does not hold the delay. The cell
of the second pass fixes it (Delay cell and DLL, second pass, entry 3).

10. Flop sampling skew between data polarities
----------------------------------------------

With 0.5u input pmos in the first TSPC stage and 60 ps edges at tt, rising
data was captured up to 15 ps after the clock edge, but falling data was
still read as high when it fell 65 ps before the clock. The first stage pulls
x up through two series pmos, which is slow. Widening both to 1.2u cut the
skew to about 55 ps (about 10 ps and -45 ps), and 2u gave about 47 ps at the
cost of a slower clock to q. The skew still exceeded the 50 ps aperture
until the flop was resized (Flop, retiming buffer and lock detector, entry 1).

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

6 Data-dependent wander of the chain bias
-----------------------------------------

Every delay cell of both chains takes its starving gate from the one vbn
line of dll_bias. In commit 43fc6a5 that line was held by a replica diode of
a single starving unit, about 3.0 kohm at tt, against 3.1 pF (0.6 pF of
cap_cmim and about 2.5 pF of cell gates), so the node settled with a time
constant of 9.4 ns, about three clock periods. The data cells' switching moves
vbn with the data activity, and the clock chain then follows the pattern. In
the steps bench at tt (commit 43fc6a5, schematic, no mismatch) the mean of
vbn over the travel of each c16 edge fell from 551.1 to 548.6 mV over the
measured periods while vctl moved by less than 8 mV, and c16 - c0 read +3.0,
-62.6, -6.6, +14.9, +34.5, +41.5 and +54.5 ps at the seven comparisons. The
node figures below come from an operating point and AC run of dll_bias alone
at tt with vctl = 0.6 V and 200 starving units on vbn (a deck outside the
benches).

The replica, its start current, the steering device, RX and the subtraction
cap were scaled together, so vbn against vctl is unchanged (558.75 mV at
0.6 V in every attempt) while the node impedance falls by the same factor. The
attempts are given in the next table, each a steps run at tt on the
schematic with no mismatch. The second comparison is the first after the
detector is released.

=========  =====  =====  ==========  ==========  ========  ===========  ==========  ==========  ========
Attempt    Units  CN     vbn node    Node pole   dll_bias  Wander       vbn ripple  vbp ripple  cpu_s
                  (pF)   (ohm)       (MHz)       (uA)      (ps)         (mV)        (mV)        (s)
=========  =====  =====  ==========  ==========  ========  ===========  ==========  ==========  ========
43fc6a5    1      0.6    3038        16.9        207       62.59        5.48        4.45        349.5
1          4      0.6    760         60.4        447       34.79        3.69        2.26        372.3
2          4      2.4    760         38.9        447       39.36        2.35        1.50        362.1
3          8      2.4    380         74.5        767       32.96        2.17        1.31        329.9
4          8      0.6    380         113.6       767       30.33        3.07        1.73        327.9
=========  =====  =====  ==========  ==========  ========  ===========  ==========  ==========  ========

More capacitance lowers the ripple but not the wander, because the activity
step then settles over more periods, and 2.4 pF costs 1600 um2 of cap_cmim in
place of 400 um2. Four units cost 240 uA and four times the gate area of the
vbn mirror MP2 (480 um2 in place of 120 um2), of the subtraction cap MNL (384
um2 in place of 96 um2) and of the replica. Eight units cost another 320 uA
for 4.5 ps less, so four units with 0.6 pF were kept (commit 2ff114e,
attempt 1). The delay cell does not use vbp, so its ripple is given for
completeness only. The node pole moves from about three periods to
less than one, and the closed loop still settles at the first comparison
(settled_after_ns = 0, c16_error_ps = 2.03). The attempts were run on copies
of the tree that differ from commit 43fc6a5 only in these sizes, and the
netlist of attempt 1 is that of commit 2ff114e.

In attempts 1 to 4 the largest error is that of the second comparison (-30.3
to -39.4 ps). Once the replica has four units, halving the node impedance or
quadrupling its cap moves that error by less than 5 ps, so the residue is not
set by the bias node. It was not analysed further. Separate bias lines for
the data and the clock chains would need a change of the sampler netlist and
were not tried.

The kept design was also run at ss and ff, with the figures in the next
table (steps bench, schematic, no mismatch). Every run settled at the first
comparison, with one closed run. Commit 43fc6a5 was run at ff as well for
the figures before the change.

======  ==========  =========  ===========  ==========  ==========  ===========  ==========  ========
Corner  Commit      vctl (V)   Wander (ps)  vbn ripple  vbp ripple  Min (ps)     Max (ps)    cpu_s
                                            (mV)        (mV)                                 (s)
======  ==========  =========  ===========  ==========  ==========  ===========  ==========  ========
tt      43fc6a5     0.6379     62.59        5.48        4.45        193.05       207.82      349.5
tt      2ff114e     0.6335     34.79        3.69        2.26        193.05       208.33      372.3
ss      2ff114e     0.5932     41.63        3.21        1.61        192.18       218.22      358.0
ff      43fc6a5     0.6267     64.71        5.01        4.17        192.80       207.78      411.0
ff      2ff114e     0.6215     39.57        4.55        3.60        193.49       214.73      351.5
======  ==========  =========  ===========  ==========  ==========  ===========  ==========  ========

At ss c16 - c0 read -0.2, -41.6, +5.6, +12.8, +28.6, +8.3 and -0.5 ps, the
same shape as at tt. At ff it read -0.1, -64.7, +6.3, +37.3, +52.4, +61.8 and
+61.5 ps before the change and -0.7, -21.3, +39.6, +30.9, +9.5, -16.8 and
-32.0 ps after it, so the wander at ff swings both ways with the pattern and
is not confined to the second comparison. The largest step rose from 207.8 to
214.7 ps at ff and by 0.5 ps at tt, which was not analysed. At ss the closed
loop of the edab142 pump now settles, and the step rows have a value there.

The scaled replica leaves vbn against vctl unchanged at DC, but vbn moves
less with the data that the dll bench runs, so the start point was run again.
The results are given in the next table (dll bench, schematic, no mismatch),
with commit 43fc6a5 at ff for comparison.

======  ==========  ===============  ==========  ==============  ==========  ========
Corner  Commit      Start (periods)  Lock vctl   Cell match (%)  Chain (mA)  cpu_s
                                     (V)                                     (s)
======  ==========  ===============  ==========  ==============  ==========  ========
ss      2ff114e     1.6966           0.5755      +1.22           2.727       267.9
tt      2ff114e     1.4100           0.6219      -0.51           2.938       487.7
ff      43fc6a5     1.2414           0.5996      -0.70           3.218       600.0
ff      2ff114e     1.2457           0.5896      -0.76           3.220       490.5
======  ==========  ===============  ==========  ==============  ==========  ========

The dll_start row (1.2 to 1.8 periods) is met at every corner, and at ff the
start point moved by +0.004 periods and the lock vctl by -10 mV.

Phase DAC and variable delay
============================

Starved inverters in direct cascade
-----------------------------------

A first chain of eight current-starved inverters, each driving the next,
followed K/I only loosely. Each stage saw the slow ramp of the previous one, so
both of its paths conducted the starved current for much of the edge. The
delay held a large fixed part that changed with the corner, the variable part at
ss was 0.76 of that at ff, and at ss with 40 uA an edge was lost. The fix places
two plain inverters after every ramp node. Every ramp then starts from a sharp
edge, and because each unit inverts, successive ramps alternate between the
NMOS and the PMOS side, which keeps rising and falling delays equal.

Undecoupled bias nodes
----------------------

With small starving devices (w=1u and 2u) the delay against current was
irregular, the local K/I slope varying by 25 % between neighbouring currents.
Switching edges kicked the bias gates through the overlap capacitance, and the
kick depended on how the edges of the eight stages lined up. The starving
devices were widened to w=4u (NMOS) and w=8u (PMOS) at l=0.5u, which also lowers
their saturation voltage. Their gates now load ictl with about 1.5 pF and vbn
with about 0.5 pF, and the law became smooth.

Ramp capacitor too large for half a period
------------------------------------------

Raising the ramp capacitor from 3.4 um to 3.8 um a side, to widen the range,
left the ramp nodes at the smallest current unable to finish their swing within
half a clock period. Pulses eroded along the chain and the output stayed high
with short dips. The capacitor went back to 3.4 um, and the range was taken from
the current ratio instead, with the DAC offset lowered from 140 to 105 units
(largest to smallest current 1.6).

Start-up edges in the bench
---------------------------

The ramp nodes start from the rails at the operating point, so the first six
edges came out up to 50 ps away from the settled delay, and at ss the first
pulse was swallowed. Pairing output and input edges by count from the start then
gave a delay one period too long, and the first step read 51.6 ps. The bench now
leaves out one clock pulse early on and counts edges from that gap on both
sides, and it holds code 0 eight periods after the gap.

Coarse time step
----------------

A maximum time step of 100 ps halved the CPU time but made consecutive delays at
one code scatter by 20 ps, which is as large as a step. The bench keeps the
20 ps step.

Duty-cycle collapse at ss with the smallest current
---------------------------------------------------

At ss (1.14 V, 125 C) the chain delay at code 0 reached 10 ns against 5.9 ns at
tt, and the output was high for only 570 ps of the 3.2 ns period, against 49 %
at the upper codes. Each unit then took about 1.25 ns, which is close to half a
clock period, so the ramp nodes no longer reached a rail between edges and
pulses eroded along the chain. The largest step grew to 47 ps at the low codes.
The fix adds a bypass device beside each starving device (PMOS w=1u and NMOS
w=0.5u at l=0.13u), gated by the restore inverter output. Once the restore
inverter flips, the bypass pulls the ramp node hard to its rail, so every ramp
ends at a rail shortly after its threshold crossing and the next edge starts
from the same point. The output duty cycle at ss code 0 went from 18 % to 47.7 %
in a static-code deck.

Two chains for two outputs
--------------------------

The first cut ran one chain from inp and another from inn. The second chain
doubled the devices of the line and the gate load on ictl and vbn, which slowed
the bias settling after a code change. The line is now one chain from inp,
followed by a splitter (an inverter and a pass gate of equal delay, a weak
cross-coupled pair and two drivers). The skew between c0p and c0n stays within
10 ps at every corner. inn drives a dummy gate pair of the chain input size, so
the clock buffer sees equal loads.

Gate capacitance as ramp load
-----------------------------

Moving most of the ramp load from cap_cmim (2.4 um a side) into a larger
restore inverter (w=4u and 2u) was tried to offset the cap_cmim corner spread
of plus or minus 10 %. The range at ss rose to 1.42 times that at ff, against
1.21 with cap_cmim, because the restore inverter switching point and its Miller
charge move with the MOS corner and temperature. The load went back to
cap_cmim.

Range spread against the step limit
-----------------------------------

Under a linear DAC the largest step is close to range times r / 63, with r the
ratio of the largest to the smallest current (1.6 at an offset of 105 units),
measured as 0.91 of that value. The range at ss is 1.21 times that at ff, so
the range at ff must stay above 1.6 UI while the step at ss stays under 40 ps.
With eight units of 3.4 um the range at ff was 1.89 UI but the first step at ss
was 42.5 ps. The line now has seven units of 3.2 um. Seven units invert, so the
splitter outputs are swapped, and because rising and falling edges now see one
more ramp of the other kind, one unit's NMOS and PMOS ramp difference appears
as duty error (under 2 % of the period in the static-code decks).

Whole DLL cells as loads
------------------------

Loading c0p with the whole dll_pfd and dll_lock cells (170 devices, nearly all
static) doubled the CPU time of the bench, from 0.5 to 1.0 CPU seconds per
nanosecond of transient, with no change to the line. The bench now loads c0p
with the input stages of both cells (the PFD reference inverter and the three
lock detector c0 inverters, summed into one), each followed by its next gate.

Two-period hold at the upper codes
----------------------------------

To save CPU time, codes 44 to 63 were held two periods and every code change
left 0.9 ns of bias settling before the next edge entered the line. At tt the
code after the 47 to 48 carry read 4.2 ps shorter than the next code (a
negative step), the steps scattered by about 7 ps and the largest step read
48 ps, because ictl and vbn had not settled after a multi-bit change. At ss
code 44 had no edge that both entered settled and left before the next change,
so the bench refused it. Every code now holds three periods with 1.9 ns of
settling, which costs about 15 % more transient.

Duty-cycle window at ss
-----------------------

With every code held three periods, the output pulse at code 32 did not fit
inside its window at ss. Its rising edge entered the line 1.9 ns after the code
change and left about 6 ns later, and the falling edge half a period behind it
left after the next change, so the bench refused the code. The duty-cycle
codes (0, 32 and 63) now hold four periods.

Delay law steeper than 1/I
--------------------------

With seven units of 3.2 um, the bench at ff gave a range of 1.54 UI and steps
from 54 ps at code 0 down to 9 ps at code 63. Under a pure 1/I law with a
current ratio of 1.6, the first and last steps would differ by 2.6 times, but
they differ by 5.8 times, so the largest step is about 1.7 times the value
that the range predicts. The cause is not yet found. The candidates are the
charge that the starving device drains dump onto the ramp node at each edge,
the DAC output current against the ictl voltage, and the bypass feedback near
the threshold. The bias settling adds to it. At tt the first step (after the
long hold of code 0) reads 47.5 ps against 38 ps for the next, and the steps
into codes 16 and 32 read about 8 ps too large or too small beside their
neighbours, so 1.9 ns of settling is still short after a large change. This is
not yet fixed, and the range at ff and the largest step at every corner miss
their limits.

Bias ripple from the ramp edges
-------------------------------

The steep law at ff was traced with an ideal current into ictl and a fixed
code. From 140 to 240 uA in steps of 20 uA the line delay fell by 598, 530,
325, 219 and 179 ps with the 3.2 ns clock, but by 470, 381, 309, 255 and
213 ps with a 9.6 ns clock, where only one edge is in the line at a time. The
static law is therefore close to 1/I, and the excess comes from the other
edges in flight. ictl and vbn rippled by 14 mV and 18 mV peak to peak around
their DC values, from the gate charge of the starving devices, whose drains
swing nearly rail to rail at every edge. At ff (-40 C) these devices run close
to weak inversion, where such ripple moves the current by tens of percent, and
its effect on a ramp depends on where the other units switch, which moves with
the line delay modulo the clock period. The vbn diode of two units, at four
times the impedance of ictl, was the weaker node. With 20 pF ideal capacitors
on both nodes the steps became 406, 330, 273 and 231 ps (160 to 240 uA), close
to 1/I. The fix raises the vbn feed and diode to eight units and adds cap_cmim
decoupling of 36 um a side (about 2 pF) from ictl to vdd and from vbn to vss,
which gave 424, 342, 268 and 220 ps. The DAC output current against the ictl
voltage, the other candidate, compresses the current at code 63 by about 2 %
at ss only and is not the cause.

DAC bit switches collapsing their mirror drains
-----------------------------------------------

With the bias decoupled, the bench at ff gave 1.62 UI, but the steps scattered
from 7.6 to 43 ps, with the steps into even codes larger and the largest
errors at the carries (41.4 ps into code 8 and 13.2 ps after it, 7.6 ps into
code 32 and 28.3 ps after it). A transient of the DAC alone into 0.72 V showed
iout overshooting by 2.5 uA (1.7 LSB) in the first nanosecond after a code
change, and by 6 uA at the 7 to 8 carry, with ibias lifted by up to 1 mV and
decaying over tens of nanoseconds. A bit switch that is turned off lets its
mirror pull its drain node to vss, and when it turns on again that node is
recharged from ictl. The DAC now steers every bit either to iout or to vdd,
through a second switch driven by an inverter of the bit, so the mirror drains
stay near 0.7 V. The code steps of iout then read 1.51 to 1.52 uA with no
overshoot and ibias stays flat within 0.02 mV. At ff the bench steps became
10.4 to 32.7 ps, monotonic, at a range of 1.61 UI.

DAC mirror drain voltage in weak inversion
------------------------------------------

At ff (-40 C) the DAC units of w=1u and l=2u run in weak inversion, where the
drain-induced barrier lowering sets the current. The 105 offset units gave
161 uA at 0.7 V and 150.5 uA at 0.5 V against 140 uA ideal, so the DAC current
depended on the ictl voltage and on whether a bit was steered to iout or to
vdd. The units were changed to w=0.5u and l=4u (the same gate area), which gave
147 and 142.2 uA and halved the spread of the DAC current between ff and ss.
The scatter of about 4 ps around the carries into codes 16 and 48 at ss
remained. The static DAC is linear there (1.335 uA steps at codes 15, 16 and 17
at ss), so that scatter comes from the settling of the code change and not from
the weights.

Range spread against the step limit, third attempt
--------------------------------------------------

With the law smooth again, the largest step at ss falls on codes 1 to 3 and
stays close to 0.91 r times the mean step, as before. The range at ss is now
1.29 times that at ff. cap_cmim accounts for 1.22 of it and the DAC current
for 1.04, and the lower restore threshold at 1.14 V takes off about 0.9, so
about 1.12 comes from the ramps themselves and was not taken apart. At r = 1.6
the two limits can then be met only within a few percent of each other, and
the ramp capacitor was set between them. With 3.1 um a side the range at ff
was 1.657 UI and the largest step at ss 39.62 ps, with 3.05 um 1.608 UI and
38.84 ps, and 3.075 um is kept (1.633 UI and 39.74 ps). The largest step does
not follow the capacitor smoothly, because the steps near code 1 scatter by
about 0.5 ps, which is as large as the margin left on the step. Lowering r to
1.45 would gain about 4 ps, but it needs about 1.6 times the variable delay for
the same range (eleven units), which makes the line at ss longer than the code
window of the bench allows and adds about a third to its CPU time.

Lane measurement
================

1 Repeated time stamps in ngspice waveforms
-------------------------------------------

The first cut of the input checks required strictly rising time. A
behavioural lane run of 175 ns, written by wrdata with eight significant
digits, was rejected because about a dozen pairs of accepted points past
110 ns carried one printed time stamp. The checks now merge repeated stamps (the first point
is kept) and raise only on time that runs backwards. A test folds an eye on a
waveform with more than 1000 repeated stamps.

2 Eye height read low on a coarse waveform
------------------------------------------

The known-answer eye of a first-order response (tau = 0.5 UI) read 288.3 mV
against the closed form of 291.7 mV on a time grid of 10 ps mean step. The
best phase of that eye sits on the kink at the end of a bit, and linear
interpolation between the points on either side of the kink cuts the peak by
about the slope times half a step. The test waveform is now sampled at 3 ps,
which gives 290.0 mV. The measurement itself was left as it is, because the
error always lowers the height, so a transient with a coarse step can only
understate the eye.

3 Filter test that passed without the filter
---------------------------------------------

The first test of the isolated-sample filter flipped the picked sample of
every seventh bit. Where the next bit differed, the flip also left the
fourth sample of the bit isolated, and the added transitions moved the
boundary from 1 to 0. The pick then missed every flipped sample, so the test
passed with the filter removed. The test now flips only bits that are
followed by an equal bit, and it checks the boundary as well as the errors.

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

Delay cell and DLL, second pass
===============================

Figures are from the schematic benches named in each entry.

1. Start point of the first-cut cell (dll_start, attempt 1)
-----------------------------------------------------------

The first-cut cell gave a start point of 1.651 / 2.26 / 1.265 periods at
tt / ss / ff (dll bench), so the ss lane, steps and dll benches had no lock
point. Six-cell chains at ss gave 226 ps a half cell at 200 uA of starving
current and 247 ps at 100 uA, so about 205 ps of the cell was fixed. Both
starving devices sat in triode at the start point, and the ramp node had no
capacitance of its own (entry 9 above).

2. More chain current (dll_start, attempt 2, not landed)
--------------------------------------------------------

Raising the chain current moved the start point to 1.454 / 1.792 / 1.215
periods at tt / ss / ff, with the locked vctl at 0.528 / 0.400 / 0.616 V.
The chain current doubled to 4.04 mA at tt, the cell match reached -2.42 % at
ff and the flop's clock to q 159 ps at ss, so the design was not landed.

3. Ramps timed by nmos alone (dll_start, attempt 3)
---------------------------------------------------

Seven variants were tried on a one-window deck at ss, each with the fixed part
found from the delay at two starving currents (d = a + b / I). The first-cut
topology with a cap_cmim ramp gave 483 ps a half cell with 264 ps fixed,
because the output latch held the buffer until both ramps passed. A weak latch
put the starving nmos in triode (132 of 156 ps fixed). Wider switches let the
p and n sides skew apart, and starving devices next to the ramp let the n side
lag by up to 200 ps. A NAND latch with the switch at the rail left a floating
node that had to discharge first (118 of 263 ps fixed), and a precharge starved
by vbp made falling outputs wait (1.72 T rising against 2.18 T falling). The
committed cell precharges each ramp through an unstarved pmos, discharges it
through an nmos switch and a starving nmos at the rail, and drives the outputs
from a NAND latch. Its start point is 1.404 / 1.690 / 1.239 periods at tt / ss
/ ff, the slow end 2.956 / 2.743 / 3.003 periods and the locked vctl 0.626 /
0.580 / 0.602 V (dll bench). The fixed part is still 57 % of the half cell at
ss against the quarter aimed at, because of the NAND gate delay. The row is met
because iref sets the current and a resistor under the start mirror keeps that
current flat over the corners. The margin to the row is 3 % at ff.

4. Falling edges slipping cell by cell
--------------------------------------

Once the flop's larger inputs loaded the chain, an 800 ps pulse shrank to 560,
419 and 264 ps along the chain and was gone at d16p. An output falls only once
its own ramp node is precharged, and the precharge and the NAND pull-down lost
the race against the other side's ramp. A 3u precharge and a 3u stack device
keep the falling tap exactly one NAND delay behind the rising one (181.0 ps
rising and 190.2 ps falling a half cell at ss). That delay remains as a
constant skew between the polarities of every tap.

5. Start current that followed the corner
-----------------------------------------

The cell current at the start point read 126 / 136 / 149 uA at ss / tt / ff for
the same iref, because the mirror ran in weak inversion with drain voltages
0.3 V apart and bias_gen's own output moves 3 % over the corners. Mirror units
of 2u x 4u and a 0.8 kohm rppd under the start mirror give 147 / 155 / 160 uA,
and the ss to ff start ratio fell from 1.42 to 1.36.

6. Steering too steep for the reset rate
----------------------------------------

With a 6u x 1u steering device the chain moved about 19 ns a volt near lock,
and the pump's reset sink then moved it 40 to 80 ps a period against the 50 ps
limit. A 10u x 0.5u steering device behind a 5 kohm rppd and a 4.5 uA reset
sink give about 9 ns a volt. From the start point at ss and ff the largest
chain change was 32 ps in one period (make dll-startup).

7. Closed loop measured short of lock
-------------------------------------

The steps bench's closed loop started 286 ps and then 120 ps short of lock,
from the pump's drift during the fill and the slower first edge from rest. The
bench now compensates the fill drift, lets the loop settle for eight periods
and measures from the first period with ``|c16 - c0|`` within 5 ps. The 60 ps
word-boundary gap of the first cut at ff came from measuring a chain 200 to
300 ps off lock and from loads that were not mirrored. It is now 192.5 ps.

8. Cell match with full-width dummies
-------------------------------------

Dummies that carry the Miller charge of the real flop inputs first put the
data cell and the clock half cell 2.0 to 2.5 % apart. A clock-input dummy of
1.7u / 3.6u gives -0.13 / 0.93 / -0.49 % at tt / ss / ff.

9. Static error of the DLL at ss (open)
---------------------------------------

Attempt 1 is the pump of entries 1 and 2 of the DLL section with its 10 pF
filter (whole check of commit aa9d8ce). At ss the closed DLL held c16 - c0 at
-37 to -110 ps and never came within the 5 ps the steps bench waits for, so
the steps, model and lane benches gave no value at ss.

Short decks of the sampler at ss (schematic, commit 7531d63) found two causes.

- The loop was too slow for the bench. The swept chain at ss runs 1.776 /
  1.861 / 1.988 / 2.177 / 2.439 T from 0.3 V to 0.84 V, which is 3.8 ns a volt
  at the lock point (0.580 V), against 8.2 ns a volt at tt and 10.7 ns a volt
  at ff. With 20 uA into 10 pF the loop corrected 0.8 % of its error a period
  at ss, so it stayed where the closed run started. That run started 70 to
  140 ps short of c0 at the swept lock point, because the bias lines settle
  once the chain toggles (DLL loop, retiming clock and steps bench, entry 4).
- The pump settled c16 late. With the filter cut to 1 pF for the run, the
  loop crossed zero after 20 periods and went on towards +40 ps, with dn
  pulses 58 ps longer than up. The pump-offset bench (make pump-offset) gave
  the same residue for equal 400 ps pulses at ss: +55 ps at 0.57 V, +42 to
  +75 ps over 0.39 V to 0.66 V and +155 ps at 0.3 V. Its cause is the order of
  the up switches. MPUD (driven by up) opened one inverter delay before MPUS
  (driven by up_b) closed, so up_src rose while it floated and dumped that
  charge into vctl over the next 100 ps, while on the dn side the vctl switch
  closes first. A mismatch of the currents is not the cause, since up and dn
  differ by 0.5 % at 0.57 V.

Attempt 2 (commit edab142) takes MPUD from a second inverter, so that on both
sides the vctl switch closes first and opens first. A 1.5u / 1u first inverter
keeps MPUS closed as long as dn keeps MNDS closed. It also cut the filter to
0.18 pF (0.27 pF with the gates on vctl), so that the loop corrected about 0.3
of its error a period at ss, 0.6 at tt and 0.8 at ff, with the reset sink
scaled to 0.11 uA. Higher pump currents (40 and 80 uA) and a transmission gate
in the true switch path were tried on the pump-offset bench and left 17 to
80 ps at ss, so they were not kept.

The next table gives the static offset that the pump-offset bench finds for
equal pulses (schematic, commit edab142), at the point of its sweep nearest
each corner's lock point and as the largest over 0.3 V to vdd - 0.3 V.

=======  ======  ===========  ===========  ==========================  ==============
Corner   vctl    200 ps (ps)  400 ps (ps)  Largest over the band (ps)  Up over dn
=======  ======  ===========  ===========  ==========================  ==============
tt       0.60 V  -5.0         -0.7         -26.2 (0.40 V, 200 ps)      0.975 to 1.049
ss       0.57 V  -8.0         -2.7         85.0 (0.30 V, 400 ps)       0.956 to 1.073
ff       0.63 V  1.2          4.7          40.5 (0.85 V, 200 ps)       0.985 to 1.071
=======  ======  ===========  ===========  ==========================  ==============

The steps bench ran on attempt 2 (commit edab142) with the nominal sample
only (schematic). At ff the loop came within 5 ps 15.6 ns after the fill
(c16_error_ps 2.08), and the steps read 193.36 to 206.53 ps with a span of
3.1304 ns, against 159.3 to 208.9 ps before. At ss the signoff run stopped at
its 20 minute limit on a loaded machine, so its closed loop was run again
from that run's own sweep (lock_vctl 0.5801) outside signoff. c16 - c0 read
-107.7, -66.6, -61.8, -43.5, -52.8, -44.7, -19.4, -17.5, -4.1, -5.0, -17.9,
51.2, 43.4 and 48.3 ps. The loop now comes within 5 ps, but at the ninth
comparison, one too late for the six measured periods. The PRBS data then
moved c16 - c0 by 70 ps between two periods at an unchanged vctl. A
diagnostic run with 24 pF on vbn and vbp shows the same jumps, so they come
from the data pattern in the windows and not from the bias lines. With
toggling data the error fell from -84 ps to -3 ps in seven periods and then
rose to +19 ps while vbn was still settling. The signoff run at tt also
stopped at its limit, so its closed loop was run from 0.6299 V, the lock
point of four of the five points of that run's sweep (all five give
0.6287 V). It overshot the lock point and read -102.2, -55.7, -47.2, -32.7,
-17.0, 12.5, 37.6, 23.6, 24.7, 42.4, 34.1, 57.7, 25.8 and 5.0 ps, so the bench
gave no value at tt, where it had measured before. vbn lags vctl by several
periods, so a loop as fast as this one overshoots.

Attempt 3 keeps the switch order of attempt 2 and returns to the 10 pF filter
and the 4.5 uA reset sink, so the loop is as slow as in attempt 1 and the
residue of the pump is gone. The row stays open on the start error of the
closed run, the slow loop at ss and the data-dependent chain delay. The
closed loop of attempt 3 (commit aaee18d, schematic), run from the sweep of
the signoff run of attempt 2 at tt (lock_vctl 0.6287, the sweep leaves the
pump out), came within 5 ps 22.0 ns after the fill (c16_error_ps 4.55) and
measured steps of 190.28 to 207.03 ps with a span of 3.1212 ns, as before.
At ff, from the sweep of the signoff run of attempt 2 at ff (lock_vctl
0.6189), it came within 5 ps after 25.2 ns (c16_error_ps 0.43) and measured
160.79 to 208.76 ps with a span of 3.2402 ns. Attempt 3 was not run at ss.

10. Mismatch samples started off lock
-------------------------------------

In a whole check of commit f72e46f (stopped before its end), the tt mismatch
samples of the steps bench that had finished started the closed DLL 128 to
339 ps off their swept lock point, while the nominal run started 3.8 ps off.
The open-loop sweep left the pump out of the sampler, and the pump stood
between the PFD and dll_bias, so the two decks held the devices after it in a
different netlist order. With the pump moved last (whole check of commit
aa9d8ce), samples 1, 2, 4 and 5 came within 5 ps (0.09 to 1.86 ps), but
samples 3, 6, 7 and 8 still started 119 to 133 ps off and then wandered by 30
to 45 ps from period to period with PRBS data, so they never came within 5 ps
early enough for the six measured periods.

The netlist order was not the remaining cause. Sample 3 (seed 3) was run
outside the bench with vctl held at 0.640644 V, and the first edge through
the chain is given in the next table against two periods.

============================================  ==========  ================
Deck                                          Data        First edge (ps)
============================================  ==========  ================
open-loop deck of aa9d8ce (no pump)           held        +72.12
sampler deck of b75d458 (whole sampler)       held        +72.25
sampler deck of b75d458 (whole sampler)       PRBS7       +2.99
closed run of b75d458, before its release     PRBS7       +2.84
============================================  ==========  ================

The two netlists differ by 0.13 ps, but PRBS7 data on the data chain makes
the clock chain about 69 ps faster, because the data cells share vbn and vbp
with the clock cells. The held deck and the closed run agree within 0.001 ps
from c0 to c4, c8 and c12. At c16 they differ by 0.15 ps, because the closed
run releases the detector 0.57 ns before that edge arrives. The old sweep held its data input, while the closed loop
ran PRBS7. The old closed loop also made its first comparison on the second
edge through the chain. With PRBS7 data that edge came 64.6 ps earlier than
the first at tt (closed run at 0.6380 V with a 2.2-period fill), while vctl
stayed within 0.1 mV and vbn rose from 0.5488 to 0.5520 V as the data started.
Both offsets are of the size seen in samples 3, 6, 7 and 8. Why the nominal
run and samples 1, 2, 4 and 5 started within 5 ps is not explained by them.

The sampler now takes vctl as a port. Every search point and the closed loop
run one deck with PRBS7 data, and an ideal switch holds vctl at the source
value until the detector is released, so the fill drift deck and its
compensation are gone. The detector is released 1.9 periods after the start,
before the first edge reaches c16, so the first comparison is made on the
edge that the search sets to two periods. In the run of commit b75d458 at tt
with eight samples, every sample and the nominal run came within 5 ps at that
comparison (held edge -0.40 to +3.03 ps), as given in the next table.

======  ===========  ===========  =============  ============  ============  ===========
Run     vctl (V)     Held (ps)    Wander (ps)    Min (ps)      Max (ps)      Span (ns)
======  ===========  ===========  =============  ============  ============  ===========
tt      0.6380       +3.03        61.46          193.06        207.66        3.1137
1       0.6207       +0.41        64.68          180.24        220.02        3.0974
2       0.6247       +0.81        64.22          178.93        214.17        3.1024
3       0.6406       +2.84        62.57          187.72        225.07        3.1139
4       0.6232       +0.97        64.60          187.58        210.29        3.1042
5       0.6268       +0.82        63.76          188.17        219.18        3.1081
6       0.6508       -0.23        61.22          186.87        212.35        3.1424
7       0.6584       -0.02        65.93          188.09        213.76        3.1113
8       0.6747       -0.40        67.20          182.98        222.92        3.0969
======  ===========  ===========  =============  ============  ============  ===========

Wander is the largest ``|c16 - c0|`` over the seven comparisons of the measured
periods. It comes from the data pattern through vbn and vbp, which move by
about 4 mV while vctl moves by less than 0.3 mV, and the loop is far too slow
to follow it. Only the first comparison is within 5 ps, and the measured
steps hold up to about 67 ps of chain error at tt and 106 ps at ff.

11. Too few data edges in three periods
---------------------------------------

With PRBS7 data, three measured periods left some stages at ff with a single
falling edge, and the bench stopped ("only 1 edge pairs"). The closed run now
measures six periods. The steps at ff then read 159.3 to 208.9 ps, against
192.5 to 205.3 ps over three periods, because the window holds more of the
period-to-period wander.

12. Steps bench run time, second attempt (cpu_budget)
-----------------------------------------------------

The whole check of commit aa9d8ce spent 770 to 1040 CPU s on each steps run,
and the five-point sweep behind it ran again in every model and lane run. One
open-loop point of that bench at tt and 0.6 V (a local run of its deck) took
199 CPU s: about 10 s to read the netlist, 150 s for the operating point and
51 s for 7.2 ns of transient. Newton, dynamic gmin stepping and true gmin
stepping all failed on the deck before source stepping found the state, and
source stepping alone took 18 s for the same state and the same delay. The
transient costs about 7.5 CPU s a nanosecond at tt.

The sampler decks now go straight to source stepping, and every run after the
first starts from the first run's operating point as nodesets, which takes 1
to 2 s. The lock search runs two or three short points in place of five. The
closed run starts comparing at the first edge through the chain and runs 27.7
ns (one comparison and six measured periods) in place of 51.8 ns, and a second
run follows only when the first comparison is not within 5 ps. The six
measured periods and the 5 ps criterion are unchanged. The results are given
in the next table, each for a whole steps run on the schematic.

=====================  ==========  ===========  ============  ==========
Run                    Commit      Sweep (s)    Closed (s)    Total (s)
=====================  ==========  ===========  ============  ==========
tt, before             aa9d8ce     --           --            1038
tt                     9d00b26     189.6        245.5         435.1
ff                     9d00b26     200.0        273.1         473.1
tt                     b75d458     137.4        191.3         328.7
ff                     b75d458     131.1        232.4         363.5
tt, samples 1 to 8     b75d458     121.9-204.9  200.9-218.9   328.1-423.7
=====================  ==========  ===========  ============  ==========

The dll bench builds its points from the same deck, with its own chain
supply, and its decks hold .meas lines. ngspice -b then ran every analysis a
second time after the control block, so each dll point cost twice its
transient. The sampler decks now end their control block with quit. The dll
bench at tt (commit 456f1df) took 507 CPU s for its four points and the start
point and read a start point of 1.407 periods.

The runs of commit 9d00b26 still searched until a point was within 20 ps and
ran the closed loop one period longer. Samples 6, 7 and 8 needed a third
search point. The 150 CPU s aimed for are not reached, because the closed run
alone needs about 200 s: six measured periods after a chain delay of two
periods are some 27 ns of transient.

13. Chain settling at the slow rail (open)
------------------------------------------

The start-up run from the slow rail at ff (``make dll-startup-slow``, commit
f916e47, schematic) started the closed sampler with vctl at vdd and held
dll_rst for twelve periods. vctl followed the descent of the pump alone within
0.01 mV, but the delay of successive edges through the chain rose from
9.30 ns to 9.72 ns, by up to 123 ps in one period and still by 34.5 ps at the
ninth edge. The pump's own rate over the 2 us of dll_rst, taken from its
descent and the open-loop chain delays, is at most 24.9 ps a period. The
excess comes from the chain and its bias settling once the clock runs through
a chain at rest at its slowest, so the 50 ps a period of the reset holds for
the pump but not for the first periods after the clock starts at the rail.
This happens at power-up, while rst_n holds the logic in reset. The
open-loop sweep's first edge at vdd read 9.62 ns with the data held, below
the running delay of the closed run, so the slow end that finding A1 bounds
is understated there. Neither effect is analysed yet.

14. Start point spread at ff (open)
-----------------------------------

Over 20 fixed mismatch seeds (``make dll-mismatch``, schematic) the start point
read 1.693 to 1.740 T with a sigma of 0.0114 T (0.67 %) at ss (commit a421128)
and 1.216 to 1.318 T with a sigma of 0.0249 T (1.98 %) at ff (commit
946808c). The mean less three sigma at ff is 1.182 T, below the 1.2 T of the
start window, so the three sigma that finding A3 asks for does not fit at ff,
although every seed run lies inside. The sigma at ff is three times that at
ss. The cause is not analysed yet.

Model
=====

1. Link slowed by threaded matrix products
------------------------------------------

The link took 470 us a word, because OpenBLAS threaded its small matrix
products. A 20 ps grid with refinement at the crossings brought it to about
45 us a word.

2. Sinusoidal jitter switched on with a step
--------------------------------------------

A data phase step of 180 ps made the loop run away. The first-transition
finder is monotonic only within about one sample, so a transition seen at b + 2
also reads as b - 2 of the next bit. The jitter now starts at its stated phase
with no step. Any step of more than about 150 ps in LOCKED would do the same.

3. Flop deck with a slow clock
------------------------------

One inverter drove 42 flop clocks in the first aperture deck, and its edge came
305 ps late. A larger clock driver was added, and the offsets are measured at
the flop pins.

4. A file name that ngspice read as a variable
----------------------------------------------

``wrdata ctle_ac_$code.dat`` read a variable named ``code.dat``. The files are
now named ``ctle_ac_$code``.

5. Limiter gain at the operating point
--------------------------------------

With the offset loop in the limiter, its AC gain at the operating point read
near zero at ff, and the model bench stopped. The gain is now taken from the
slopes at the crossings of a transient.

6. Code search cases without the channel's own spread
-----------------------------------------------------

The crafted eyes of the model's code search cases were sized without the
channel's own crossing spread, which the link adds to them and which differs
by code (33, 55 and 87 ps at codes 4, 5 and 6, host15, nominal parameters,
PRBS7). Code 5 of the case of two codes then read about 255 ps against 283 ps
for code 4, and the bimodal code 6 about 357 ps against 333 ps for the
calibration code 4, so the cases did not test what they claimed. The cases
now give each total extent with the channel's, and a test measures the
channel's extents again and the totals they give. Both cases now train the
code they name, code 5 and code 6 (``tests/test_model_cases.py``, RTL on the
model, commit 59806e5).

7. Limiter crossings paired within half a UI
--------------------------------------------

The limiter delay and gain paired each CTLE output crossing with the next
limiter output crossing of either direction and kept only pairs within half a
UI. The limiter takes about 362 ps at tt and 430 ps at ss (local deck of the
limiter run at ss), so at ss every pair was rejected and the model bench
stopped. Both figures now share one pairing, which takes the next output
crossing of the same direction within one UI. The alternating bits put
same-direction crossings two UI apart, so an inverted or early output still
finds no partner, and a missing or extra output crossing fails the run.

8. Flop decision outside the coarse offsets at ss
-------------------------------------------------

The coarse flop run placed data edges from -150 to +200 ps around the clock
source. The clock pin lags its source by about 230 ps more than the data pin
at ss, so every edge came 30 ps or more ahead of the clock pin, every one was
taken, and the model bench stopped. The coarse run now spans -100 to +400 ps
in 50 ps steps with 22 flops, as many as the fine run, because a coarse run of
42 flops moved the decision far enough that the fine run no longer bracketed
it. The settled clock-to-q is now that of the earliest coarse edge, and the
fine run starts at the latest coarse edge taken within 1.2 times it, because a
falling edge at ss is taken slowly over more than one coarse step. The local
decks give setup / hold of 22.7 / 7.6 ps (rise) and 65.6 / -27.9 ps (fall) at
tt, 48.7 / 1.5 and 86.4 / -48.7 ps at ss, and 18.8 / 3.9 and 45.4 / -15.2 ps
at ff, in about 33 CPU s a corner.

9. Margin agreement at ff
-------------------------

In attempt 1 the lane bench at ff (commit 7531d63, schematic, codes ctle 4
and phase 25) gave a transistor margin of 207.7 ps at stage 5 against 355.4 ps in the model
at stage 16, 71.1 % apart. The model's CTLE crossings lay 5.6 ps from the
lane's (4.7 ps rms), and its sampling instant at stage 1 lay 4.7 ps from the
lane's, so the channel, CTLE, limiter, clock entry and DAC were not the cause.
The instant drifted by about 3 ps a stage, to 45 ps at stage 13, because
neither DLL was settled. The closed deck that gave the steps held c16 - c0
between +1 and +90 ps while it measured them (stage 1 to 16 of the clock chain
6056.6 ps), and the lane's DLL, started at the swept lock point, held it near
-50 ps (5952.9 ps). All 64 lane transitions then fell in one sample, so the
boundary was a tie that the recovery broke one sample later, and the lane's
picks (stages 1, 5, 9, 13) came 155 ps late in the eye, against the model's
(4, 8, 12, 16).

Two fixes were made. The model compares at the lane's chain delay: it scales
its stage increments by the ratio of the two clock chain spans (0.983 in this
run). Each falling data edge also reaches the flop pins one NAND delay behind
a rising one (67.4 ps at ff, 62 to 74 ps over the taps), because a data cell's
output falls only after its other output has risen, and the model had no such
term. Recomputed from the same lane waveforms, the model margin at the same
codes is 206.3 ps at stage 5, with the lane's picks, 0.6 % from the
transistors.

In attempt 2 (lane bench at ff, commit 08c9d1e, schematic) the model trained
ctle 4 and phase 31, and the row read 10.5 % (model 345.1 ps at stage 1,
transistors 312.3 ps at stage 13, chain scale 0.983). The margins of the
picked stages are given in the next table (ps, early / late side).

=====  ===========  ==================  ====================
Stage  Transistors  Model, lane chain   Model, steps chain
=====  ===========  ==================  ====================
1      356 / 345    368 / 345           371 / 342
5      351 / 346    373 / 346           390 / 328
9      333 / 355    366 / 347           397 / 316
13     312 / 359    353 / 349           398 / 304
=====  ===========  ==================  ====================

The model at the steps deck's chain read 304.2 ps, close to the transistors'
figure but on the other side of the eye. At the lane's chain it follows the
transistors on both sides. What is left is on the early side of the later
stages, because the scale is the mean over the run, while the lane's c16 - c1
moves from -94 to +18 ps about its 6000 ps within it.

10. Jitter tolerance with the falling-edge skew
-----------------------------------------------

With the falling-edge skew in the model (85.2 ps at tt), the model bench at
tt (commit 8ec0c49, schematic blocks) trained CTLE code 2 and phase code 30
and estimated a log10 error rate of -2.68, with 4 to 14 slips in each of the
eight start phases and margins of -18 ps. One start phase on the same
parameters (Python jitter runs, phase code from the loop) reads as follows.

====  ==================  =================
CTLE  without skew        with 85.2 ps skew
====  ==================  =================
2     -126.2              -2.68, 3 slips
3     -181.7              -82.4
4     -165.7              -85.0
====  ==================  =================

So the skew takes about 90 ps of margin at codes 3 and 4, and at code 2 the
loop slips. The search took code 2 because it merged both edge polarities,
which is fixed in the logic (Logic, entry 10). The margin that the skew takes
at codes 3 and 4 is the sampler's own and is not changed by that fix.

The skew also widens the loop error. Between the two peaks every rising
transition reads early and every falling one late, and because the two
alternate, a word's mean error is zero there. So the detector has no gain over
75 to 100 ps at codes 3 and 4 (scratch error curves of the Python loop, random
jitter included). Scratch Python loop runs (start phase 3, 800 updates with
the sinusoidal jitter, commit 7d9cfa0) give the pick error against the centre
of every single-bit eye in the next table.

====  ============================  ============================
CTLE  without skew, sd / min / max  with 85.2 ps, sd / min / max
====  ============================  ============================
2     42.0 / -115.0 / 69.7 ps       88.0 / -469.1 / 399.1 ps
3     29.8 / -72.3 / 56.2 ps        64.9 / -136.4 / 112.2 ps
4     30.9 / -77.1 / 69.4 ps        62.5 / -113.9 / 127.2 ps
====  ============================  ============================

At code 2 the peaks overlap, so the gain stays low over about 125 ps, and its
least single-bit eye is 560 ps. The pick then reaches the eye edges and the
loop slips. The detector is unchanged, which leaves the loop error with the
skew open.

The whole check of commit 7ccd128 (model bench, schematic blocks, RTL on the
model) shows the same at ss, where the chain measures 112.4 ps of skew. There
the logic trained CTLE code 3 and phase code 27, and the estimate reads -2.01
with 22 to 44 slips in each of the eight start phases and margins of -25 ps.
At tt (85 ps of skew, the skew measured in that run) it reads -72.7 and at
ff (66.9 ps) -105.8, both with no slip. So the row is missed at ss only, and
the cause is the detector's dead band across the gap, which grows with the
skew. Two fixes remain open: equal gate counts for both edges in the delay
cell, or a detector that offsets the falling transitions by the gap between
the two polarity histograms that the search already keeps.

11. Jitter tolerance with one polarity tracked
----------------------------------------------

A detector that offsets the falling transitions by the gap cannot work with
four samples a bit. A transition only tells on which side of a sample it
lies, so once the loop is moved off a cluster its transitions all read the
same way and give no gain. The pick is then always half the gap from the
centre of the merged eye, or somewhere within that half gap across the
dead band. The figures in the flop's polarity skew add to the cells' own, so
the two clusters lie about 90, 124 and 156 ps apart in the sample frame at
ff, tt and ss.

The search now takes each polarity's mean from its histogram. When the
falling mean of the picked code lies 100 ps or more after the rising one, the
loop's error and its count take the falling transitions alone (PHASE bit 11).
The Python loop of the model follows the RTL's choice. The next table gives
the model bench (schematic blocks, RTL on the model, each figure the worst of
the eight start phases and the two parked codes). Both polarities at tt and ss
come from model bench runs of commit 2f001ed, whose blocks and loop are those
of the whole check of commit 7ccd128, and the rest from the whole check of
commit b2e1b4b, where the search chose the mode. Slips count lost or repeated
bits with them, in each start phase.

=====  ========  =============  ===============  ==================  ==========
Mode   Corner    log10 rate     Slips            Margin early/late   Hunting
=====  ========  =============  ===============  ==================  ==========
both   tt        -72.7          0                182.4 / 175.3 ps    23.5 ps
one    tt        -53.9          0                262.0 / 148.7 ps    56.6 ps
both   ss        -2.01          22 to 44         -25.0 / -25.1 ps    32.1 ps
one    ss        -29.9          0                268.1 / 105.6 ps    58.8 ps
both   ff        -105.8         0                228.5 / 214.3 ps    23.4 ps
=====  ========  =============  ===============  ==================  ==========

The search chose one polarity at tt and ss and both at ff. Tracking the rising
transitions instead gave -46.6 at tt and -20.3 at ss (scratch Python jitter
runs on the same block parameters), so the later polarity is the one tracked.
On the ss parameters the RTL itself did not slip with both polarities in six
periods of the jitter, but its pick moved by 163 to 183 ps
peak (77 to 90 ps rms) about its settled mean, against 75 to 99 ps peak (31 to
42 ps rms) with one polarity (logic bench case jitter_tracking run on the ss
parameters, scratch run). The Python loop lacks the RTL's boundary correction,
which is why only it slipped. The nominal parameters of the logic bench put
the clusters about 55 ps apart, so the loop there tracks both, and case
crossings_moved, which leaves 100 ps to a moved crossing, failed with 11 PRBS
errors in 19,288 bits when one polarity was forced. The cost of one polarity
is half the gap on one side of the pick and hunting about twice as large.

Lane and measurements
=====================

1. XSPICE driver cut the truncation tolerance
---------------------------------------------

The lane driver was an XSPICE filesource, and any XSPICE device makes ngspice
reduce trtol to 1. The driver is now two plain PWL sources. On a 30 ns copy of
the tt deck that saved about 37 % of the CPU, and the taps moved by at most
6 ps, clock and data chains together.

2. Operating point by gmin stepping
-----------------------------------

Plain Newton and both gmin steppings always failed on the lane deck before
source stepping solved it. The deck now goes straight to source stepping
(``noopiter gminsteps=0``), which cut the operating point from 3828 to 1283
iterations with every node within 0.1 mV of the full sequence. If source
stepping fails, the deck is rerun with the whole sequence.

3. Tests that passed mutations
------------------------------

Taking only the setup side of the sampling margin and letting the last stage
win the worst pick passed every test, because in every case the nearest
crossing came before the clock and the last stage was the worst. Cases with
the nearest crossing after the clock and the worst stage in either order now
fail both mutations, and four more mutations (a read after the clock edge, two
boundary tie-breaks and the widest-run guard) each fail a test.

Front end and clock path, second pass
=====================================

Figures are from the schematic benches named in each entry, run with
``signoff sim`` at the corner given.

1. Phase bench with a coarse time step
--------------------------------------

One transient a code with a 100 ps (and 40 ps) maximum step gave steps from 1
to 86 ps at ss where the delay law is smooth, because the ramp stages' timing
error depends on the step. A 20 ps maximum step gives steps within about
0.5 ps of a smooth curve but costs about 7 CPU s a code with a running clock.
The bench now runs transients at seven anchor codes for each iref value and
interpolates the other codes on the delay line's current. A transient of every
code at ss (``make phase-check``) differs from the interpolation by at most
1.8 ps in delay and 1.7 ps in step.

2. Isolated pulse against a running clock
-----------------------------------------

Reading one pulse from the operating point put the delays 4.7 ps (code 0) to
17 ps (code 63) below the running-clock value at ss, and the first period of a
running clock reads up to 38.5 ps short at ff, because every edge kicks ictl
and vbn. The bench runs the clock, reads the fifth period and prints the first
one apart.

3. Interpolation across iref values
-----------------------------------

The first interpolation used the static supply current of the DAC and the
delay line over every iref scale together. The DAC dumps the current of its off
bits into the same supply, so that current is not a function of ictl alone, and
the steps at high codes came out between 3.9 and 27 ps at ss. The DAC now has a
supply of its own in the deck, and each iref scale is interpolated on its own
anchors.

4. First-cut phase delay against the margins
--------------------------------------------

With the DAC fed through bias_gen and 1.5 fF of wire on every ramp node, the
largest step at ss was 48.31 ps with iref 5 % low against the 38 ps that leave
5 % margin, and the range at ff with iref 5 % high was 1.7054 UI. The ratio of
range to largest step over the two worst cases must be at least 35.4. It was
28.2, because the range spread from ss with iref low to ff with iref high was
1.46 with cap_cmim ramps.

5. More DAC offset with cap_cmim ramps
--------------------------------------

An offset of 200 units gave a ratio of 54.6 at ff, but the delay at ff code 0
rose to 7.6 ns and at ss code 63 the clock pulse vanished in the second stage,
because each stage then needed more than half a clock period for its ramp. The
ramps are now loaded by gate capacitance (an nmos gate at vdd and a pmos gate
at vss), which tracks the devices' own corner, and the offset is 125 units. The
range spread fell from 1.46 to 1.15. Range and largest step now read
1.7449 UI at ff with iref 5 % high and 35.83 ps at ss with iref 5 % low.

6. Start-up regulator, pass device too small
--------------------------------------------

A 160 um pass pmos held vcm at only 0.644 V 5 us after power-up at ss, because
it gave about 8 mA at 0.5 V of drain voltage against 9 to 15 mA of charging
current. It is now 1440 um wide.

7. Start-up regulator, amplifier swing and final value
------------------------------------------------------

With a 2u x 0.5u pmos mirror the amplifier's mirror node fell to 0.41 V, the
sense device went into triode and vcm settled at 1.046 V. A second gain stage
either could not pull the pass gate low enough or conducted at the amplifier's
low level at ss and 125 C, so it was dropped. With the old divider kept on vcm
the pass device leaked and held vcm 25 to 32 mV above its reference. The upper
divider was removed and the centre-tap load raised to 114 uA, which keeps the
pass device in the amplifier's linear range. vcm is now 13.65 mV from its final
value 5 us after power-up at ss (``make vcm-startup``).

8. Input common mode of the pads after power-up
-----------------------------------------------

The centre tap settles within 5 us, but the pads cannot. The two board
coupling capacitors charge through the driver's and the termination's 50 ohm
legs, a time constant of about 10 us whatever the centre tap does. At ss the
pad common mode is 260 mV low 5 us after power-up and 140 mV low at 12 us. A
scratch AC run at ss showed the CTLE still passing data with the pads low, with
at most 1 dB less gain at 625 MHz. The training ran during this time.

The two points give a time constant of 11.3 us and 405 mV at power-up. The
sequencer now holds a locked DLL in DLL_WAIT, with its time-out stopped, until
the register STARTUP's wait after rst_n has passed (reset value 84 x 64 words,
34.4 us, when the pads are about 20 mV from their final value by
extrapolation). The transient was not run past 12 us. The logic bench case
common_mode_wait shows DAC_CAL entered at word 5379, and the training case
reaches LOCKED at 79.9 us against the 100 us of lock_time.

9. Offset by sizing
-------------------

Longer CTLE tails doubled the CTLE output offset with the higher DC gain, and a
wider CTLE pair did not reduce it. The kit's mismatch gives every instance one
length error whatever its multiplier, so the pair and tail currents mismatch by
0.4 to 1.5 %, and the 490 ohm degeneration refers that current to the input.
Larger limiter pairs brought the limiter's own offset from 7.3 to 2.2 mV sigma,
but the total stayed at 18.6 mV at 3 sigma. An offset loop in the limiter
(1.6 us) gives 4.99 mV at 3 sigma over 30 fixed seeds at tt
(``make offset-mismatch``), against 29 mV before.

10. Limiter bench with the offset loop
--------------------------------------

The old stimulus started at a full level, so the operating point stored that
input as an offset, which the 1.6 us loop could not remove within the run, and
the duty error read 490 ps at ss. Every transient deck must start its driver at
the mid level, as the lane already does.

Flop, retiming buffer and lock detector
=======================================

1. Flop polarity skew
---------------------

With the first-cut sizes the decision points of tspc_flop at ss were +20 ps
for rising data and -84 ps for falling data, with 136 and 183 ps of clock to
q. A wider evaluate stack alone left 91 ps of skew. A 2.5u input stack over a
0.15u pull-down balanced the polarities but slowed the first stage, so the
aperture was 57 ps. The final sizes give an aperture of 38.7 / 35.9 / 26.1 ps
and a clock to q of at most 139.3 / 103.7 / 82.2 ps at ss / tt / ff (flop
bench). A keeper on the second stage (clock to q 178 to 190 ps), an input
inverter (a 45 % glitch on q) and a 2u foot (47.1 ps aperture) were dropped.

2. Retiming buffer too slow
---------------------------

The first rt_buf of single-finger devices with a Metal2 clk_rt took 383 to
453 ps at ss, so stage 9's hold slack was -1 to +24 ps. clk_rt now runs on a
Metal4 spine with 24 Metal2 stubs (51 fF and 32 ohm, estimated from the kit's
wire RC for a 200 um sampler), and the four stages are sized for the rising
edge. It takes 256 ps at ss, and the least retimer setup and hold slacks are
212.7 and 95.4 ps over the corners (flop bench).

3. Hold delay of the lock detector
----------------------------------

The lock detector holds over a wider window once locked by a hold delay that
the locked detector skips. A delay with l = 1u gave 1.5 ns of hold, wider than
the start point's offset, and l = 0.3u gave 199 ps at ff, too short for the
200 ps that c16 lies from c0 during a slip. With l = 0.37u the hold windows are
296 to 605 ps, and the detector holds through two 16-period ramps of c0 at
100 ps a period at ss and ff (lock bench).

4. Acquire window split at ff
-----------------------------

The acquire window is set by the late capture of the c16 checks. Unlocked,
their d and clock paths are matched, so at every offset on the late side of a
check its d edge comes after its clock edge, and the check still takes it
until the evaluate node n2 has fallen past the output stage's threshold. n2
stops part-way, at a level that also depends on the stack node's charge from
the previous period, so the window has no single edge. Offsets are at the pins of the detector
(schematic). Attempts 3 to 6 are single acquire runs of the lock bench's deck
at the offsets named, not full scans. The attempts were:

1. Equal loads on c16 and c4 made ff symmetric but pushed the ss early side
   to 53.0 ps.
2. Checks sized like tspc_flop never locked.
3. At commit b640e38 (0.5u evaluate stacks) single probes at ff missed at
   48.3 ps early, locked again at 52.3 ps and missed from 56.4 ps. The late
   side locked at 4.9 to 46.9 ps and missed from 51.0 ps.
4. Stacks of 0.8u over 0.8u locked to 44.0 / 38.9 ps early / late at ff and
   to 46.3 / 38.9 ps at ss, but the ff late side locked again at 46.9 ps
   after a miss at 42.7 ps. With d 33.4 and
   35.4 ps behind the clock at the check, n2 stopped at 0.55 V (miss) and
   0.68 V (lock).
5. The same stacks with a 0.3u d pull-down no longer locked at 43.2 ps early
   at ss, which trims ss more than ff.
6. A 0.40u second stage in each d-path hold delay (0.5u stacks) locked to
   44.0 ps early at ff, but missed at 40.0 ps early and at 9.9 ps late.
7. The n2 pull-down at 1.2u over a 0.8u clock foot (commit a446582) is kept.
   The hold windows stay at 296 to 604 ps (entry 3), the c4 window is
   within one 12.5 ps bisection step of entry 5, and the harmonic and slip
   cases pass as before.

The next table gives the lock bench figures of attempt 7 (commit a446582,
schematic). The tt column is a run of benches/lock.py at tt, which make
lock-bench does not include.

=====================  ================  ================  ================
Figure                 ss                tt                ff
=====================  ================  ================  ================
acquire early / late   43.2 / 38.9 ps    41.2 / 41.8 ps    44.0 / 38.9 ps
misses inside          none              38.7 ps late      40.0 ps early,
                                                           9.9 ps late
hold early / late      603.8 / 596.3 ps  401.2 / 395.6 ps  299.3 / 295.9 ps
c4 early / late        162.5 / 175.0 ps  112.5 / 125.0 ps  75.0 / 100.0 ps
lock at 1, 3 or 4 T    none              none              none
slip                   no drop           no drop           no drop
CPU time               1088 s            1123 s            1184 s
=====================  ================  ================  ================

The window is within the 50 ps of the architecture at every corner but still
split at tt and ff. At 40.0 ps early at ff the detector stays unlocked for
four periods, and at 9.9 ps late at ff, where attempt 3 locked, it asserts one
period after the bench reads it (n2 stopped at 0.66 V with d 3.4 ps behind
the clock). Resizing only moves these points. A single edge needs a check
whose first stage cannot follow d while its clock is high, with an explicit
window delay in the clock paths.

5. c4 window at ss
------------------

The c4 window was -188 / +388 ps at ss, wider than one data cell. Shorter
delays give -150 / +188 ps.

6. Stage 1 retimer hold through a slip (open)
---------------------------------------------

The slip deck at ss (``make dll-slip``, commit 3b6eba8, schematic) moves c0
one UI earlier in eight updates of 100 ps, one a word. In five of the 41
retimed words that it checked, a1 took the stage 1 sample of the next period,
each time on the first clk_rt edge after an update at which s1 changed. Every
other retimer flop took its data. Before the slip the hold of a1 was 69.5 ps,
because s1 changes about 70 ps after clk_rt. s1 follows the new c0 edge at
once, but clk_rt comes from the mid tap of window 3 and keeps the old phase
for one more period, so an update larger than that hold overtakes it. The
deck steps c0 at once where the variable delay spreads an update over about
three periods, but the logic's largest update of two codes (68.6 ps at ss)
still leaves under 1 ps of this hold. At ff (commit 8e73a94) every word was
kept, but the hold of a1 fell to 1.5 ps during the slip. The first bank needs
more hold against clk_rt than the largest update. The fix is not made.

Logic
=====

1. Calibration stepped twice per sample step
--------------------------------------------

The sample shared by two bit windows was counted by both bits, so DAC_CAL
stepped twice per sample step and its table read [2, 3, 13, 14, 27, 28, 46,
47]. The sample is counted once, by the earlier bit, and a step is taken at a
mean error of 0.75 sample. The table reads [7, 12, 19, 26, 34, 45, 54] on the
nominal model.

2. Merged histogram spread a sharp crossing over four bins
----------------------------------------------------------

Merging the four quarter-step histograms bin by bin spread a crossing of
10 ps rms over four 50 ps bins. The quarters are merged through their
cumulative distributions, and the same eye reads one or two bins.

3. Broad code trained with an extent of zero
--------------------------------------------

With the set count raised above the steps that unequal quarter counts leave,
a broad code read an extent of zero and was trained, with 153 PRBS7 errors.
The extent is taken per quarter between fixed points of its own count.

4. One PRBS7 pattern hidden by the trim
---------------------------------------

A quarter holds about 516 transitions, and a trim at 1/64 of it removed the 8
crossings of exactly one pattern on each side, the one after the longest run.
A 300 ps bulk with one pattern 120 ps beyond it read 6 bins, like a 320 ps
uniform code, and was trained. The trim is now 1/256, the outlier code reads 9
bins and is rejected, and the uniform code is trained (logic bench case
one_pattern_outlier).

5. Slip feed one word out of step
---------------------------------

The ramp fed forward into the loop came from a ramp value one word newer than
the word in the error sum, which biased the loop through every slip (-20.3 ps
at the low end, +34.8 ps at the high end). It is now the mean of the ramp values
of the word's two clock periods, less that word's boundary, and the shifts read
-6.5 and +12.8 ps. On an exact table about 8 ps is left (-7.7 and -4.4 ps
against 5 ps, listed miss slip_exact_table), with no cause found.

A word-by-word trace of that case (scratch run at K = 7/64, shifts -8.9 and
-2.7 ps) shows the pick error as a sawtooth of one sample in each step of the
ramp. In the slip from the high end the index moves when the pick error
has reached -99 to -116 ps, and it starts each step at +74 to +100 ps, so
the moves come late by up to a word of ramp. In the slip from the low end
each step runs from -87 to -103 ps up to +97 to +112 ps. Taking the index
from the ramp one word earlier gave +1.8 and -16.6 ps, so the delay of the
index moves the two slips in opposite directions, and about -6 ps is common
to both. That common part is not explained, and the RTL is unchanged.

6. Loop latency of six words
----------------------------

A pair register in the widening path made the loop latency 6 words. Without
it the latency is 5 words (2 in the link and 3 in the logic), the bound
2 sin(pi/22) is 0.285, and the gain is K = 3/32.

7. Logic paths too slow (open)
------------------------------

The first RTL's accumulator path took 17.7 ns before repair. After
restructuring, a scratch synthesis estimate on the slow library (Yosys, then
OpenROAD placement and repair with ideal clocks, 12,911 cells) still misses
6.0 ns on clk_word by 1.41 ns in the code lookup, 1.28 ns in the finder and
1.08 ns in the accumulator. clk_rt meets. The flow itself is not built yet.

8. Bench comparison that accepted a short tail
----------------------------------------------

The planted logic fault gave 65 PRBS7 errors but no wrong received bit,
because the bench's bit comparison accepted an alignment that covered only
the tail of the received stream. Only alignments that cover the whole stream
are tried now.

9. Loop error under sinusoidal jitter (open)
--------------------------------------------

The jitter_tracking case reads the peak pick error, over six periods of 0.5
UIpp at 1 MHz, at CTLE codes 4 and 3 with the DAC law scaled by 0.8, 1.0 and
1.2 about the locked code. The peak is set by two parts of similar size. The
first is a lag at the jitter's steepest slope, about 42 ps as a 1 MHz sine,
because K = 3/32 slews 9.4 ps a word against 8.04 ps a word of jitter. With
the table 20 % short the slew is 7.5 ps a word, below the jitter's slope,
which gives the worst rms (48 to 51 ps) at table gain 0.8. The second is
hunting and DAC code steps (30 to 37 ps a code near the locked codes), which
add bursts of 35 to 70 ps at the higher gains. The attempts, all on the RTL
of commit 7531d63 with the nominal parameters, were these.

1. The first pass read 77.3 ps at the trained code, 91.8 ps worst of the six
   runs and 104.9 ps in one shorter run.
2. One word less latency, phase_code registered from the accumulator's next
   value (d = 4). Worst 95.9 ps at K = 3/32 and 93.4 ps at K = 1/8 (scratch
   runs of the case). A scratch synthesis of that code path (Yosys, then
   OpenROAD repair without placement, slow library) took 11.2 ns against
   6.1 ns for the old one, nearly twice the slowest path of the design, so it
   was not kept.
3. K = 1/8 at d = 5. Worst 107.7 ps, a hunting burst at table gain 1.0.
4. A rate path in LOCKED, a second accumulator of the error added to the
   phase each word (K / 16 and K / 64, bounded to 4.7 or 9.4 ps a word). The
   rms fell to 23 to 32 ps, but the hunting at table gain 1.2 grew, and the
   worst read 102.1 to 182.0 ps over four settings.
5. K = 7/64, whose slew with the table 20 % short is 8.75 ps a word. Over
   five link seeds the worst read 86.5 to 101.0 ps, against 90.8 to 102.5 ps
   at K = 3/32 (scratch runs), and on the bench's own seed with the
   common-mode wait it read 102.2 ps. It also broadened the search histograms
   enough that case one_pattern_outlier ended in EYE_FAIL, so it was not
   kept.

The case now requires the worst of its six runs to stay 10 ps inside the
100 ps loop term and is a listed miss of the logic bench. At commit 61f6bd3
it reads 77.3 ps at the trained code and 91.8 ps worst (code 3, table gain
0.8). ``make stability`` prints the slew with the table 20 % short beside the
jitter's slope.

10. Search histogram merged the two edge polarities
---------------------------------------------------

On the model with the falling-edge skew (Model, entry 10), the rising and
falling transitions of a code form two peaks 85.2 ps apart at tt, each 29 to
62 ps wide at codes 3 to 5 (link model without random jitter). One merged
histogram then read 4 bins at codes 2 to 5 alike, so CTLE_PICK fell back on
the variance, which the skew dominates. The variance was least at code 2,
whose own polarities are about 130 ps wide, and code 2 was trained. The finder
now also counts the rising transitions at each offset, and two histograms
take the rising and the falling ones apart. A code reads the larger of the two
extents, the sum of the two variances and the total of both counts, so the
set count and the limits are unchanged. The logic bench case
skewed_falling_edges trains on the nominal model with 85.2 ps of skew and
requires the trained code to read less than the skew plus one bin.

The next table gives scratch training runs (ormatch.training on the saved tt
parameters of the model bench run of Model, entry 10, skew 85.2 ps) and the
Python jitter runs of the eight start phases at the trained code, both
on the model of commit 7d9cfa0. The
figures are model estimates with 10 ps rms random jitter and 0.5 UIpp at
1 MHz. The parked-code runs of the bench were not repeated.

=================  ===================  ==================  ======================
RTL                extents, codes 0-7   trained codes       jitter log10, worst
=================  ===================  ==================  ======================
8ec0c49            12/7/4/4/4/4/5/6     ctle 2, phase 30    -2.68, 1 to 3 slips
8ec0c49 and fix    12/5/3/2/2/2/2/3     ctle 4, phase 30    -75.4, no slip
7d9cfa0            12/7/6/4/4/4/5/6     ctle 3, phase 30    -68.2, no slip
7d9cfa0 and fix    12/5/3/2/2/2/3/3     ctle 3, phase 30    -68.2, no slip
=================  ===================  ==================  ======================

On the saved ff parameters of the lane run at ff (skew 67.4 ps), the RTL of
commit 7d9cfa0 trained code 4 and phase code 33 with extents
12/8/5/4/3/4/5/5, and with the fix the same codes with extents
12/6/4/3/2/2/3/3. The jitter runs at code 4 read -98.7 worst, with no slip.

The RTL of commit 7d9cfa0 (with the common-mode wait) already trained code 3
on these parameters, because the search saw other noise. Case
skewed_falling_edges fails on that RTL, which trains code 3 with extents
12/12/7/5/5/5/6/7, and passes with the fix at code 4 (extents
12/12/4/2/2/3/3/4, no PRBS7 error in 12,064 bits).

On the nominal model without skew the split moves case training_to_locked
from code 4 to code 5 (commit 6857fcb against 7d9cfa0, logic bench at tt).
Codes 3 to 6 now read at most 2 bins, and code 5 had the least summed
variance. Python jitter runs of the eight start phases on the nominal model
read -138.1 worst at code 5 against -160.2 at code 4, with about 15 ps less
margin on each side. LOCKED comes at 81.7 us instead of 79.9 us.
11. Boundary acquisition cycling between two wrong boundaries
-------------------------------------------------------------

On a DAC law of 1.951 UI, the least range of the phase bench over the
corners, the logic bench case least_range_sweep ended in CAL_FAIL with five
steps at a line offset of 0 ps and locked at the other 31 offsets (logic
bench at tt, RTL on the model, commit fc50424 with the overflow restart of
Logic 12 added and the old acquisition). At code 0 the transitions lay
between the samples B + 2 and B + 3, and the acquisition moved the boundary
up and down between 0 and 1 for all 24 words of its window, where boundary 3
was right. A move reaches offset_counts three
words after it is decided, so a move every second word was judged on counts
taken before the last one. The sweep then started half a bit off, read its
first step the wrong way (a mean error of -2.5 half samples a transition at
code 1), and spent the next true step in backing it out, so the table was two
steps short. The acquisition now moves at most once every fourth word, and
the sweep locks at all 32 offsets with seven or eight steps in the same
bench order. Scratch sweeps at link seeds 2 and 3 lock at every offset with
either acquisition, so the cycle needs the boundary to start close to that
point.

12. Elastic overflow while LOCKED
---------------------------------

With the line 200 ppm fast after lock, every slip gains a bit and the ninth
gain from an empty buffer needs 17 bits. The buffer dropped the newest bit
and set a flag that only rst_n cleared, while the state stayed LOCKED and
the next gain dropped another bit. An overflow is now a one-word pulse. It
sets STATUS bit 12, which holds until a one is written to that bit, and it
takes LOCKED back to PHASE_LOCK with the table and the CTLE code kept. In the
logic bench case overflow_restarts_phase_lock (tt, RTL on the model) the
first overflow comes 5,622 words after the offset is applied, after nine
slips, and LOCKED returns 619 words later. With the offset held the cycle
repeats every 5,891 words.

Each restart loses 4,953 bits by the link's count, which is 39 PRBS7
periods to the bit, because the 619 words of the restart carry 4,952 bits
and one more is dropped. The PRBS7 checker read no error after the first
restart and 9 after the second, so the case counts the lost bits from the
link and not from the checker. A line 200 ppm slow is absorbed without a
restart, because the buffer gives no byte in a word that holds fewer than 8
bits (a scratch run of 12,039 words, 19 slips, no PRBS7 error in 96,072
bits), so the buffer has no underflow. The receiver therefore needs both
ends on one reference and tolerates no frequency offset.

13. Word enable out of step with the line
-----------------------------------------

The first build with every register on clk_rt and the word registers loaded
under the word enable had two faults. Its word registers left reset through a
synchroniser on clk_rt, one word earlier than through the one on clk_word, and
the bench driver sent its first word at the next clk_rt edge after the release,
which swapped the two words of every pair against the line. The logic bench
(commit e1d4c93 with the change, tt) then calibrated on other words, case
table_end_codes failed (the table ends stopped at codes 1 and 63) and training
locked at CTLE code 4 in place of 3. The word registers now leave reset at an
enable edge, the third clk_word edge after rst_n, and the driver sends its
first word at the release. Training then runs word for word as on the
two-clock logic (case training_to_locked: LOCKED at word 12486, codes 3 and 26).
Cases that act from Python at an APB access still differ, because the driver
now makes a word 0.3 ns after a clk_rt edge in place of at the falling edge.

14. Loop paths over the word period on one clock
------------------------------------------------

With one clock and the word enable, the scratch estimate (ORFS synthesis and
placement of ormatch_logic, slow Liberty, 5 % derate, ideal clock, clk_rt at
3.0 ns with a multicycle of two between word registers) of commit ca3ab5d
missed by 2.09 ns in the code path (the phase register through the table
lookup and the rate limit to phase_code), 1.41 ns in the accumulator (the gain
looked up from the transition count, two shifts, the sum and the range clamp)
and 1.40 ns in the finder (the boundary select, the mask that ripples along
the slots and the error sums). The attempts were these. Each names its
commit, and a figure marked before a commit comes from the working tree ahead
of it. None changed a case line of the logic bench.

1. Gain code and both signs of the error registered in the finder, and the
   table's gain and base read a word ahead for the next phase's step and its
   neighbours (before 99e7c55). Code path -1.60 ns, finder -1.43 ns,
   accumulator -0.94 ns. The word reset's release at one period over its
   2,600 loads then missed recovery by 0.35 ns, so its register became a word
   register.
2. The mask formed for all four boundary cases in parallel, the three
   candidate codes limited apart and chosen last, the table's end codes read
   ahead (before 99e7c55). Code path -0.73 ns, finder -0.84 ns, accumulator
   -0.78 ns, and the word enable's own paths -1.33 ns at one period through
   the AND with the count's quarter and a second buffer tree.
3. The mask as a prefix tree of the slots' terms (before 99e7c55). Finder
   -0.71 ns, code path -0.47 ns.
4. The carried mask and the error signs registered, the counts' enables from
   registers of their own (commit 0715578). Worst -0.78 ns, now in the
   read-ahead itself (the phase compared with the range ends before the step
   was named) and -0.73 ns in the accumulator (two carry chains in series).
   After the stock clock tree step and its repair the worst register path
   read -0.97 ns, in the accumulator, and slip_high -0.49 ns.
5. The read-ahead for the steps of both range ends as well, with no
   comparison, and the accumulator in one sum (commit 1740e79). Worst
   -0.74 ns in the code path, accumulator -0.48 ns, finder -0.35 ns. With the
   slip ends judged on the sign of one sum as well (commit b075e0e, the RTL of
   c60f680), the finder read -0.66 ns and the code path -0.34 ns after
   placement, and after the stock clock tree step and its repair the worst
   register path read -0.77 ns (the ramp's remainder, a comparison and a
   subtraction in series), the finder -0.38 ns and the code path -0.17 ns.
6. Each candidate code decided inside the rate limit window by the signs of
   two more sums (commit 6c4ce53). The code path read -0.81 ns and the
   logic grew by 881 cells, so it was reverted.
7. The ramp and its remainder formed for each step at once (commit 2c62469).
   After placement the code path read -0.60 ns, the finder and the
   accumulator -0.15 ns. After the stock clock tree step and its repair the
   worst register path read -0.40 ns (accumulator) and the code path
   -0.27 ns. Hold between registers read +0.30 ns at the slow corner and
   +0.13 ns at the fast one, and the repair put its 57 hold buffers on the
   APB inputs only, none on the word inputs or clk_word.

Synthesis maps every candidate structure to about the same depth, 22 to 25
gates of 0.1 to 0.45 ns at the slow corner, and a tighter target for its
mapper (ABC_CLOCK_PERIOD_IN_PS of 3500 in place of 6000) gave the same cell
count and area. Placements also differ by up to 0.4 ns in a path whose
logic did not change (the code path read -0.74 ns at 1740e79 and -0.34 ns at
c60f680, which changed only the slip ends).

Tap cell, flop matching and lane measurement
============================================

Design failures met while the taps were made symmetric, the flop was sized for
matching and the lane was measured on the RTL's own picks. Every figure is from
the schematic.

1. Separate latch set and reset by the cell outputs
---------------------------------------------------

A separate OAI latch, set and reset by the rising cell outputs and gated by
the previous tap, gave a gap of -52 to -88 ps at tt with a spread of 2 ps,
because its set path added a gate driven by a slow internal edge. It was
replaced by a replica of the cell's own latch on the ramps.

2. Replica latch on the loaded chain output
-------------------------------------------

A replica NAND on one ramp and on the loaded chain output gave about -1 ps at
tt, but tap 0 read +16 ps. Its falling edge still waited on the chain output,
so taps with more chain load (the rt_buf copies at stage 0, the DLL input
copies on d4 and d16) differed. Both replica inputs now come from the ramp
and from the other replica output.

3. Flop on the replica output
-----------------------------

With the flop straight on the replica latch the gap was +60 to +85 ps, the
replica's own NAND delay under the flop load. An unloaded twin gave +29 to +35
ps, but the p and n chain delays then differed by 0.7 ps a cell. An inverter
with a narrow nmos now drives the flop from the replica.

4. Gap from the start of a PRBS run
-----------------------------------

Every rising edge early in the PRBS run follows an isolated zero, so the
cell's history entered the gap and its spread reached 10.6 ps at ss. The dll
bench measures the gap on a 1010 run and compares each transition with the
mean of its two neighbours, because the chain delay drifts under data (a plain
mean gave a 12.9 ps spread at ff).

5. Flop input device too short for matching
-------------------------------------------

MN3 at 0.2 um by 0.13 um had about 24 mV of threshold sigma. At 0.6 um by 0.4
um (W/L 1.5) it pulled the first node down too early, so rising D was decided
34 ps later and the aperture read 75.2 ps. At 0.4 um by 0.6 um (W/L below 1)
it gives 8.0 mV and 28.3 ps at tt. A wider MN5 (32.1 ps), a lighter second
stage (32.1 ps, clock to q 108.8 ps) and a narrower MP4 (29.4 ps) gave no
gain. The long MN3 makes the polarity skew turn over from +7 ps at tt to
-14.7 ps at ss, which widens the ss aperture to 48.1 ps against 38.7 ps
before. Wider MP1 and MP2, which would let a short well-matched MN3 stay
balanced, are not built.

6. dll_lock low over the first compared words
---------------------------------------------

With the lane read from 16.8 ns, dll_lock rose at 18.5 ns at tt after the
first three compared words had been sampled. The read now starts at 29.6 ns
and the bench fails if dll_lock drops over any compared word.

7. Lane clock edges of a word
-----------------------------

The first lane measurement assumed that the sixteen stage edges of a word lie
within one period, but the chain spans about 6 ns. Reading the taps exactly at
the edge also misses some samples near a crossing, so the right alignment
matched 0.947 of the samples at ss and the bench failed. The edges now follow
the chain's stage step, and an alignment is accepted at 0.85 of the samples
when it leads every other by 0.2.

8. Retimer clock centred before the tap cell
--------------------------------------------

A faster rt_buf on cmid3 gave 165 ps at best against about 90 ps less needed,
and a delay cell on c8 as the tap failed hold at ss (118.8 ps). A ramp stage on
c8 under vbn with a faster rt_buf met 130 ps on both sides at every corner on
the window before the tap cell (setup / hold 179.0 / 188.9, 211.3 / 156.5,
150.9 / 142.0 ps) and lost no word in make dll-slip. The tap cell then moved
every stage flop's output 130 to 180 ps later, so that clock would leave setup
short, and it was not taken.

9. Parked jitter run of the tap cell
------------------------------------

With the tap cell and the resized flop every lane and steps row was met at tt,
ss and ff in a scratch whole check, but the model's parked jitter run at the
steepest DAC code (code 11, 0.43 UI from the end of the range at tt) slipped
once in about 20,000 bits at tt and ss, which the model counts as an error
(jitter_tolerance -4.30 against -12). Eight data offsets over one UI all
slipped at tt, so the slip is not a matter of the lock point's offset. On the
tap cell without the resized flop the same run moved from code 11 to codes
22 to 44 before the jitter began, so it never tested the steepest code at
all, and neither does the run on the released circuit. The tap cell is
therefore held back until the parked run locks at its code and the distance
of the steepest code from the end of the range is settled against the loop's
peak error.

10. Channel ladder of a long line
---------------------------------

A host15 of 372 sections a leg overflowed the chain matrix at 100 GHz, so the
model's pulse came out as NaN. The chain is rescaled as it is multiplied. One
set of loss branches a section took the channel bench to 157 CPU s, and
sharing them between pairs of sections brought it to 62 CPU s. Groups of
three put a stopband near 3 GHz that lifted the impedance magnitude to 59.8 ohm.

11. Stopping a sampler transient at its first edge
--------------------------------------------------

ngspice reports a stop condition as a failed analysis, with the text of the
last message it kept, so the stop report cannot be read from its wording. The
transient's output is written to its own file and only the line after the
stop report is renamed in the log, so that real failures are still caught.
An earlier sed script with braces lost every analysis line, because ngspice's
shell command expands braces. Fixed source stepping (10 and 25 steps) failed
and fell back to the slow transient operating point, so the deck runs a DC
operating point before the transient instead.

Tap cells, retimer clock, channel and CTLE bank as built
========================================================

Design failures met when the tap cell, the retimer clock, the host channels
and the CTLE bank were built into the lane. Every figure is from the
schematic unless it names the model.

1. Full-size replica latch
--------------------------

A replica latch of the cell's own sizes (5u, 1u, 2u and 3u, inverter nmos
0.6u, 30 units of start current) gave a gap of -9.33 ps with a spread of 3.21
ps, but its gates slowed the chain so far that the start point read 1.821 T
and the lock vctl 0.130 V, below the pump's 0.3 V compliance (dll bench, tt).
A half-size replica gave 1.515 T and a lock vctl of 0.443 V. With the
full-size replica an inverter nmos of 0.5u had given +12.3 to +14.0 ps in a
five-cell deck, so the inverter nmos of 0.5u was kept only with the
half-size replica.

2. Start current of the tap-cell chain
--------------------------------------

With 30 units the start point read 1.515 T at tt (commit b353897), which
would have put ss near the top of the window. At 33 units it reads 1.469 /
1.692 / 1.350 T at tt / ss / ff (dll bench, commit f256715).

3. Wider flop input stack
-------------------------

MP1 and MP2 at 3.5 um, meant to let the long MN3 stay balanced, widened the
ss aperture to 99.1 ps (rise setup 188.1 ps, hold -145.4 ps) against 49.4 ps
at 2.5 um (flop bench, ss). They stay at 2.5 um.

4. One scaled clock tap in the model's flop deck
------------------------------------------------

A single clock tap cell with m=22 refused to load, because ngspice passes m
down to the nested subcircuits. Each flop clock pin now has its own copy of
the tap inverter, fed from one copy of the clock tap's replica node.

5. Chain supply at 2 ohm a rail
-------------------------------

A 2 ohm estimate on each chain rail made the switching chain run 130 to 150
ps slower than its first edge from rest, so step 16 fell to 142.5 ps and the
c16 wander rose to 32.7 ps (steps bench, tt). TopMetal2 straps of 0.4 ohm with
9.4 pF of MIM decoupling gave step_min 189.8 ps.

6. Retimer clock from a ramp stage on c8
----------------------------------------

A ramp stage on c8 with a two-stage rt_buf gave least setup and hold of
169.9 / 174.8 ps at tt and 159.3 / 148.9 ps at ff, but at ss the bank B flop
on s16 took the previous bit when its setup fell to 6.2 ps during the -100 ps
updates of the slip deck. That clock also lacked the tap latency of the stage
flops. clk_rt now comes from the cmid3 tap, which carries it, through a faster
rt_buf. The first rt_buf sizes (8u and 8u) left it about 42 ps late (226.1 /
141.3 ps at tt); the resized rt_buf gives 198.6 / 167.6 ps.

7. Word check of the slip deck
------------------------------

Launches 8 and 40 words ahead tied, because the PRBS7 repeats after 32 words
less one bit and the one-UI slip makes up that bit. Only launches less than
four periods ahead of a word are now considered. A guard of 50 ps around each
data edge still counted three single-bit errors 64 to 76 ps from an edge,
because the stage flop decides about 70 ps from its clock crossing, so samples
within 100 ps (half a sample step) of a data edge are not compared.

8. Lossless lines at their default accuracy
-------------------------------------------

The channel's 120 lossless T lines in series stalled at 7.30 ns on repeated
breakpoints. With rel=10 the same deck ran 132 ns in 2.45 s. An LC ladder of
30 ps sections with the loss shared by pairs was 2.16 dB off the distributed
line at 3 GHz; lossless lines with the loss lumped between pairs are 0.04 dB
off.

9. Trace, cable and skin fit of the channel
-------------------------------------------

A 75 um by 18 um trace read 55.5 ohm at 50 MHz (+11 %), and a cable with a 0.2
mm inner conductor and its loss packed into 1 ns read 54.95 ohm. A 1 m cable
wrapped the pulse tail in the model's 81.9 ns FFT window (21 to 24 UI of false
precursors), so the cable is 0.5 m. A four-pole fit of the skin term rippled
by 10 %, which gave 103 ps of crossing extent at code 4 against 67 ps for an
exact square-root term, made the parked jitter run slip at ss (-4.30) and
failed three logic cases. Six poles give 71 ps.

10. CTLE bank on the new channel
--------------------------------

On the channels sized by length the CTLE rule picked code 2 / 2 / 3 at tt /
ss / ff with 0.34 pF units. A 0.28 pF unit with the 0.1 pF fixed cap picked
code 3 everywhere but by only 0.1 to 0.2 dB at ss and ff, and 0.272 pF moved
ff to code 4. Units of 0.305 pF with a 30 fF fixed cap pick code 3 at every
corner by at least 0.35 dB, with a boost of 0.83 to 16.38 dB at ss.

11. Parked jitter run off its code
----------------------------------

The parked runs started at the steepest and flattest codes with the data
offset at 0, so the loop walked to the stable point of that offset before the
jitter began. Each run now finds the loop's stable delay with no offset and
sets the offset so that the loop locks at its code, and the bench fails if it
locks more than one code away or leaves the code under jitter. Once parked,
the old steepest code 11 slipped, because its guard was taken on the DAC
law's range (4607.4 to 6097.7 ps at tt) while the loop slips at the end of
its seven whole steps (6007.4 ps), 0.32 UI above code 11 (model, tt). The guard
now uses the loop's own ends, and the steepest code inside them (14, 0.42 UI
from the end) holds without a slip at tt and ss.

12. Cheaper block decks of the model bench
------------------------------------------

A 10 ps step in the flop decks on the tap cells moved the fall setup and hold
by 0.65 ps against a 2.5 ps reference, a 20 ps step in the limiter run cut its
gain from 27.85 to 21.83, reading the DAC deck one period earlier moved the
law by up to 1.26 ps, and a closed window of three or four periods moved the
steps by up to 4.98 ps. None was taken. The limiter run was shortened to 6.8
ns of reading and the closed window to five periods.

13. Parked run that stops the bench
-----------------------------------

The parked runs first raised an error when the loop locked away from its
code, so under the planted DAC fault (bits swapped) the model bench exited
with no jitter figure, and the whole check of commit 99fd4a4 found no row
that went from pass to fail. A parked run that cannot be held at its code
now fails that run, and the row counts it at a rate of one.

CPU of the whole check
======================

Failures met while the whole check was brought toward its CPU budget. Every
figure is from the schematic at tt unless it says otherwise.

1. Nodesets under KLU
---------------------

With KLU in place of Sparse 1.3 (the sampler deck's factor time fell from 114
to 4 s of a 224 s run), every sampler run that started from the first point's
state stopped at once with "out of memory". KLU has no matrix entry for a
nodeset on hold, the node that only the force switch's control reads. The
state nodesets now leave out the nodes that the deck's own sources drive,
where a nodeset holds nothing anyway, and the steps, dll, phase and model
figures at tt were those of the last whole check.

2. Longer time steps and other integration
------------------------------------------

A maximum time step of 40 or 80 ps in place of 20 ps saved 11 and 5 % of a
sweep point's analysis time and moved its c0 to c16 delay by -3.0 and +1.1
ps, and Gear integration took 429 time points where the trapezoidal rule took
393. Neither was taken.

3. Verilator build at -O0
-------------------------

The Verilator build of the logic costs about 50 CPU s in each training
folder. Built at -O0 it took 43 s, but the training run behind it took 25 s
in place of 15 s, so nothing was saved and the build stays as it was.

4. Starts of the first sweep point
----------------------------------

The first sweep point ran a DC operating point (266 source-stepping
iterations) and then the transient's own source stepping (1642 more). Newton
from the chain nodesets failed after 100 iterations, spice3 gmin stepping and
fixed source stepping (10 and 30 steps) failed, and a transient with uic from
the operating point started with nodes at 23 V. Dynamic gmin stepping
converged in 381 iterations but falls back to source stepping where it
fails. The transient now starts from the chain nodesets alone, in 461
iterations at tt, and the chain figures of the steps bench moved by at most
0.07 ps.

5. Held data in a sweep point
-----------------------------

With the data held in place of the PRBS7, a sweep point's chain delay moved
by +12.75 ps (6534.19 to 6546.98 ps at tt) for 3.5 % fewer iterations, so the
data stays on.

6. Shorter closed run
---------------------

Read from the same closed run, a window of five periods in place of six
moved step_min by +1.04 ps and lock_high_fraction from 0.839 to 0.809, and
four periods moved step_min by +3.2 ps. c16 - c0 grows from 0.3 to 70 ps over
the run, so every windowed figure depends on the window, and the steps bench
keeps six periods.

7. Dll bench decks
------------------

The two one-window decks at two clock edges in place of three read the pin
edge on the first edge out of the operating point (clock_pin_rise_ps 66.09 in
place of 64.78 ps), so they keep three. The start point, whose data starts
high, cannot start from the held points' state by Newton, and with the 224
data nodes left out of that state source stepping took 1127 iterations in
place of 643. The held points now end at their first c16 edge and start from
the first held point's state.

8. Phase and flop decks
-----------------------

The phase deck's nodeset on the code node stopped the DC sweeps under KLU
("out of memory"), as the sampler's nodeset on hold did, so that node is left
out. Resuming the fine flop run from the coarse run's state with ngspice's
snsave and snload crashed (signal 11) under KLU, which a three-element RC
deck reproduces, and a fine run whose offsets a shell step writes and the
deck then sources printed the script without running it in batch mode. Both
were dropped. Dropping the phase anchors at codes 16 or 48 moved interpolated
delays by up to 0.68 ps at nominal iref and 2.1 ps at high iref, so every
anchor stays.

9. One clock tap for every flop of the model's flop deck
--------------------------------------------------------

The model's flop deck drove every flop's clock pin from a copy of the tap
inverter behind an ideal copy of one clock tap's replica node, which left
that node lighter than in the window. Every flop now has a clock tap cell
of its own. At tt the setup and hold moved by up to 1.06 ps (77.819 / -59.188
ps rising, 83.183 / -64.597 ps falling) and the decks cost about 60 % more.

10. Lane driver without breakpoints
-----------------------------------

The lane deck spends 86 % of its analysis time in device evaluation, and
5920 of its 7607 steps are at the 20 ps maximum; nearly every shorter step
lies within 100 ps of one of the 329 source breakpoints. A driver written as
a behavioural PWL source, which sets no breakpoints, cut the time points by
6.4 % and lane_cpu_s by 3.1 % at tt, but moved the distances by up to 1.35 ps
at tt, and at ss one sample flipped and the early distance moved by -1.68
ps. With the clock source behavioural too, the points fell 12.8 %, but the
chain clock edges moved by up to 7 ps and one word changed. The driver keeps
its PWL breakpoints. Reading the words one period earlier would save 2.4 %,
but it moved lane_clock_span_ps by +0.7 ps at tt and +1.1 ps at ff, so the
read still starts at 29.6 ns.

Margin comparison on a single transition sample
===============================================

1. Tie of two boundaries
------------------------

In the whole check of commit 91c160b the lane at tt trained phase code 29
with boundary 3. Its words put 62 of 64 transitions on sample 0 and 2 on
sample 3, and the model on the same bits put all 64 on sample 0, so
boundaries 3 and 0 held every transition of the model's words. The
tie-break of the boundary reader gave the model 0, the comparison took that
for a model one sample off, and the lane bench stopped with no figure. The
comparison now takes the lane's boundary where it is one of the model's tied
ones, and a model one sample or one bit off still fails its tests. Re-read
from that run's lane data, the margin error at tt is 1.27 % (model 333.6 ps,
transistors 329.4 ps), and the whole check of commit 65ae0ca printed the same.

Phase range for a slip under jitter
===================================

1. Range at ff with iref high
-----------------------------

A slip moves the code one UI, and 0.5 UIpp of jitter with the loop term of up
to 121 ps a side must still fit in the range, which needs about 1.81 UI, so
the design figure is 1.85 UI at every corner. With an offset of 125 DAC units
the phase bench read 1.863 / 1.872 / 1.804 UI at tt / ss / ff, and a sweep of
the bench's anchors at ff with iref 5 % high gave 1.747 UI (schematic). Two
changes were swept on the anchors at ff with iref 5 % high and at ss with iref
5 % low. Ramp loads of l=1.0u in place of 0.86u gave 1.915 UI and a largest
step of 37.93 ps. An offset of 118 units gave 1.894 UI and 37.85 ps with a
shorter line and less DAC current, and the clock path's supply sensitivity
at tt, code 32, read -2.339 ps/mV as with 125 units. The offset is now 118
units. The largest step grows faster than the range, because the current
ratio rises from 1.50 to 1.53, and it falls at tt with iref 5 % low (38.09
ps), not at ss.

2. Fixed wait for the end fragments
-----------------------------------

The first table with end fragments held the sequencer 40 words after the
sweep, so that both divisions were done before the loop used the new range.
The wait moved the whole training 40 words later on the link's random
crossings, and skewed_falling_edges, which judges the trained code's extent
against the 85.2 ps skew plus one 50 ps bin, read 12/12/5/3/3/3/3/4 bins and
trained code 3 at 3 bins (logic bench, RTL on the model). With no wait it
read 12/12/4/3/2/3/3/2 and code 4 at 2 bins, as before the change, which shows
how close that case lies to its limit. The table now flags the ends ready
three divisions after the last record, and the sequencer waits only when a
step falls in the last two codes of the sweep.

3. Slip run placed ahead of a stall
-----------------------------------

slip_low_end_7_bit_runs places its 7-bit runs a dozen words before the slip
from the drift rate. With the range reaching code 0 the slip threshold lies on
the steepest codes, where the loop hunted between codes 1 and 2 for about
eight words, and the slip wrapped the boundary at bits 21543 to 21550, just
after the 112 forced bits (21431 to 21543). The threshold in the case is now
read from the loop's own range, and the forced runs are 224 bits long.

Drawn window
============

1. Hop wires far above the schematic estimate
---------------------------------------------

The first drawn window placed every tap cell device in one row with its own
guard ring, gate tracks above and diffusion tracks below on Metal3 at a
0.6 um pitch, and all M4 risers at the right end of the cell. Extracted by
Magic through signoff extract, its data hop came to 85 fF (p) and 96 fF (n)
against the 2 fF estimate of the schematic. Most of it was coupling between
the p and n tracks of a hop and between the risers, and the n data hop also
ran beside the vbn track across every gap. Three changes were recorded, each
with make window-caps on the extraction.

* Tracks at 0.8 um and vbn at the foot of the gate channel: 60.8 fF (p),
  61.6 fF (n), commit 00fcbca.
* Tracks at 1.6 um and risers at 2 um: 41.4 fF (p), 41.7 fF (n), commit
  2900a44. Tracks at 1.2 um gave 45.2 fF and at 2.0 um 40.5 fF on the same
  floorplan.
* Each riser at the middle of its net's terminals, devices ordered by the
  nets they share, each pmos run in its own NWell, tracks at 1.2 um: 28.5 fF
  (p), 28.7 fF (n), commit 073cf4f. The ramp rp fell from 35.8 to 16.6 fF and
  the p tap wire to 22.9 fF.

Moving the tap track next to its devices and the data row over the flops
then cut the p tap wire from 22.9 to 18.6 fF, and the output and ramp tracks,
one track further out, took the data hop to 30.4 fF (p) and 31.0 fF (n),
commit 28f4d6e. The later commits leave these figures unchanged.

The hop is still about 15 times the estimate, because a data hop must cross
one cell width of about 60 um in a straight row and every track of the single
device row runs a good part of that width. The clock half hops are held to
the data hop by their loops, and the tap wires to each other by the data tap
trim, so the step and polarity figures see equal loads. A cell of two device
rows, pmos over nmos, would about halve the width and is the next step.

2. Device generator options
---------------------------

The kit generator with a guard ring and one gate contact draws the ring 0.25
um from the gate end, where pSD.i and pSD.j fail. With both gate contacts the
gate via1 of the generator sits 0.2 um from the drain and source vias (V1.b).
The devices are now drawn with both gate contacts, no gate via, the top side
of the ring left open (gtc 0, full_metal 0) and the gate brought up on M1
over it to a via1 above the ring. The ring column then carries the body via,
beside the source stub.

3. Hop between windows
----------------------

A tiled row of four windows, extracted flat by make window-row-caps, first
showed the n clock hop between windows 0.33 fF above its data hop, while the
sum of cout_n and cin_n of one window was only 0.11 fF above. The loop of
that hop stands in the 3 um port gap with its legs at 0.6 um, and the coupling
to the next window's input and straps adds to it. The n port loop was made
shallower (2.6 um). With that loop the row gives 0.19 fF as the
largest difference between windows, and the window alone 0.07 fF.

4. Extracted window too slow for the DLL
----------------------------------------

The cells were sized for the 2 fF wire estimates, and the drawn hops and
taps are 11 to 31 fF. On one extracted window with its neighbours (window
bench, tt) a clock cell at vdd/2 took 1907.7 ps with the first layout
(commit db3bd11), 909.6 ps at 2900a44 and 684.1 ps at the final layout,
against 408.2 ps on the schematic with its estimates. At the pump's low end
(vctl 0.30 V) the final layout still gives 516.0 / 596.0 / 467.6 ps at tt /
ss / ff, so no corner has a lock point in the pump's range (the secants of
the search fall at 0.182 / -0.165 / 0.178 V). With the sampler, the dll
bench at tt put the start point at 2.923 periods (2900a44) and 2.309
periods (28f4d6e) against 1.2 to 1.8, and found no lock point. The steps
bench at db3bd11 saw no edge leave c16 in its first sweep point.

At the pump's end the final layout's stage steps at tt are 241 to 251 ps
for a 516 ps clock cell, so a data cell is about 5 % slower than a clock
half cell. The polarity gap at the flop d pins is -54.5 to -62.1 ps at tt
(-75.8 to -85.4 ps at ss, -42.2 to -46.8 ps at ff). The p tap wires are
18.6 fF and the n tap wires 11.1 fF, and the gap has not been traced to
either side yet. The fix is a smaller cell footprint
that brings the hops near the estimate, or cells sized for the drawn loads,
after which the window row and the steps rows are run again.

5. Compact window above its wiring targets
------------------------------------------

The window was redrawn as rows of two-row cells. A tap cell holds its pmos
row under one NWell with its own n-tap rail and its nmos row over a p-tap
rail, with no guard rings, shared diffusion where neighbouring nets agree,
gate contacts on M1 tracks in a channel between the rows and M2 stubs from
the S/D contacts. The flop and its two input dummies form one stage cell of
the same kind. The targets were about 2 fF of wiring on each ramp node, about
5 fF on each hop and tap wire, and a window of about 5,000 um2. Three changes
were recorded, each with make window-caps on the extraction.

* Two-row cells, hops on M4 across the data gaps and in loops under the
  clock row, tap wires on M3: data hop 13.7 fF (p) and 13.2 fF (n), of which
  6.5 fF was p to n coupling, ramp rp 5.2 fF, tap wires 6.3 fF (data) and
  8.4 fF (clock), commit 149ce29.
* p and n data hops stepped apart in the cell margins, n legs of the clock
  loops moved inward and the p and n pin tracks held three tracks apart:
  data hop 9.6 fF (p and n) with 1.6 fF of p to n coupling, but the channel
  grew from 11 to 13 tracks and rp rose to 5.5 fF (working tree after
  149ce29, not committed).
* vbn placed as a shield track between the p and n pin tracks: data hop
  12.0 fF (p) and 10.6 fF (n), of which 2.2 fF went to vbn (working tree
  after 7a2c3e8, reverted).

The state kept (commit 59f4995) tries 200 seeded orders of the track
assignment, which brought the channel from 14 to 10 tracks. It has data hops
of 11.8 fF (p) and 9.6 fF (n), clock half hops within 0.18 fF of them, tap
wires of 7.10 fF and 7.18 fF, ramp nodes of 4.9 to 5.0 fF (rp) and 5.0 to
5.1 fF (rn), and a bounding box of 11,880 um2 with the decoupling under the
rows (7,200 um2 for the rows and hop loops alone). The data hop must still
cross one stage gap of about 22 um on M4, and the channel puts about 5 um of
poly and M2 on every gate pair and every shared drain lane. Folding
MPRp, MPRn, MNRp and MNRn into two fingers cut the pmos row from 5 um to
3 um and the data hops to 10.5 fF (p) and 8.9 fF (n), but raised rp to
6.5 fF and widened the window to 171.5 um, so it was not kept. At vctl
0.50 V and tt, one clock cell of the extraction took 364.1 ps at commit
ec53a06 and 352.4 ps at commit 59f4995, against 355.1 ps for the schematic
window (tools/window_cell_delay.py).

A tap cell of two tiers, the p half over the n half with its cross-coupled
nets joined by M3 at the right edge, narrowed the cell from 19.1 um to about
14 um and cut the ramp nodes to 4.0 fF, and the tap wires to 5.9 fF and
6.6 fF before trimming. Its data hops rose to 12.0 fF (p) and 13.2 fF (n),
because the M3 joints of outp, outn, lp and ln run about 12 um side by side
and the latch nets lp and ln lie beside the pin tracks in both tiers. Holding
those tracks apart took the channel to more tracks and rp back to 4.4 fF
with data hops of 11.9 fF. The two-tier cell was not kept (working tree after
f67aadb, DRC and LVS clean, not committed).

6. Nested hop loops short when trimmed
--------------------------------------

The clock half hop loops of p and n are nested, with the p loop outside.
Trimming the inner n loop deeper, or the outer p loop shallower, brought its
bottom onto the other loop, which shorted p to n and merged seven nets of
the layout in LVS. The p data hop now steps up far enough (split_p) that the
p loop bottom stays at least 0.5 um under the n loop bottom for the trims in
use, and both trims are set from the extraction with that margin kept.

7. Falling data steps short on the extraction
---------------------------------------------

On the extraction of commit bd8dbaa the rising stage steps of the window
bench lay near 200 ps, but the falling steps of stages 2 to 4 were 189.4 to
191.2 ps at tt, and the d-pin gap grew by about 8.6 ps a stage (-8.24, 1.12,
9.41 and 17.56 ps, run build/signoff/base_tt). The schematic window gives both
directions within about 2 ps. A falling data transition runs down the n half
of every data cell (inn rises, rn ramps down, MPRn pulls outn up), while
rising data and the sampling edge of the clock cells run down the p half, so
the n half of the drawn tap cell was the slower one.

The cause is coupling inside the tap cell, between each ramp node and the
internal nodes of the other half. When rn starts its ramp, rp rises at once
through MPWp and joins xp and yp to outp and lp, which are still high, so both
nodes rise against the falling ramp and their coupling counts about twice. rn
carried 0.74 fF to yp and 0.30 fF to xp, while rp carried only 0.27 fF to yn
and 0.02 fF to xn. rp also carried 0.69 fF to vn, the source of the n input
device, which it lifts on falling data, and rn had nothing to vp. The clock
half cells hold the same imbalance, but the DLL locks their rising edge, which
runs the p half, so the whole difference falls on the falling data steps. The
hop totals (11.8 fF p, 9.6 fF n) and the tap wires hide it, because a summed
capacitance cannot tell a coupling that moves with a net from one that moves
against it. make window-caps now prints the ramp coupling of every tap cell,
with the nodes that rise against a falling ramp counted twice.

Each suspected group was confirmed by turning its coupling capacitors into
ground capacitors of the same value on both nets, in a copy of the extracted
netlist of the tt run, and running the window bench again on the copy.
tools/window_ground.py makes the copy and runs the bench, and it repeated the
ramp row to the hundredth of a ps (build/grounded/ramp_xyv). The results are
given in the next table, with the steps and gaps of stages 2 to 4.

==================================  =====  ======  =====================  =====================  ========================
Couplings grounded                  Count  fF      Rising steps (ps)      Falling steps (ps)     Gap q1 / q2 / q3 (ps)
==================================  =====  ======  =====================  =====================  ========================
none (base_tt)                      0      0       200.6 / 197.6 / 197.5  191.2 / 189.4 / 189.4  1.1 / 9.4 / 17.6
every data chain net                433    85.0    201.0 / 199.8 / 199.5  206.1 / 205.0 / 205.4  -21.5 / -26.8 / -32.6
within each data cell               128    41.6    205.1 / 204.4 / 204.2  207.9 / 207.1 / 207.0  -20.0 / -22.8 / -25.5
ramp to x, y and v of its cell      44     13.4    200.4 / 197.9 / 197.8  202.2 / 200.7 / 200.7  -21.4 / -24.3 / -27.0
ramp to ramp and latch              20     3.4     205.9 / 204.0 / 204.2  197.5 / 196.0 / 196.0  0.2 / 8.2 / 16.5
latch to x and y                    24     15.1    200.9 / 197.9 / 197.8  192.1 / 190.7 / 190.8  -0.8 / 6.4 / 13.4
latch to latch                      4      3.6     200.2 / 197.9 / 197.5  191.0 / 189.3 / 189.5  3.1 / 11.8 / 19.8
hop to ramp and v                   44     5.5     196.6 / 193.4 / 192.7  189.8 / 187.5 / 187.5  -3.9 / 2.0 / 7.3
hop to latch and x                  40     18.5    199.8 / 197.3 / 197.0  190.3 / 188.5 / 188.7  2.3 / 11.2 / 19.5
hop to hop                          13     5.0     200.6 / 197.8 / 197.6  191.2 / 189.3 / 189.3  1.4 / 9.9 / 18.3
tap wires                           98     11.5    200.6 / 197.8 / 197.5  191.3 / 189.2 / 189.1  4.4 / 13.1 / 21.6
==================================  =====  ======  =====================  =====================  ========================

Only the ramp couplings to x, y and v bring the falling steps back, and the
tap wires, the hops and the latch leave them nearly where they were. The
coupling of the n input hop to the next cell's rp (0.29 fF, against 0.01 fF
on the mirror) makes a rising data cell about 4 ps faster and a falling one
about 2 ps, and accounts for a smaller part.

Two layout changes were made in the tap cell. Its track search now ranks the
seeded orders by how far the runs of neighbouring tracks differ from their p
and n images, after the track count, with runs beside a ramp or pin net
weighted four times (2,000 orders). Then the n input pair was drawn mirrored
(rn, inn, vn in place of vn, inn, rn), so that rp and rn face each other
across the break. Before that, the rp lane stood between the vp and vn stubs
and the rn lane beside the yp stub. The results are given in the next table,
from the window bench on the extraction, stages 2 to 4.

=========  ======  ======  =====================  =====================  =========================
Layout     Corner  vctl    Rising steps (ps)      Falling steps (ps)     Gap q0 / q1 / q2 / q3
                   (V)                                                   (ps)
=========  ======  ======  =====================  =====================  =========================
schematic  tt      0.5975  203.6 / 200.3 / 200.1  204.6 / 200.5 / 200.4  -8.2 / -9.4 / -9.6 / -9.8
bd8dbaa    tt      0.6000  200.6 / 197.6 / 197.5  191.2 / 189.4 / 189.4  -8.2 / 1.1 / 9.4 / 17.6
bd8dbaa    ss      0.5485  203.6 / 197.2 / 198.3  202.4 / 196.9 / 197.8  -23.0 / -21.9 / -21.6 / -21.1
bd8dbaa    ff      0.5999  198.7 / 198.8 / 198.5  186.4 / 185.2 / 185.9  4.6 / 16.9 / 30.5 / 43.2
b26422f    tt      0.5883  201.0 / 198.5 / 198.7  195.5 / 194.2 / 194.7  -12.2 / -6.7 / -2.4 / 1.7
b26422f    ss      0.5300  203.2 / 198.0 / 199.1  202.8 / 198.2 / 199.3  -23.3 / -22.9 / -23.1 / -23.3
b26422f    ff      0.5882  199.3 / 198.6 / 198.6  191.9 / 191.2 / 192.7  -3.3 / 3.9 / 11.3 / 17.3
mirrored   tt      0.5309  202.5 / 197.8 / 198.5  200.1 / 196.5 / 197.8  -16.8 / -14.5 / -13.1 / -12.3
mirrored   ss      0.4533  203.4 / 197.0 / 198.9  204.4 / 198.8 / 200.7  -25.3 / -26.3 / -28.2 / -29.9
mirrored   ff      0.5389  200.0 / 198.2 / 198.9  196.9 / 194.7 / 196.4  -9.2 / -6.3 / -2.8 / -0.2
=========  ======  ======  =====================  =====================  =========================

The schematic row is the window of spice/window.spice without its wire
estimates (run build/signoff/schematic_tt). The runs are
build/signoff/base_tt, base_ss and base_ff for bd8dbaa,
mirror1_tt, mirror1_ss and mirror1_ff for b26422f, and flip1_tt, flip1_ss and
flip1_ff for the rows marked mirrored, which are the layout with both changes
(the commit that adds this entry, DRC zero and LVS matched in
build/signoff/flip1_drc). The falling steps now lie within 3.5 ps of the
rising ones at every corner, and the gap grows by 1.5 ps a stage at tt,
-1.5 ps at ss and 3 ps at ff, against 8.6, 0.7 and 12.9 ps before. The
hops and taps are unchanged (make window-caps: every clock half hop within
0.17 fF of its data hop, taps within 0.02 fF), while each ramp node rose from
about 5.0 fF to 5.35 fF and the clock cells slowed, so the lock vctl fell by
69 mV (tt), 95 mV (ss) and 61 mV (ff) from bd8dbaa. At ss it lies 153 mV
above the pump's 0.30 V end. The ramp coupling of every tap cell reads
0.29 fF against on the p ramp and 0.30 fF on the n ramp, where bd8dbaa read
0.29 and 1.73 fF.

Two points stay open. The gap at the d pins now starts at -17 ps (tt) and
-25 ps (ss) at the first flop, and reaches -29.9 ps at the last flop at ss,
which is beyond the 20 ps of the gap rule before the flop's own decision gap
is added. The offset is set at the first flop and hardly grows along the
chain, so it belongs to the tap balance or to the cells ahead of the window
rather than to the stage delays, and it has not been traced yet. Step 1 is
left out of the tables because the cells ahead of the window carry the
extracted loads of stage 3 lumped to ground. It reads 4 to 33 ps longer
falling than rising in every run, the base included.

The rest of the growth at ff comes from the input hops. The n input track of
every tap cell runs from the left edge to the inn gate, past the rp lane, so
it crosses the M2 of rp, while the p input track ends before that lane. The n
input hop carries 0.18 fF to the rp of the cell it drives and the p input hop
0.004 fF to rn. The two runs
below are the ff extraction of the mirrored layout with groups grounded as
above (tools/window_ground.py on build/signoff/flip1_ff, stages 2 to 4).

===============================  =====  =====  =====================  =====================  =========================
Couplings grounded               Count  fF     Rising steps (ps)      Falling steps (ps)     Gap q0 / q1 / q2 / q3 (ps)
===============================  =====  =====  =====================  =====================  =========================
ramp to x, y and v of its cell   44     6.9    201.3 / 199.7 / 200.5  198.9 / 197.0 / 198.8  -9.9 / -7.7 / -5.0 / -3.1
hop to ramp and v                44     3.2    198.4 / 196.3 / 197.1  198.1 / 196.3 / 197.8  -12.0 / -11.9 / -11.9 / -12.5
===============================  =====  =====  =====================  =====================  =========================

With the hop couplings grounded the gap no longer grows at ff, so the input
track of the n side is the next thing to mirror. It has not been drawn yet.

8. Input tracks crossing the ramp lanes unequally
-------------------------------------------------

Both input tracks of a tap cell enter at its left edge. The rp lane carries
M2 over the whole height of the channel and the inn gate lies past it, so the
n input track crossed the rp lane of the cell it drives, while the p input
track ended at the inp gate just before that lane. The inp track now runs on
to the end of the inn track (lane_cell option matched), so both input tracks
cross both ramp lanes. The track assignment is unchanged. The p data hop
rose from 11.56 to 11.73 fF and the n data hop from 9.79 to 9.82 fF, and
make window-caps gives every clock half hop within 0.165 fF of its data hop,
the tap wires within 0.021 fF, the ramp nodes at 5.38 fF at most and the ramp
skew at -0.225 fF, as before. The couplings of the hops into and out of the third data cell are
given in the next table, summed over each net pair of the extraction (d1p and
d1n drive xd2, and d2p and d2n leave it).

=====================  =======  =======  =============
Nets                   3a7f75f  e21aa64  Tails
                       (fF)     (fF)     mirrored (fF)
=====================  =======  =======  =============
d1n to xd2_rp          0.166    0.162    0.137
d1p to xd2_rn          0.009    0.053    0.107
d1p to xd2_rp          0.071    0.090    0.099
d1n to xd2_rn          0.091    0.076    0.080
d1n to xd2_vn          0.078    0.078    0.021
d1p to xd2_vp          0.024    0.024    0.027
d2n to xd2_rn          0.142    0.142    0.142
d2p to xd2_rp          0.064    0.064    0.064
d2p to xd2_rn          0.097    0.097    0.097
d2n to xd2_rp          0.000    0.000    0.000
xd2_rp to xd2_vn       0.254    0.254    0.096
=====================  =======  =======  =============

The cross couplings of the input hops still differ by 0.11 fF. The rp track
runs from the rp lane past the inn gate, beside the inn track for about
1.3 um, while the rn track starts at the rn lane. Running both ramp tracks on
over the inp gate, with the same track assignment, brought the pair to 0.173
and 0.103 fF, but it raised rp to vn to 0.293 fF and the growth at ff to
+2.10 ps a stage, so it was not kept. The results of the window bench on
the extraction are given in the next table, stages 2 to 4, with the growth
of the gap a stage taken as (q3 - q0) / 3.

=============  ======  ======  =====================  =====================  =================================  ======
Layout         Corner  vctl    Rising steps (ps)      Falling steps (ps)     Gap q0 / q1 / q2 / q3 (ps)         Growth
                       (V)                                                                                      (ps)
=============  ======  ======  =====================  =====================  =================================  ======
3a7f75f        tt      0.5309  202.5 / 197.8 / 198.5  200.1 / 196.5 / 197.8  -16.8 / -14.5 / -13.1 / -12.3      +1.50
3a7f75f        ss      0.4533  203.4 / 197.0 / 198.9  204.4 / 198.8 / 200.7  -25.3 / -26.3 / -28.2 / -29.9      -1.53
3a7f75f        ff      0.5389  200.0 / 198.2 / 198.9  196.9 / 194.7 / 196.4  -9.2 / -6.3 / -2.8 / -0.2          +3.00
e21aa64        tt      0.5283  202.3 / 197.8 / 198.5  201.0 / 197.4 / 198.8  -17.74 / -16.53 / -16.15 / -16.42  +0.44
e21aa64        ss      0.4472  203.4 / 197.0 / 198.9  205.5 / 199.9 / 201.9  -26.31 / -28.39 / -31.29 / -34.20  -2.63
e21aa64        ff      0.5372  199.9 / 198.0 / 198.8  197.9 / 195.7 / 197.5  -10.14 / -8.28 / -5.99 / -4.57     +1.86
tails          tt      0.5121  201.8 / 197.1 / 198.5  202.6 / 198.6 / 200.9  -20.00 / -20.90 / -22.45 / -24.75  -1.58
tails          ss      0.4277  202.8 / 197.4 / 198.9  205.6 / 201.1 / 202.4  -27.86 / -30.64 / -34.39 / -37.82  -3.32
tails          ff      0.5216  200.0 / 198.3 / 198.9  199.9 / 198.5 / 200.6  -13.38 / -13.56 / -13.70 / -15.29  -0.64
=============  ======  ======  =====================  =====================  =================================  ======

The 3a7f75f rows are the mirrored rows of entry 7 (runs flip1_tt, flip1_ss
and flip1_ff). The e21aa64 rows are build/signoff/match_tt, match_ss_run and
match_ff, with window_step at 15.66 / 22.20 / 14.54 ps, DRC zero and LVS
matched (signoff run signoff/window.toml --only drc,lvs). The growth fell
from 1.5 to 0.44 ps a stage at tt and from 3.0 to 1.86 ps at ff, and rose
from -1.53 to -2.63 ps at ss.

The tails rows are a layout that was tried and not kept. The tail devices of
the n input were moved to the right of the inn pair as the mirror image of
the p tail, so that vn no longer runs under the rp lane, the tracks were held
to the assignment above with vp and vn exchanged, and rp and rn were run on
over the inp gate. It is 0.6 um narrower a cell and brings rp to vn down to
0.096 fF, but it turns the growth negative at every corner, puts ss at -3.32
ps a stage, and leaves the n tap wire of the data cells 0.030 fF over that of
the clock cells. The same layout without the ramp tracks run on over the inp
gate gave -1.60 ps a stage at tt. The track search left free on the
mirrored tails found an assignment with the tap wires 0.17 fF apart and a
ramp skew of +0.60 fF, which was not run. These runs were made with
benches/window.py on the variant's extraction and the header of the same
corner, as tools/window_ground.py runs it.

In these layouts ss lies 1.7 to 3.1 ps a stage under tt and ff 0.9 to 1.5
ps above it, so no layout tried brings all three corners under 0.5 ps a
stage. The ss cause was looked for as in entry 7, with tools/window_ground.py
on the ss deck of match_ss_run (build/signoff/match_ss_run/spec/window/ss),
whose unchanged copy repeats match_ss_run to the hundredth of a ps. The
results are given in the next table.

==================================  =====  ======  =====================  =====================  =================================  ======
Change in the copy                  Count  fF      Rising steps (ps)      Falling steps (ps)     Gap q0 / q1 / q2 / q3 (ps)         Growth
                                                                                                                                    (ps)
==================================  =====  ======  =====================  =====================  =================================  ======
none (match_ss_run)                 0      0       203.4 / 197.0 / 198.9  205.5 / 199.9 / 201.9  -26.31 / -28.39 / -31.29 / -34.20  -2.63
hop to ramp and v grounded          44     3.35    202.5 / 196.0 / 197.9  206.3 / 200.7 / 202.7  -27.52 / -31.40 / -36.15 / -40.81  -4.43
every data chain net grounded       454    84.6    211.6 / 206.2 / 207.2  215.9 / 209.9 / 211.6  -21.23 / -25.48 / -29.23 / -33.59  -4.12
n data hops loaded, each 1.92 fF    4      7.68    204.0 / 197.8 / 199.7  201.0 / 195.3 / 197.2  -26.86 / -23.92 / -21.50 / -18.97  +2.63
ln of each data cell, 0.56 fF       4      2.24    203.7 / 197.2 / 199.0  205.5 / 200.1 / 202.1  -27.22 / -29.09 / -32.02 / -35.11  -2.63
==================================  =====  ======  =====================  =====================  =================================  ======

Grounding the couplings makes the ss growth larger, so at ss the couplings
hold it back and its cause lies in the loads to ground. Every p node of the
data cell carries more than its n image (p data hop 11.73 fF against 9.82 fF,
lp 6.38 against 5.82 fF, xp 3.96 against 3.37 fF, tp 6.99 against 1.36 fF),
while rp and rn are equal at 5.36 and 5.38 fF. A load on the n data hops
equal to the difference turns the ss growth over, and the same load on ln
leaves it where it was. This fits the way the two outputs of a tap cell
switch through each other's keepers. On falling data outn is released by
MNOn and pulled up by MPOn only as outp falls, and outp falls on the heavier
p hop, so a light n hop makes the falling steps the long ones. The same load of 1.92 fF on the n data hops at tt and ff
(build/grounded/load_hop_n on match_tt and match_ff) gave the gap as
-18.46 / -13.33 / -9.13 / -5.26 ps at tt (+4.40 ps a stage) and
-10.99 / -5.97 / -0.34 / +4.28 ps at ff (+5.09 ps), so the growth moves by
2.06 / 2.74 / 1.68 ps a stage for each fF of n hop at tt / ss / ff. Equal
hop totals therefore overshoot at every corner, and by linear interpolation
the best single trim of the n data hop (about 0.17 fF) would still leave
-2.15 ps at ss and +2.15 ps at ff. The corner spread also narrows by only about 1.1 ps a stage for each
fF. No hop trim was drawn.

On the sampler with four extracted windows of e21aa64, nominal devices, the
dll bench gives the pin gap as -31.47 ps at s1 and -71.21 ps at s16 at ss
(-2.65 ps a stage, lock vctl 0.3528 V, build/signoff/ormatch.sim.dll) and
-13.95 ps at s1 and +6.01 ps at s16 at ff (+1.33 ps a stage, lock vctl
0.4223 V, build/signoff/dll_ff), against -1.6 and +2.2 ps a stage on
3a7f75f. The steps bench gives the word-boundary step as 202.14 ps rising
and 209.43 ps falling at tt (build/signoff/steps_tt) and 197.97 ps and
230.98 ps at ff (build/signoff/steps_ff), against 202.5 / 225.5 ps and
198.1 / 246.0 ps on 3a7f75f, with step_max at 209.43 and 230.98 ps and
step_min at 194.17 and 193.94 ps. Over the eight fixed mismatch samples at
tt (steps bench with --samples 8, build/signoff/steps_tt_mc) the falling
boundary step is 193.96 to 239.97 ps (sample 5) and the rising one 156.83 to
239.84 ps (samples 4 and 8), so step_max reads 210.26 to 239.97 ps, inside
250 ps, where sample 5 read 254.4 ps on 3a7f75f. step_min reads 156.83 ps at
sample 4 and the span 3.094 to 3.140 ns. The dll bench at tt and the steps
bench at ss were not run on e21aa64.

9. Word-boundary step under mismatch
------------------------------------

At lock the word-boundary step is the first clock cell plus the data cells
of stages 2 to 16 less one period, so every offset and every mismatch of
those fifteen data cells against the clock half cells lands on it. On the
layout of commit e21aa64 the steps bench, with the receiver's own front end
and clock path and the steps read at lock (commit 432ee53), gave it as
207.36 / 213.71 ps (rising / falling data) at tt, 201.29 / 166.50 ps at ss and
206.30 / 237.45 ps at ff. Over seeds 1 to 16 at tt it read 210.02 ps mean
with 14.18 ps sigma rising and 216.36 / 19.74 ps falling, and 250.42 ps at
seed 6 against 250 ps. Three causes added up.

* In the straight chains a rising data edge ran through the p ramps and
  pull-ups of every data cell and a falling one through the n ramps and
  pull-downs, while the sampling edge of the clock ran through the p half of
  every clock half cell. Where the two differ at a corner, the whole
  difference fell on the falling boundary step (-35 ps at ss, +31 ps at ff).
* The data tap trim, an 18 um Metal3 run back over the data cell, coupled to
  the data cell's inner nets (rp and rn 0.06 to 0.10 fF, lp and ln 0.09 to
  0.12 fF over the clock halves), so the data cells ran 0.57 % slower than
  the clock halves, about 17 ps on the boundary at tt.
* The DLL takes out the mismatch of the clock chain but not that of the
  fifteen open-loop data cells. A half cell of the extraction varies by
  about 4.4 ps (one sigma) at tt, so the boundary varies by about 18 ps.

Both chains are now crossed at every hop. Data cells 1 and 3 of each window
and the second half of every clock cell take the n net on inp and drive it
from outp, and their flops take the tn tap, so every net keeps its true
polarity and the window's ports are unchanged. A data edge then runs p and n
halves in turn and each clock cell holds one rise and one fall, so what
differs between the halves cancels over two stages. The data tap trim is an
M2 plate beside the data cell, below the hops. On the extraction (make
window-caps, commit 49368e5) every clock half hop lies within 0.09 fF of its
data hop, the tap wires within 0.01 fF, the inner nets of data cells and
clock halves within 0.025 fF (vp) and the hops between windows within
0.09 fF. The steps bench on that layout gives the figures in the next table
(runs steps_tt, steps_ss, steps_ff and steps_seeds of the tree of commit
49368e5; nominal devices, and the kit's mismatch libraries at seeds 1 to 8).

=========  ===============================  =====================  ============
Run        Boundary step rising / falling   All sixteen steps      Span (ns)
           (ps)                             (ps)
=========  ===============================  =====================  ============
tt         206.11 / 204.42                  195.76 to 206.11       3.124
ss         201.63 / 202.25                  194.45 to 203.27       3.102
ff         204.38 / 202.22                  197.23 to 204.38       3.139
tt seeds   194.28 to 223.48 /               156.64 to 244.49       3.106 to
1 to 8     156.64 to 244.49                                        3.152
=========  ===============================  =====================  ============

Seeds 9 to 16 were run outside signoff on the same tree, with the header
and cells of sample 8 and the seed changed (benches/steps.py --local
--like). They read the boundary at 179.81 to 233.99 ps rising and 177.14 to
217.46 ps falling, so over the sixteen seeds it lies 156.64 to 244.49 ps,
with 205.36 ps mean and 17.25 ps sigma over both polarities (205.61 / 14.82
ps rising, 205.10 / 19.87 ps falling). The corners and the offset are gone,
and the sigma is that of the straight chains, so the limits lie 3.2 sigma
below and 2.6 sigma above the mean.

The mismatch term was not made smaller. Three sizes of the starving device
were tried on a schematic chain of tap cells biased by dll_bias at a held
vctl (10 to 13 fF a hop, seeds 1 to 20 of the kit's mismatch libraries at tt, and
the DLL's start point and slow end at each corner scaled to the extracted dll
bench), and none was drawn.

* MNS 2u by 1u, m=4 a side, with MNB m=8 (four times the area at the same
  aspect ratio): the half-cell sigma fell by 5 to 6 %, because the larger
  drain node shares more charge with the ramp, and the start point at ff
  fell to about 1.08 periods and the slow end at ss to about 2.15 periods.
* MNS 2u by 0.75u, m=3 a side, with MNB m=6: 8 to 10 %, with the start point
  at ff at about 1.21 periods against 1.2.
* MNS 2u by 1u, m=2 a side, with MNB 2u by 1u m=4 and MNC 2u by 1u (half the
  aspect ratio at twice the area): 11 %, and the start point at ss rose to
  about 1.88 periods against 1.8, because vbn at 0.95 V leaves MP2 of
  dll_bias too little headroom.

Chain bias against the chain ground
===================================

Figures in this section are from the schematic, with no mismatch. The wander
is c16 - c0 at the lock vctl held by the force switch, over 32 comparisons of
a whole PRBS7, read by ``make chain-wander`` (benches/steps.py --wander).

1. vbn made against the pad ground
----------------------------------

The replica of dll_bias had its source on the pad ground while every
starving device of the chains sits on vss_ring behind the 0.4 ohm strap. Data
current lifts vss_ring as a whole, so the gate drive of every cell fell with
the data density and the lock point followed it. dll_bias now has the port
vss_sense, which takes the source of the replica and the bottom of CN, and
the sampler returns it to vss_ring through a line of its own (Metal3 4 um by
60 um, 1.5 ohm). The line carries the replica current, 0.20 mA at tt (an
operating point of dll_bias alone at vctl = 0.62 V), so vbn is offset by
about 0.3 mV. The lock vctl at tt moved from 0.5827 to 0.5826 V with it (steps
bench at commit 9e0cf0f, wander run at commit a9870b5). With the bias settled
(attempt 3 below) the held mean of c16 - c0 reads 1.94 ps with PRBS7 and
4.28 ps with data held (eight comparisons from the same start), a shift of
-2.34 ps, where vbn on the pad ground moved it 13.9 ps (Review before the
window is drawn, finding W2).

2. Decoupling of vbn in the windows
-----------------------------------

Each window holds M units of cap_cmim (25 um by 25 um, about 0.94 pF) from
vbn to its own vss. The wander limit of 10 ps peak to peak was not reached
for any size tried, and the attempts are given in the next table. Attempts 1
and 2 read from 16 ns, as the target does by default. Attempt 3 is the
circuit of attempt 2 with the read started 16 periods later
(WANDER_SETTLE=16). The pattern columns are peak to peak over the read, with
the drive taken as vbn at window 4 less vss_ring.

=======  ==  ======  ==========  ===========  ===========  =========  ========  ========  ========  ======
Attempt  M   Corner  Commit      Wander (ps)  Step 16      Span       vbn at 4  vss_ring  Drive     cpu_s
                                              spread (ps)  spread     (mV)      (mV)      (mV)      (s)
                                                           (ps)
=======  ==  ======  ==========  ===========  ===========  =========  ========  ========  ========  ======
1        2   tt      a9870b5     31.32        13.76        14.13      3.638     1.611     2.439     944
2        4   tt      7c3bfb5     23.00        10.92        12.00      2.819     1.578     1.577     955
2        4   ss      caee18f     7.74         3.87         3.93       2.260     1.221     1.321     894
2        4   ff      caee18f     37.20        16.39        17.73      3.364     1.869     1.874     1085
3        4   tt      7c3bfb5     15.90        11.82        12.75      2.888     1.600     1.608     1004
=======  ==  ======  ==========  ===========  ===========  =========  ========  ========  ========  ======

The tt figure of attempt 2 was first run on a copy of the spice levels with
m=4 (955 CPU s) and read again from the comparisons of the attempt 3 run,
which cover the same 32 from 16 ns and give the same 23.00 ps. The wander of
attempts 1 and 2 holds two terms. The first is a slow start of the bias: once
the chain switches, vbn less vss_ring at window 4 falls from 577.3 to 576.6 mV
(tt, M = 2, data held) with a time constant of about 7.9 ns, about 14 ns with
M = 4, because the replica of about 760 ohm charges every window capacitor.
With data held c16 - c0 still rose 2 ps a period ten periods after the start.
The second is the pattern term, which is left in attempt 3 and is still 15.9
ps at tt with M = 4. A larger capacitor lowers the pattern term and slows the
start, so M = 4 is kept as the best of the sizes tried, with 23.00 ps (tt),
7.74 ps (ss) and 37.20 ps (ff) on the default read. With it the steps rows
and dll_start stay met at every corner and over the eight mismatch samples
at tt (steps and dll benches on the same netlist as commit caee18f), and the
closed loop still settles at its first comparison.

3. rt_buf input copies of no version of rt_buf
----------------------------------------------

The dummies on cmid1, cmid2 and cmid4 were inverters of 2 um and 1 um with
8 um and 2 um of gate behind them, against the 2 um and 16 um first stage of
rt_buf with 100 um and 10 um of second-stage gate on cmid3. In the steps
bench at tt (commit 9e0cf0f) the cmid tap of window 3 read 337.5 ps from the
window input against 294.9 to 295.5 ps in the others. rt_buf_dummy is now
the first stage of rt_buf at its sizes with the gates of its second stage,
behind the same 40 um stub as rt_in, and the cmid taps read 335.2 to 335.9
ps at tt (commit 7c3bfb5). The first clock half cells of the four windows
read 200.74 to 201.46 ps before and 199.60 to 200.14 ps after, so the tap
cell keeps most of the cmid load off the chain.

Polarity gap at the flop decision
=================================

1. Rising D set up late at ss
-----------------------------

The decision gap is the pin gap of a data tap, read at a 5 ps maximum step
on PRBS7, plus the flop's setup for a falling D less that for a rising D,
with D and clock through tap cells. With the tap cell and tspc_flop as landed
it is -10.50 / -30.65 / -6.10 ps at tt / ss / ff on the worst tap (dll bench,
commit c0c2ad7, schematic), so ss is 10.65 ps outside the 20 ps limit. The
pin gap there is only -10.04 ps. The flop adds the rest, because at ss a
rising D needs 137.7 ps of setup and a falling D 117.1 ps (-20.6 ps, against
-4.8 ps at tt and -2.9 ps at ff). A rising D pulls x down through MN3 alone,
and MN3 is 0.4 by 0.6 um for matching, so at the slow hot corner it is the
slow side of the first stage. No size was changed here. A wider MN3 would
shorten the rising-D setup most at ss. A narrower MNTp in the tap cell would
delay the falling tap at every corner. A delay of 11 to 26 ps would put every
corner inside 20 ps if it moved all three alike, which was not run.

2. Gap with mismatch
--------------------

Over the eight fixed seeds of the steps bench at tt (commit c0c2ad7,
schematic) the decision gap of the worst tap is -62.1 to +30.1 ps and its
spread over the sixteen taps 16.8 to 50.0 ps, so only one seed keeps 20 ps
and none keeps the 10 ps spread. The gaps are read on the closed run at its
20 ps step, which gave the same figures as the 5 ps deck within 0.5 ps on
the nominal devices. Two terms add. The data chain carries its own polarity
skew, because a rising transition is timed by the p ramps and a falling one
by the n ramps, so the mismatch of the two walks along the chain (seed 1:
66.9 ps at the first chain output and 99.2 ps at the sixteenth, against
59.4 to 64.1 ps on the nominal devices in the dll bench at tt). Each tap cell then adds its own, which
spans about 25 ps over the taps of seed 1. No size was changed. Larger timing
devices in the data cell and the tap cell would shrink both, and a flop fed
from the crossing of both tap outputs would remove the chain term.

3. Gap on four extracted windows
--------------------------------

With four extracted windows in the sampler (dll bench at tt, ss and ff, tree
of commit 3a7f75f, nominal devices) the pin gap no longer stays put along the
chain. It reads -21.2 ps at the first flop and -4.0 ps at the sixteenth at
tt, -30.4 and -55.1 ps at ss, and -13.2 and +19.8 ps at ff, so it moves by
+1.1, -1.6 and +2.2 ps a stage. The decision gap of the worst tap is
-26.3 / -75.3 / +16.5 ps and its spread over the sixteen taps 17.1 / 26.2 /
33.0 ps, against -9.42 / -30.12 / -4.29 ps and 1.5 to 3.9 ps on the
schematic. The steps bench of the same tree shows it at the word boundary,
where falling data reads 225.5 / 178.6 / 246.0 ps against 202.5 / 197.8 /
198.1 ps for rising data. Over the eight fixed seeds at tt the falling
boundary step reaches 254.4 ps in sample 5 (step_max, 250 ps), where the
schematic read 229.2 ps for the same seed. The growth at tt and ff is the
one that entry 7 of the drawn window traced at ff to the n input hop beside
the rp lane of the next cell.

With the input tracks matched (Drawn window, entry 8) and 39 units of start
current, the whole check of commit b0bd302 reads the pin gap from -21.3 to
-10.8 ps at tt, -31.2 to -64.6 ps at ss and -12.0 to +18.8 ps at ff, so it
moves by +0.7, -2.2 and +2.1 ps a stage. The decision gap of the worst tap
is -26.29 / -84.84 / +15.41 ps with a spread of 10.50 / 35.57 / 30.77 ps.
The falling boundary step reads 210.2 / 163.3 / 231.1 ps at tt / ss / ff and
reaches 239.4 ps over the eight seeds at tt, so the steps rows are met, while
the gap stays outside 20 ps at tt and ss.

Margin comparison side by side
==============================

1. Falling edges at the chain outputs
-------------------------------------

Once each side of the model was judged against the same side of the lane,
the model's early distance lay 70.2 ps (21.3 %) from the lane's at tt and
95.6 ps (23.6 %) at ss, so margin_agreement was missed (lane bench, commit
35398c1, schematic: lane 329.4 / 352.0 ps early / late, model 399.6 / 333.6
ps at tt, and 404.4 / 243.7 against 500.0 / 225.8 ps at ss). The sample
instants were then compared stage by stage from the lane's own waveforms.
The clock entry (190.5 ps in the lane, 190.6 ps in the model), the variable
delay at the trained code (5283.9 against 5283.6 ps), the limiter (365.1 /
366.6 against 363.2 ps) and the CTLE output crossings (6.1 / 2.5 ps later in
the lane) agreed at tt, and so did the instants of rising data (0.6 ps at
stage 1 to 20.1 ps at stage 16). Against falling data the model's instants
lay 61.9 to 84.6 ps later than the lane's.

The chain outputs that the lane's taps read fall one NAND delay behind a
rising edge, 60.6 ps more latency at tap 1 at tt and 77.2 ps at ss in the
steps deck, while the tap cells take that delay out at the flop pins. The
model carried only the pin skew (-4.6 ps at tt). The bits that open with a
falling edge set the lane's early distance, so the lane's early side was
short by the NAND delay and its late side was not, which read as a wider bit
with a later pick in the model. The model bench now takes the fall less rise
latency of every data tap from the steps deck, the model's crossings at the
chain outputs carry it, and the flop's decisions keep the pin skew. Read
again from the same lane waveforms, the error is 4.23 % at tt (early 343.3
ps, late 341.3 ps) and 3.84 % at ss (420.0 / 237.0 ps).

2. Steps deck chain off lock
----------------------------

With the falling delay in the model, the instants of rising data still moved
away from the lane's by about 1.2 ps a stage at tt, to 20.1 ps at stage 16.
The steps deck measures while its chain still moves under data: c16 - c0 went
from 0.3 to 69.2 ps over its five periods at tt and from -0.6 to 19.9 ps at
ss, so its c0 to c16 delay read 6453.2 and 6410.4 ps, against 6402.7 and
6391.6 ps in the lane. The model now scales the measured increments by two
periods over that delay. Read again from the same lane waveforms, the rising
instants lie within -6.5 to -1.1 ps of the lane's at tt and +1.8 to +3.5 ps
at ss, and the error is 2.46 % at tt and 2.55 % at ss.

The lane bench with both corrections (commit 2dc2b5c, schematic) trained
phase code 26 at tt and 28 at ss, and the row reads 2.14 % at tt (lane 401.1
/ 277.4 ps early / late, model 409.7 / 280.0 ps) and 3.63 % at ss (353.2 /
293.6 against 366.0 / 286.9 ps). At ff (commit 835a25d, the same model) it
trained codes 5 and 26 and reads 3.50 % (368.9 / 312.5 against 381.9 / 319.6
ps). Without the two corrections the same runs read 17.5 %, 27.8 % and 19.3 %.

3. Flop decision of the model at tt and ss
------------------------------------------

The lane's words show where its flops decide against the chain outputs. In
the lane run of commit 35398c1 at tt a rising crossing was taken when it
came at least 46.7 ps ahead of the clock edge and missed at 44.3 ps, while
the model decides at 68.5 ps ahead (flop deck setup and hold of the same
corner). At ss the two lane runs put that point at 84 to 101 ps against
106.1 ps in the model, and a falling crossing at 2 to 4 ps (commit 2dc2b5c)
against 22.0 ps. At ff the two lie within 6 ps. This moves the model's words and so the phase code
that training finds, but not the distances that margin_agreement compares,
and it is left open.

Extracted windows in the lane
=============================

1. Half-cell probes inside a leaf
---------------------------------

The closed run of the steps bench saves the output of every clock half cell.
The mid net of a clock tap cell lies inside that leaf (xs.xwin1.xc1.midp), and
the extraction flattens it to xs.xwin1.xc1_midp, so with the drawn window in
the lane configuration the bench stopped with "no such vector". The half-cell
names now come from the window naming helper with the view read from the
cell netlist, as the chain nodesets already did, and a test reads a closed
run written with the flat names.

2. Lane operating point at tt
-----------------------------

With four extracted windows the lane deck at tt found no operating point by
ngspice's dynamic source stepping, and the second run with the whole sequence
of Newton, gmin and source stepping failed too (1989 iterations, tree of
commit 3a7f75f). At ss and ff dynamic source stepping still found the point.
Four starts were tried on a copy of the tt deck stopped at 0.4 ns.

=====================================================  ==========  ============
Start                                                  Iterations  Result
=====================================================  ==========  ============
dynamic source stepping, with the sampler's nodesets   263         failed
whole sequence, with the sampler's nodesets            2174        failed
100 fixed source steps, with the sampler's nodesets    22          failed
100 fixed source steps, no nodesets                    602         found
=====================================================  ==========  ============

The chain nodesets of the sampler decks are made for a low clock and low
data at the chain inputs, which those decks drive from the top level, while
the lane's chain inputs come from its limiter and clock buffer. The lane now
tries 100 fixed source steps after dynamic source stepping and before
the whole sequence, and the tt lane found its point that way.

3. Start point on the extracted windows
---------------------------------------

With the extracted hops the chain at its start point is slower. At 33 units
of start current the dll bench read 1.521 / 1.781 / 1.387 T at tt / ss / ff
and the lock vctl 0.455 / 0.363 / 0.426 V, only 63 mV above the pump's 0.3 V
end at ss (tree of commit 3a7f75f, nominal devices). The first eight of 20
fixed seeds of make dll-mismatch at ss read 1.773 to 1.808 T, so the top of
the 1.8 T window was crossed with mismatch. The next table gives the dll
bench on the same tree with more start current.

=====  ========================  ========================  =====================
Units  Start (T) tt / ss / ff    Lock vctl (V)             Slow end (T)
                                 tt / ss / ff              tt / ss / ff
=====  ========================  ========================  =====================
33     1.521 / 1.781 / 1.387     0.455 / 0.363 / 0.426     3.318 / 3.062 / 3.334
35     not run / 1.758 / 1.357   not run / 0.440 / 0.482   not run / 2.912 / 3.119
36     not run / 1.747 / 1.343   not run / 0.480 / 0.510   not run / 2.845 / 3.026
39     1.445 / 1.719 / 1.305     0.622 / 0.580 / 0.594     2.822 / 2.672 / 2.791
=====  ========================  ========================  =====================

Each unit moves the start by about 0.011 T at ss and 0.014 T at ff, and the
lock vctl up by about 36 mV. 39 units leave about 0.05 T between the window's
ends and the mismatch spread seen on the schematic at both corners, and put
the lock vctl at least 0.26 V inside the pump's range at every corner.
With the input tracks matched as well, make dll-mismatch over seeds 1 to 10
reads 1.7165 to 1.7492 T at ss (mean plus three sigma 1.7606 T) and 1.2806
to 1.3492 T at ff (mean less three sigma 1.2562 T), tree of commit feef449.

4. Lane boundary at a tie
-------------------------

The lane bench finds the lane's own boundary from the transition histogram
of its words and fails unless it equals the trained boundary and the model's.
On four extracted windows with 39 units of start current the tt lane trained
phase code 28 and boundary 2 and recovered 128 bits with no error, but all 64
transitions of its words fell on sample 3 (tree of commit c8478a8). Boundaries
2 and 3 then both hold every transition in their pair, and the tie went to
boundary 3, whose own sample holds them, so the bench stopped with "trained
2, lane 3, model 2". The picks of boundary 2 keep 301.7 ps early and
363.0 ps late to their bits' crossings, and those of boundary 3 keep 499.5
and 163.9 ps, so boundary 3 is the worse choice. The RTL, replayed over the
same words, stayed at boundary 2. A tie between boundaries is now settled by
the larger least distance of each candidate's own picks in the lane's
waveforms, among the candidates that recover every bit. Read again from the
same waveforms, the lane's boundary is 2 at tt and stays 0 at ss.

Logic flow
==========

1. Constraints read on the two-clock logic
------------------------------------------

The SDC builds its multicycle lists from the clk_rt registers and stops if
either list is empty. On the RTL of commit e1d4c93, where clk_word was still
a clock inside the logic, both lists were found (the rt_reset synchroniser
and the widening registers), so read_sdc passed and left 2,839 clk_word
registers on no clock. The SDC now also stops when a register is on neither
clk_rt nor pclk.

2. Word input hold behind a deep clock tree
-------------------------------------------

On the RTL of commit 4e2c3b3 (33,383 cells after synthesis, 3,239 clk_rt
sinks) the tree with trunk buffers 100 um apart was 10 to 11 buffers deep. At
the slow corner clk_rt reached the falling-edge capture of word and clk_word
1.66 to 1.85 ns after the port, 0.29 ns of it in the buf_4 that drove the
clock port (4_1_cts.odb reloaded with placement parasitics). The hold check of
that capture lies 1.5 ns plus this latency after the launching edge, past the
word's earliest change 0.05 ns after the next edge, and the repair after the
tree put a 0.56 ns dlygate4sd3 on word[9] among its 56 hold buffers.

The word input delays count from the clk_rt edge at the port, so a driver on
the clock port added its delay to the capture side alone. The clock ports now
get a 0.15 ns transition and no driver, and the trunk buffers are 200 um
apart. The same placement then gave a tree 6 to 7 deep, a latency to the
capture of 1.22 to 1.35 ns at the slow corner and 0.66 to 0.74 ns at the fast
corner, and word input hold of +0.31 ns (slow) and +0.87 ns (fast) before any
repair.

3. No fanout query in the flow's timer
--------------------------------------

The flow bench first counted delay cells on the word inputs with all_fanout,
which the OpenSTA inside this OpenROAD does not have, so the timing session
stopped. The bench now follows the buffer chains from each word port through
the routed database (at most 16 deep). Run on the APB ports of a small
stand-in module, it found 39 of the 41 hold buffers that the repair reported,
the other two lying between two registers.

4. Analog codes held to half a period at the port
-------------------------------------------------

The first constraints held phase_code, ctle_code, dll_rst, rx_data and
rx_valid to half a clk_rt period (1.5 ns) after the clock edge at the port.
At the slow corner the block's own tree takes about 1.3 ns of that, and on the
RTL of commit 99e7c55 (flow run of commit 3b2646e, 30,007 cells after
synthesis) the repair after the tree ended at -0.437 ns on ctle_code[1], with
the output ports as the worst endpoints through nearly all of its passes. The
same repair inserted 39 hold buffers for 38 hold misses, with the APB inputs
timed from the edge at the port against the pclk tree. The codes to the analog, which samples none of them, must now
settle within the clk_rt period that launched them. The APB ports and rx_data
and rx_valid meet the system's registers behind trees that the integration
balances against this block's, so they count from the mean clock arrival at
this block's registers. On the same RTL (flow run of commit 5073372) the
repair after the tree then found no hold miss, and its worst setup endpoint
was inside the finder (-0.345 ns at finder.shared_last).

5. One thread under signoff
---------------------------

GNU nproc follows OMP_NUM_THREADS, which signoff sets to 1 for its benches,
so the flow script capped the caller's NUM_CORES=3 at one thread (openroad
ran with -threads 1, flow run of commit b4ae22e). The script now counts the
processors without that variable.

6. Setup at the slow corner (open)
----------------------------------

The flow runs on the RTL as it changed gave these worst setup slacks at the
slow corner. Only the last run went through detailed routing, and its figure
is from 6_final.odb reloaded with the slow Liberty and the flow's SPEF. The
others are the repair after the tree, with placement parasitics.

=========  ==========  ============================  ==========================================
Flow run   RTL         Step                          Worst setup slack, endpoint
=========  ==========  ============================  ==========================================
5073372    99e7c55     after the tree                -0.345 ns, finder.shared_last
ad28564    6c4ce53     after the tree                -0.615 ns, loop.phase_code[0]
66ce817    c60f680     after the tree                -0.164 ns, loop.phase_code[5]
66ce817    c60f680     routed, reloaded              -0.185 ns, loop.phase_code[5]
7e828cc    b21a81a     routed, reloaded              -0.398 ns, loop.phase_code[2]
=========  ==========  ============================  ==========================================

In the routed run the five worst paths end in the phase loop, from
loop.table_loop_phase[7] to loop.phase_code[5], [2] and [3] (-0.185, -0.182
and -0.137 ns), from loop.table_loop_phase[8] to loop.phase_code[0]
(-0.142 ns) and from loop.ramp_left[11] to loop.table_loop_phase[17]
(-0.114 ns). Hold, the fast corner and routing are met in that run. The run
on commit 7e828cc takes the word on the rising edge of clk_rt (entry 7) and
ends on the same path, from loop.table_loop_phase[7] to loop.phase_code[2],
while hold (+0.286 / +0.122 ns at the slow and fast corners), the fast
corner's setup (+1.214 ns) and routing are met.

7. Falling-edge capture of the word
-----------------------------------

The first logic on one clock took word and clk_word on the falling edge of
clk_rt, which a clock of even duty would put in the middle of the 0.05 to
0.5 ns window after the retimer's edge. The sampler's clk_rt is not even. In
the lane bench's waveforms of four extracted windows (runs of commit c8478a8
at tt and feef449 at ss and ff) it is high for 2.157 to 2.164 ns at tt, 2.305 to 2.312 ns at ss and
2.102 to 2.117 ns at ff of its 3.2 ns period, and the word changes 0.067 to
0.138 ns after its rising edge. Behind the logic's own tree of 1.22 to
1.35 ns at the slow corner, the falling-edge capture would sample at about
3.6 ns, after the next word has changed at 3.32 ns, and its hand-over to the
rising edge would have only the low phase of 0.89 ns at ss. The flow could
not see this, because its clock has an even waveform. The word and clk_word
are now taken on the rising edge one period after their launch, as the
two-clock logic took them, and the flow's hold repair delays the word
inputs against the tree, as the plan's timing section has it. The logic
bench reads every case line as before the change except one jitter run
(CTLE 3, table gain 1.2), which reads as it did on the two-clock logic.
