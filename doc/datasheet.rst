=====================================
Ormatch 1.25 Gb/s receiver, datasheet
=====================================

1 Description
=============

Ormatch is a 1.25 Gb/s NRZ receiver slice on IHP SG13G2 1.2 V CMOS for the
host port of an accelerator card. It brings matched delay sampling to this
process. The data and a 312.5 MHz quarter-rate clock, which the card's PLL
locks to the host, pass two chains of sixteen differential delay cells. Each
clock cell is two data cells in series under one bias, and one DLL locks the
clock chain to two clock periods, so a data cell is 200 ps and a clock cell
400 ps. Stage k samples the data delayed by k data cells with the clock
delayed by k clock cells, so the sixteen samples of one clock period fall
200 ps apart in data time, four to a bit, and come out as one 16-sample word.
Only the phase is recovered.

The technique comes from the matched delay sampler built in 1.2 um CMOS with
1:4 demultiplexing (Data recovery with the matched delay sampling technique,
sections Principle of Operation and The Matched Delay Sampler). Ormatch
changes it in these ways:

- Four samples a bit over sixteen stages take the place of sixteen samples a
  bit over 64 stages, because the bit rate is three times higher and the cells
  of this process are fast enough for 200 ps steps.
- The data chain is matched to the clock chain by equal cells and equal loads
  instead of a DLL of its own. The original's data DLL failed (same source,
  section Experimental Results).
- The loop filter that sat off chip is a cap_cmim inside the charge pump.
- A two-stage CTLE with a 3-bit code gives the reach for a 15 dB channel.

2 Operation
===========

The data passes the pads and their ESD diodes, a 100 ohm rppd termination
whose centre tap sets the input common mode, the CTLE and a limiting buffer
that gives a rail-to-rail differential pair. The clock passes a clock buffer
and a variable delay set by a 6-bit current DAC, then enters the clock chain
as c0. The DLL compares c0 with the chain output c16 and steers the replica
bias of every cell. TSPC flops take the sixteen samples. The retimer bank A
holds stages 1 to 8, bank A2 holds bank A one period later, and bank B holds
stages 9 to 16, all on one retiming clock clk_rt, the mid tap of the ninth
clock cell behind a buffer. {A2, B} is one aligned word.

The logic, ormatch_logic in SystemVerilog under ``rtl/``, widens two words
into one, finds the first transition of each bit in b - 2 to b + 2, picks
sample b + 2 and steers phase_code through a calibration table of the sample
steps. A sequencer waits for dll_lock, calibrates the DAC, picks the CTLE code
whose rising and falling transition histograms are the tightest and locks
the phase. The lane bench trains the logic on the link model of the same
corner and runs the transistor lane with the codes that the logic found. The
lane bench also picks the bits itself by the rule of the logic, to compare
them with those sent.

2.1 Start-up
------------

After power-up the pads' common mode settles through the board coupling,
100 nF on each leg charged through the driver's and the termination's 50 ohm
legs, so its time constant is 10 us by the component values. The two points
of ``make vcm-startup`` at ss (260 mV low at 5 us and 140 mV low at 12 us,
schematic, commit a4a154a) give 11.3 us. The sequencer therefore holds a
locked DLL in DLL_WAIT, with its time-out stopped, until a wait counted in
words from rst_n has passed, and only then calibrates the DAC. The reset
value of the wait, 84 x 64 words (34.4 us), puts the pads within about 20 mV
of their final value by extrapolation of those two points, since the
transient was not run that long. A restart does not wait again. The register is given in
the next table.

.. list-table::
   :header-rows: 1

   * - Offset
     - Name
     - Bits
     - Reset
     - Description
   * - 0x1C
     - STARTUP
     - 7:0
     - 0x54 (84)
     - common-mode wait after rst_n in units of 64 words (bits 31:8 read 0)

2.2 Word clock
--------------

