* ==============================================================================
* window.spice              four sampling stages, schematic view
* ==============================================================================

* Every cell output carries one D input and one clock input of tspc_flop,
* real or dummy, so data cells and clock half cells see equal loads. The
* dummies are defined with clock_cell, which is included first.

.subckt window din_p din_n dout_p dout_n cin_p cin_n cout_p cout_n cmid
+ q0 q1 q2 q3 vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Stage 0
* ------------------------------------------------------------------------------
* The mid tap of this stage drives rt_buf in one of the four windows (and a
* copy of its input in the others), so the clock cell is drawn as two cells
* and the data cell and the n side of the mid tap get the same load.
xd0  din_p din_n d0p d0n vbn vbp vdd vss delay_cell
xc0a cin_p cin_n cmid m0n vbn vbp vdd vss delay_cell
xc0b cmid  m0n   c0p c0n vbn vbp vdd vss delay_cell
xf0  d0p c0p q0 vdd vss tspc_flop

xm0pd cmid vdd vss flop_d_dummy
xm0pk cmid vdd vss flop_clk_dummy
xm0nd m0n  vdd vss flop_d_dummy
xm0nk m0n  vdd vss flop_clk_dummy
xm0nr m0n  vdd vss rt_buf_dummy
xd0pr d0p  vdd vss rt_buf_dummy
xd0nr d0n  vdd vss rt_buf_dummy
cwm0p cmid vss 2f
cwm0n m0n  vss 2f

* ------------------------------------------------------------------------------
* Stages 1 to 3
* ------------------------------------------------------------------------------
xd1 d0p d0n d1p d1n vbn vbp vdd vss delay_cell
xc1 c0p c0n m1 c1p c1n vbn vbp vdd vss clock_cell
xf1 d1p c1p q1 vdd vss tspc_flop

xd2 d1p d1n d2p d2n vbn vbp vdd vss delay_cell
xc2 c1p c1n m2 c2p c2n vbn vbp vdd vss clock_cell
xf2 d2p c2p q2 vdd vss tspc_flop

xd3 d2p d2n dout_p dout_n vbn vbp vdd vss delay_cell
xc3 c2p c2n m3 cout_p cout_n vbn vbp vdd vss clock_cell
xf3 dout_p cout_p q3 vdd vss tspc_flop

* ------------------------------------------------------------------------------
* Dummy flop inputs
* ------------------------------------------------------------------------------
* data p: clock input
xkd0 d0p    vdd vss flop_clk_dummy
xkd1 d1p    vdd vss flop_clk_dummy
xkd2 d2p    vdd vss flop_clk_dummy
xkd3 dout_p vdd vss flop_clk_dummy

* data n: D and clock inputs
xbd0 d0n    vdd vss flop_d_dummy
xbk0 d0n    vdd vss flop_clk_dummy
xbd1 d1n    vdd vss flop_d_dummy
xbk1 d1n    vdd vss flop_clk_dummy
xbd2 d2n    vdd vss flop_d_dummy
xbk2 d2n    vdd vss flop_clk_dummy
xbd3 dout_n vdd vss flop_d_dummy
xbk3 dout_n vdd vss flop_clk_dummy

* clock p: D input
xed0 c0p    vdd vss flop_d_dummy
xed1 c1p    vdd vss flop_d_dummy
xed2 c2p    vdd vss flop_d_dummy
xed3 cout_p vdd vss flop_d_dummy

* clock n: D and clock inputs
xgd0 c0n    vdd vss flop_d_dummy
xgk0 c0n    vdd vss flop_clk_dummy
xgd1 c1n    vdd vss flop_d_dummy
xgk1 c1n    vdd vss flop_clk_dummy
xgd2 c2n    vdd vss flop_d_dummy
xgk2 c2n    vdd vss flop_clk_dummy
xgd3 cout_n vdd vss flop_d_dummy
xgk3 cout_n vdd vss flop_clk_dummy

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwd0p d0p    vss 2f
cwd0n d0n    vss 2f
cwd1p d1p    vss 2f
cwd1n d1n    vss 2f
cwd2p d2p    vss 2f
cwd2n d2n    vss 2f
cwd3p dout_p vss 2f
cwd3n dout_n vss 2f
cwc0p c0p    vss 2f
cwc0n c0n    vss 2f
cwc1p c1p    vss 2f
cwc1n c1n    vss 2f
cwc2p c2p    vss 2f
cwc2n c2n    vss 2f
cwc3p cout_p vss 2f
cwc3n cout_n vss 2f
cwq0  q0     vss 5f
cwq1  q1     vss 5f
cwq2  q2     vss 5f
cwq3  q3     vss 5f
.ends window
