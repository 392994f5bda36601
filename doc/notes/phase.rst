Phase DAC and variable delay: design failures
==============================================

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