Every register of ormatch_logic outside the APB side is clocked by clk_rt.
clk_word enters as a data input with the word and is taken on the rising
edge of clk_rt one period after its launch, as the word is. A registered edge
detector on it gives the word enable, which is high in one clk_rt cycle of
two, and the word registers load only under it. Paths between word
registers therefore have two clk_rt periods, and the flow closes them at
6.0 ns, since a phase update shortens a period by up to 100 ps. The logic has
one clock tree, and the input hold race of word and clk_word against that
tree is repaired by the flow.

2.3 Reference clock and loss of lock
------------------------------------

Both ends of the link must run from one reference clock, because the receiver
tolerates no frequency offset. Each gained bit is absorbed by the elastic
buffer until it holds 16 bits. With the line 200 ppm fast, the buffer
overflows after nine slips, about 5,600 words after lock. An overflow while
LOCKED sets STATUS bit 12 and takes the sequencer back to PHASE_LOCK with the
calibration table and the CTLE code kept, and LOCKED returns 619 words later.
About 4,950 bits are lost in each restart, a whole number of PRBS7 periods
that the PRBS7 checker cannot see, so the status bit is the report. A line
that runs slow leaves the buffer short of a byte, and no byte is given in
that word. These figures come from the logic bench case
overflow_restarts_phase_lock (RTL on the link model). The STATUS bit is given
in the next table.

.. list-table::
   :header-rows: 1

   * - Offset
     - Name
     - Bit
     - Reset
     - Description
   * - 0x04
     - STATUS
     - 12
     - 0
     - elastic overflow, held until a one is written to bit 12; a new
       overflow in the same word wins over the clear

3 Ports
=======

The ports of ormatch_rx are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - padp, padn
     - in
     - differential data from the host link, AC-coupled on the board
   * - clk_ref
     - in
     - 312.5 MHz CMOS clock from the card's PLL
   * - iref
     - in
     - 20 uA reference current from the chip's bias block
   * - ctle_code0 to ctle_code2
     - in
     - CTLE code, static CMOS levels
   * - phase_code0 to phase_code5
     - in
     - variable delay code, static CMOS levels
   * - dll_rst
     - in
     - DLL reset, active high
   * - word0 to word15
     - out
     - retimed samples, earliest in word0
   * - clk_rt, clk_word
     - out
     - 312.5 MHz retiming clock and 156.25 MHz word clock
   * - dll_lock
     - out
     - DLL lock: acquired with c16 within about 50 ps of c0 and c4 near half
       a period, held over a window of 296 to 605 ps
   * - vdd, vss
     - supply
     - 1.2 V +/- 5 %, ground

4 Blocks
========

Every leaf is an xschem schematic on the kit's 1.2 V devices, rppd
resistors and cap_cmim capacitors. The next table lists the leaves with their
design. The currents at the typical corner are those of the first-cut design,
from the decks named in the last column (schematic, no mismatch). Blocks whose
design changed in the second pass carry a current from that pass where one was
measured, and "first cut" where it was not measured again. Power by block is
not yet measured on the final design.

