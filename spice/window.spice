* ==============================================================================
* window.spice              four sampling stages, schematic view
* ==============================================================================

* Every flop pin hangs on a tap output of a tap cell, so the chain outputs
* carry only the next cell and the wire. Each used tap carries one D input and
* one clock input of tspc_flop, real or dummy, so data taps and clock taps
* have equal latency. The dummies are defined with clock_cell, which is
* included first.
*
* Both chains cross their p and n nets at every hop, and every net keeps its
* true polarity in its name. A crossed cell takes inp from the n net and inn
* from the p net, drives the n net from outp and the p net from outn, and gives
* its flop tn. Data cells 1 and 3 and the second half of every clock cell are
* crossed, so a rising data edge takes p and n ramps in turn and every clock
* cell holds one of each.
*
* This is the schematic that LVS matches against layout/window.tcl. It carries
* no wire estimates: the benches that hold the sampler simulate the window's
* capacitance extraction in its place.

.subckt window din_p din_n dout_p dout_n cin_p cin_n cout_p cout_n cmid
+ q0 q1 q2 q3 vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Stage 0
* ------------------------------------------------------------------------------
* The clock cell of this stage is drawn as two tap cells, because the tap of
* its first half is cmid. rt_buf hangs on cmid in one of the four windows and
* a copy of its input in the others, so the retiming clock carries the same
* tap latency as the stage flops.
xd0  din_p din_n d0p d0n td0p td0n vbn vbp vdd vss tap_cell
xc0a cin_p cin_n m0p m0n cmid tm0n vbn vbp vdd vss tap_cell
xc0b m0n   m0p   c0n c0p tc0n tc0p vbn vbp vdd vss tap_cell
xf0  td0p tc0p q0 vdd vss tspc_flop

* ------------------------------------------------------------------------------
* Stages 1 to 3
* ------------------------------------------------------------------------------
xd1 d0n d0p d1n d1p td1n td1p vbn vbp vdd vss tap_cell
xc1 c0p c0n m1 c1p c1n tc1p tc1n vbn vbp vdd vss clock_tap_cell
xf1 td1p tc1p q1 vdd vss tspc_flop

xd2 d1p d1n d2p d2n td2p td2n vbn vbp vdd vss tap_cell
xc2 c1p c1n m2 c2p c2n tc2p tc2n vbn vbp vdd vss clock_tap_cell
xf2 td2p tc2p q2 vdd vss tspc_flop

xd3 d2n d2p dout_n dout_p td3n td3p vbn vbp vdd vss tap_cell
xc3 c2p c2n m3 cout_p cout_n tc3p tc3n vbn vbp vdd vss clock_tap_cell
xf3 td3p tc3p q3 vdd vss tspc_flop

* ------------------------------------------------------------------------------
* Dummy flop inputs on the taps
* ------------------------------------------------------------------------------
* data taps: clock input
xkd0 td0p vdd vss flop_clk_dummy
xkd1 td1p vdd vss flop_clk_dummy
xkd2 td2p vdd vss flop_clk_dummy
xkd3 td3p vdd vss flop_clk_dummy

* clock taps: D input
xec0 tc0p vdd vss flop_d_dummy
xec1 tc1p vdd vss flop_d_dummy
xec2 tc2p vdd vss flop_d_dummy
xec3 tc3p vdd vss flop_d_dummy

* ------------------------------------------------------------------------------
* vbn decoupling
* ------------------------------------------------------------------------------
xcvbn vbn vss cap_cmim w=25u l=25u m=4

.ends window
