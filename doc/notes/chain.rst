Delay chains and flop: design failures
======================================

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
current, so a start point defined by iref does not hold the delay. This is
not fixed yet. The cell needs a ramp node whose swing is set by the starving
current, which means a larger ramp capacitance against that of the starving
devices, and a faster buffer.

10. Flop sampling skew between data polarities
----------------------------------------------

With 0.5u input pmos in the first TSPC stage and 60 ps edges at tt, rising
data was captured up to 15 ps after the clock edge, but falling data was
still read as high when it fell 65 ps before the clock. The first stage pulls
x up through two series pmos, which is slow. Widening both to 1.2u cut the
skew to about 55 ps (about 10 ps and -45 ps), and 2u gave about 47 ps at the
cost of a slower clock to q. The skew still exceeds the 50 ps aperture.

Second attempt
==============

11. Starving devices in triode
------------------------------

At 200 uA a 2u x 0.5u starving nmos needs vbn at about 0.85 V, so its
saturation voltage is near 0.5 V and it sat in triode over most of the ramp.
Its current was then set by the switch and by mobility, not by the replica.
A scratch chain of six loaded cells with an ideal replica current showed the
cause. At 1 mA the half cell still took 141 ps at tt, 190 ps at ss and
105 ps at ff, so about 135 ps of the 165 ps at the start point did not follow
the current. Lowering the current alone cut the spread (ss over ff 1.22 at
60 uA) but gave 260 ps a half cell at tt.

The fix keeps the topology and device count and moves the weight of the
delay onto the ramp. The starving devices are 6u x 0.5u (nmos) and
12u x 0.5u (pmos) for a low overdrive. The start current is 120 uA
(6 units of ibias). The buffer is 5u/2.5u at 0.13u, so its gate is most of
the ramp capacitance and its output edges are sharp. The latch is an eighth
of the buffer and the nmos switch is 1.5u. The same scratch chain gave
143/172/124 ps at tt/ss/ff (ss over ff 1.39), and the dll bench gave the
start points in the next entry.

12. Two-stage buffer in place of the latch
------------------------------------------

Dropping the output latch and buffering each ramp with two inverters keeps
16 devices and sharpens the edges. It did not help. A small first inverter
(1u/0.5u) was too weak for the second, and a larger one (2u/1u or more)
loaded the ramp. At 200 uA the half cell took 148/203/111 ps at tt/ss/ff,
no better than the cell with a latch. The single buffer with a small latch
was kept.

13. Subtraction cap too small at ff
-----------------------------------

With the new cell and the subtraction capped at 2/3 of the start current
(8 of 12 units), the dll bench gave start points of 1.43 T (tt), 1.74 T (ss)
and 1.20 T (ff). At ff the chain reached only 1.86 T at vctl = vdd - 0.3 V
and 1.96 T at vctl = vdd, so the DLL could not lock there. About 70 % of the
delay at the start point is still not set by the current, so a cap of 2/3
stretched the chain by only 1.6 times. The cap is now 3/4 (9 units), which
keeps the delay at vctl = vdd within 2.5 times the start point.

14. Flop capture window
-----------------------

A scratch deck drove data and clock with 60 ps edges through 1 kohm and
searched for the latest data edge that is still captured. The first-cut flop
took rising data up to 21 ps after the clock edge at every corner and lost
falling data that fell later than 44 ps (tt), 56 ps (ss) and 31 ps (ff)
before it. Its clock to q with a 5 fF load was 120/160/93 ps at tt/ss/ff, the
falling q being the slow one. Widening the output stage (MN8 and MN9 to
1.5u) made rising q faster but let rising data be taken up to 25 ps after the
edge, so the window grew to 74 ps at ss. The flop now has 2u input pmos
(x rises faster for falling data), a 0.3u x 0.25u input nmos (x falls later,
so late rising data is refused), 1.8u evaluation devices, a 3u pull-up of z,
1.2u output stage nmos and a 3u/2u q buffer. The same deck gave windows of
45/33/41 ps and clock to q of 102/134/80 ps. The flop inputs grew, so the
dummies in window.spice and clock_cell.spice grew with them
(D: pmos 2u, nmos 0.3u x 0.25u; clock: pmos 2.6u, nmos 3u).

15. Flop load moves the start point
-----------------------------------

The larger flop inputs (entry 14) load every cell output, because each one
carries a D input and a clock input, real or dummy. The start point rose by
about 5 % at every corner (1.50 T at tt, 1.84 T at ss, 1.26 T at ff), so ss
failed again. The start current was raised to 130 uA (13 units of ibias into
two replica copies) and the subtraction cap to 10 of those 13 units. This
gave 1.79 T at ss. The spread from ff to ss is still 1.45, against 1.5 for
the whole 1.2 T to 1.8 T window, so there is no room left for mismatch at
either end. A cell whose delay follows the current more closely is still
needed.