.. list-table::
   :header-rows: 1

   * - Block
     - Design
     - Current at tt
     - Run
   * - rx_pad
     - kit ESD diodes to vdd and vss, 48 fF pad-metal estimate; 100 fF at pad
     - none
     - ctle bench, operating point
   * - rx_term
     - two 50 ohm rppd legs to the centre tap, held by a start-up regulator
       (five-transistor amplifier, 1440 um pmos pass device) at 0.85 V
     - about 180 uA
     - make vcm-startup
   * - ctle_stage, ctle
     - source-degenerated NMOS pair, rppd loads, 490 ohm degeneration, 3-bit
       binary cap_cmim bank of 0.305 pF units beside a fixed 30 fF; two
       stages on one code
     - 4.23 mA at ss
     - ctle bench
   * - limiter
     - three CML gain stages, an offset loop (100 kohm, 8 pF, 1.6 us) and a
       converter to a rail-to-rail pair
     - 1.82 mA
     - benches/blocks/limiter.sp
   * - bias_gen
     - w=8u l=4u reference diode for iref, replica unit for vbn, PMOS
       mirrors of 20 uA to idac, idll and icp
     - 0.10 mA
     - benches/blocks/frontend_bias.sp
   * - clkbuf
     - inverter, splitter of an inverter branch and a pass-gate branch,
       output drivers
     - 0.05 mA
     - benches/blocks/clkbuf.sp
   * - phase_dac
     - 6-bit steering current DAC, offset of 125 units, 1.5 uA a unit
     - 0.645 mA with phase_delay
     - phase bench
   * - phase_delay
     - seven current-starved ramp units loaded by gate capacitance with wire
       estimates, bypass devices, output splitter, decoupled ictl and vbn
     - see phase_dac
     - phase bench
   * - delay_cell
     - nmos ramps (unstarved pmos precharge, nmos switch, starving nmos at the
       rail) into a NAND latch
     - 2.93 mA for all chain cells, with PRBS data
     - dll bench
   * - tap_cell
     - the delay cell with a half-size replica of its NAND latch on the same
       ramps and an inverter per side into the flop, so that both polarities
       of a tap follow a ramp crossing and no flop input loads the chain
     - in the chain figure
     - dll bench
   * - tspc_flop
     - three-stage TSPC flop with an output inverter, sized for balanced data
       polarities, input device 0.4 um by 0.6 um for matching
     - in the chain figure
     - dll bench, flop bench, make flop-mismatch
   * - dll_bias
     - replica bias in strong inversion, start current of 39 units over an
       rppd mirrored four times into a replica of four starving units, vctl
       steers up to 48 units away through a degenerated device, cap_cmim on
       vbn and vbp
     - 0.45 mA at vctl = 0.6 V
     - operating point of the block alone, commit 2ff114e
   * - dll_pfd
     - TSPC phase-frequency detector with start enable on the first ref edge
       after rst falls, equal loads on both inputs
     - first cut: 23 uA
     - first-cut deck, not kept in the tree
   * - dll_cp
     - steered 20 uA pump whose vctl switches close first on both sides,
       follower-held dummy node, 10 pF cap_cmim filter, 4.5 uA rate-limited
       reset sink
     - first cut: 58 uA
     - first-cut deck, not kept in the tree
   * - dll_lock
     - buffered taps into crossed flops for the c16 and c4 windows, with a
       hold delay that the locked detector skips (acquire and hold windows)
     - first cut: 46 uA
     - first-cut deck, not kept in the tree; lock bench for the windows
   * - rt_buf, rt_hold, clk_div
     - two-stage buffer from the cmid3 tap for 24 flop clocks, so that clk_rt
       carries the tap latency of the stage flops; long-channel inverter pairs
       that delay bank A into A2; TSPC divide-by-two
     - not measured for the two-stage buffer; clk_div 7.5 uA in its first cut
     - steps bench for the retimer slack, make dll-slip through a slip

5 Timing budget
===============

The budget is counted on each side of the picked sample, against the 400 ps
that half a UI gives, and assumes an eye at the CTLE output of at least 0.75
UI with the trained code. The next table gives each term of the plan beside
the figure measured for it, with its run and its source. Terms were added
after the first lane for the supply, the polarity gap where the flop decides,
the clock tap's edge with the flop's D and the chain's pattern spread per
edge. Unless a row names another run, the figures come from the whole check
of commit b0bd302, with four extracted windows in the sampler.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget a side
     - Measured
     - Run and source
   * - step error at the pick, mismatch and corners
     - 60 ps
     - steps 156.64 to 244.49 ps over the eight tt samples, 195.76 to
       206.11 / 194.45 to 203.27 / 197.23 to 204.38 ps at tt / ss / ff
     - steps bench, tree of commit 49368e5, extracted windows
   * - pattern spread of the chain per edge
     - added
     - step 16 spreads 6.38 / 8.80 / 13.29 ps and the span 5.06 / 8.55 /
       12.72 ps over the measured PRBS7 edges at tt / ss / ff (tree of
       commit 49368e5), half a side;
       c16 - c0 at a held vctl wanders 21.97 / 6.48 / 36.62 ps over a whole PRBS7 (make
       chain-wander, tree of commit feef449)
     - steps bench and make chain-wander, extracted windows
   * - residual ISI at the sampler input
     - 80 ps
     - eye width 0.915 / 0.900 / 0.905 UI (tt / ss / ff) at the CTLE output
       with the trained code, 34 / 40 / 38 ps a side closed
     - lane bench
   * - phase loop error under 0.5 UIpp at 1 MHz
     - 100 ps
     - 75.5 to 93.4 ps peak over two codes and three table gains, both
       polarities tracked
     - logic bench case jitter_tracking, RTL on the nominal model
   * - random jitter, 10 ps rms at 1e-12
     - 70 ps
     - model input, not measured (ngspice devices are silent in transient)
     - none
   * - flop aperture
     - 25 ps
     - setup plus hold 31.60 ps at mean plus three sigma at tt (20 seeds,
       26.72 ps mean, make flop-mismatch, commit f256715); 47.4 / 19.3 ps
       nominal at ss / ff, worse polarity (flop bench, tree of commit
       49fc621)
     - make flop-mismatch and flop bench, schematic flop
   * - supply, 10 mVpp on vdd
     - added
     - -2.112 ps per mV of clock phase against data, so 21.1 ps peak to
       peak, 10.6 ps a side
     - make supply-sensitivity at tt, commit ac1bd46, schematic
   * - polarity gap where the flop decides
     - 10 ps
     - -23.39 / -45.70 / -14.50 ps on the worst tap at tt / ss / ff (pin gap
       -18.51 / -25.33 / -11.22 ps plus setup fall less rise -4.89 / -20.37
       / -3.28 ps), spread 7.21 / 4.07 / 4.08 ps; both polarities tracked,
       so half of it falls on each side; over eight seeds at tt the worst
       tap reads -29.6 to -61.2 ps (steps bench, tree of commit 49368e5)
     - dll bench, tree of commit 49fc621, extracted windows
   * - clock tap edge at the flop pin with the flop's D
     - added
     - -1.68 / -2.86 / -1.60 ps, D high less D low, counted whole on one
       side
     - dll bench clock_tap_d_load_ps, tree of commit 49fc621, extracted
       windows
   * - margin
     - 65 ps
     - about 84 ps at tt, 47 ps at ss and 93 ps at ff, of 400 ps less the
       rows above, with the step term at its budget, the ISI as measured,
       the loop term at its worst run, the flop term at mean plus three
       sigma (tt) or nominal (ss, ff), and half the pattern spread and half
       the decision gap a side
     - sum of the rows above

Every data and clock tap drives its flop through a tap cell, whose replica
of the delay cell's latch sits on the same ramps, so both edges of a tap
follow a ramp crossing. At ss the flop's setup for a rising D, the offset of
the tap path and the loop's worst run leave about 18 ps less than the plan's
margin. The data tap reaches its flop 38.4 to 67.1 ps ahead of its clock tap
at nominal (-49.3 / -67.1 / -38.4 ps at tt / ss / ff, steps bench, tree of
commit 49368e5), an offset common to every stage that the loop takes up; its
spread over the taps, 13.1 to 25.2 ps over eight seeds at tt, is not yet in
the budget (pending tap_mismatch). The model's estimate of the error rate,
which adds the terms as distributions, meets the jitter tolerance row at
every corner.

6 Drawn window
==============

The sampling window is the one block drawn so far: four stages of data tap
cell, clock stage of two tap cells and TSPC flop with its two input dummies,
and four cap_cmim units that decouple vbn to the window's chain ground. It is
drawn by ``layout/window.tcl`` in Magic on the kit's device generators and
built by ``make layout``. signoff/window.toml checks it in the kit's KLayout
DRC deck, matches it in LVS against spice/window.spice (373 devices and 17
ports), extracts its capacitance and runs the window bench on the extraction
at tt, ss and ff. Every bench of the lane configuration that holds the
sampler (dll, steps, lane, flop and model) simulates four copies of that
extraction with the schematic DLL, and the schematic window carries no wire
estimates.

6.1 Floorplan
-------------

A tap cell (19.1 um by 16.3 um) holds its pmos row under one NWell with its
own n-tap rail and its nmos row over a p-tap rail, with the gates contacted
on Metal1 tracks in the channel between the rows. The eight clock half cells
stand in one row at a 20.3 um pitch. The data row stands 1 um above it, with
each data cell over the first clock half of its stage and each stage cell
(the flop and its two dummies, 10.97 um wide) over the second half. Every
data and clock half cell is drawn the same way, in the same orientation, and
both taps (tp and tn) are pins at its right edge. In each tap cell the n
input pair is drawn mirrored to the p pair, so that each ramp couples to the
other half of the cell as its twin does, and the p input track runs on past
the inp gate to the end of the inn track, so that both input hops cross both
ramp lanes of the cell they drive.

Both chains are crossed at every hop: data cells 1 and 3 and the second half
of every clock cell take the n net on inp and drive it from outp, and their
flops take the tn tap. Every net keeps its true polarity, so the window's
ports are those of a straight window and four windows tile. A data edge
then runs the p and n halves of the data cells in turn, and every clock cell
holds one rise and one fall, so what differs between the two halves cancels
over two stages. Hops run on Metal4 and cross over a short Metal5 bridge. A
data hop crosses 10.75 um past the cell that drives it, and each clock half
hop takes a Metal4 loop under the clock row, crossed at its bottom and
trimmed so that it carries the capacitance of its data hop. Tap wires run
on Metal3, and the data tap trim that matches the data tap wire to the longer
clock tap wire is a Metal2 plate over a Metal1 vss plate in the cell gap
beside the data cell, clear of every cell's inner nets. The four 25 um by
25 um MIM units sit in a row below the loops. The window is 162.4 um wide,
with a bounding box of 12,659 um2.

6.2 Extracted capacitance
-------------------------

The next table gives the wiring of each net, to ground and coupling summed,
from ``make window-caps`` and ``make window-row-caps`` on the extraction of
commit 49368e5, against the 2 fF estimate that the schematic carried before
the extraction replaced it. A hop is named by the pin that drives it, since
every hop runs from a p pin into an n pin or from an n pin into a p pin.

.. list-table::
   :header-rows: 1

   * - Net
     - From a p pin (fF)
     - From an n pin (fF)
     - Schematic estimate (fF)
   * - data hop
     - 12.99 to 13.00
     - 12.53 to 12.54
     - 2
   * - clock half hops
     - 12.94 to 13.08
     - 12.48 to 12.61
     - 2
   * - hop between windows of a tiled row, data / clock
     - 12.99 / 12.94
     - 12.54 / 12.45
     - 2

The taps and the inner nets of the tap cells are given in the next table.

.. list-table::
   :header-rows: 1

   * - Net
     - Value (fF)
   * - tap wire to the flop, data / clock
     - 7.33 to 7.34 / 7.33
   * - spare tap, data / clock
     - 2.55 / 2.55
   * - ramp nodes rp / rn of every tap cell
     - 5.48 / 5.25
   * - inner nets, data cells less clock halves
     - -0.025 (vp) to +0.013 (ln)

Within a window every clock half hop lies within 0.09 fF of its stage's data
hop and every clock tap wire within 0.01 fF of its data tap wire. Between
windows each clock hop lies within 0.09 fF of its data hop. The extracted
wiring is about six times the old estimate on the hops.

6.3 Steps and polarity gap
--------------------------

The window bench places one window between real tap cells, loads every flop
output with a retimer flop, and biases it from dll_bias at the corner's lock
point, which a short open-loop sweep finds. The next table gives its four
stage steps at rising and falling data and the gap of falling against rising
data at each flop's d pin, on the extraction of commit 49368e5
(``signoff run signoff/window.toml`` on commit 49fc621).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock vctl (V)
     - Steps, rising (ps)
     - Steps, falling (ps)
     - Gap q0 to q3 (ps)
   * - tt
     - 0.5858
     - 195.2 198.4 195.6 195.3
     - 210.8 200.3 194.7 196.6
     - -11.2 -13.1 -12.3 -13.5
   * - ss
     - 0.5037
     - 184.3 199.5 195.9 194.9
     - 215.0 199.0 195.3 195.4
     - -21.5 -21.0 -20.4 -20.9
   * - ff
     - 0.5831
     - 198.3 196.2 197.4 196.4
     - 210.1 198.3 195.7 197.3
     - -6.4 -8.7 -7.0 -7.8

The first step of each run is read against the cells ahead of the window,
which are schematic tap cells with the window's hop into stage 0 copied to
them, and reads 10 to 15 ps long at falling data and 16 ps short at rising
data at ss; the row's largest distance from 200 ps is 10.76 / 15.66 /
10.14 ps at tt / ss / ff against 50 ps. The gap does not grow along the
window, since the crossing cancels the difference between the halves over
two stages. What is left is an offset of the tap path, -12 / -21 / -7 ps at
tt / ss / ff, outside the 20 ps of the plan at ss before the flop's own
decision gap is added (pending window_gap).

6.4 Four extracted windows in the sampler
-----------------------------------------

The next table gives the figures of the sampler with four extracted windows
of commit 49368e5 and the schematic DLL, from the steps bench (the receiver's
own front end and clock path, steps read at lock) of the tree of commit
49368e5 and the dll bench of the tree of commit 49fc621. The steps are the
sixteen sampling steps with the word boundary, at rising and falling data.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - steps at tt / ss / ff, nominal
     - 195.76 to 206.11 / 194.45 to 203.27 / 197.23 to 204.38 ps
   * - word-boundary step at tt / ss / ff, rising / falling data
     - 206.11 / 204.42, 201.63 / 202.25, 204.38 / 202.22 ps
   * - steps over the eight tt samples
     - 156.64 to 244.49 ps
   * - word-boundary step over the eight tt samples, rising / falling data
     - 194.28 to 223.48 / 156.64 to 244.49 ps
   * - span at tt / ss / ff, and over the eight tt samples
     - 3.124 / 3.102 / 3.139 ns, 3.106 to 3.152 ns
   * - start point at tt / ss / ff
     - 1.469 / 1.747 / 1.330 T
   * - lock vctl at tt / ss / ff
     - 0.605 / 0.524 / 0.550 V
   * - data cell against clock half cell at tt / ss / ff
     - +0.40 / +0.09 / +0.43 %
   * - decision gap, worst tap, at tt / ss / ff
     - -23.39 / -45.70 / -14.50 ps
   * - its spread over the sixteen taps
     - 7.21 / 4.07 / 4.08 ps

At lock the word-boundary step is the first clock cell plus the data cells
of stages 2 to 16 less one period. The DLL takes out the mismatch of the
clock chain but not that of the fifteen open-loop data cells, so the
boundary carries their mismatch in full. Over seeds 1 to 16 at tt (seeds 9
to 16 run outside signoff with ``benches/steps.py --local --like``) it lies
156.64 to 244.49 ps, with 205.4 ps mean and 17.3 ps sigma over both
polarities, so the limits lie 3.2 sigma below and 2.6 sigma above the mean.
The steps rows are met. The decision gap no longer grows along the chain,
and its offset stays outside 20 ps at tt and ss (pending decision_gap).

7 Figures
=========

The figure of every row of the specification, with the run that made it and
whether it comes from the schematic, the RTL or the model, is given in the
results table of the README. Figures from the model are estimates, with the
jitter that they assume.
