* ==============================================================================
* clock_cell.spice          clock cells of two half cells, input dummies
* ==============================================================================

* The n side of the mid tap is internal, so both sides of the mid tap carry
* their flop-input dummies and wire estimates here. Each half then sees the
* same load as a data cell (next cell, one D input, one clock input, wire).

* ------------------------------------------------------------------------------
* Input dummies
* ------------------------------------------------------------------------------
* Each dummy is an inverter whose output swings, so it carries the Miller
* charge of a real input and not only its gate area. The D dummy has the
* sizes of the flop's D input (pmos 2.5u, nmos 0.4u by 0.6u). The clock dummy counts
* the devices whose source sits on a rail in full (MP4 0.45u, MN6 3u) and the
* stacked ones (MP2 2.5u, MN8 1.2u) at half, because their channels form
* only in part of the cycle.

.subckt flop_d_dummy a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.4u l=0.6u ng=1 m=1
.ends flop_d_dummy

.subckt flop_clk_dummy a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1
.ends flop_clk_dummy

* first stage of rt_buf at its sizes and the gates of its second stage
.subckt rt_buf_dummy a vdd vss
xp  y   a vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  m=1
xn  y   a vss vss sg13_lv_nmos w=16u  l=0.13u ng=1  m=1
xgp vdd y vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10 m=1
xgn vss y vss vss sg13_lv_nmos w=10u  l=0.13u ng=2  m=1
.ends rt_buf_dummy

* ------------------------------------------------------------------------------
* Clock cell
* ------------------------------------------------------------------------------
.subckt clock_cell inp inn mid outp outn vbn vbp vdd vss
xfirst  inp inn mid midn  vbn vbp vdd vss delay_cell
xsecond mid midn outp outn vbn vbp vdd vss delay_cell

* ------------------------------------------------------------------------------
* Mid tap loads: one D input and one clock input of tspc_flop a side
* ------------------------------------------------------------------------------
xdpm mid  vdd vss flop_d_dummy
xkpm mid  vdd vss flop_clk_dummy
xdnm midn vdd vss flop_d_dummy
xknm midn vdd vss flop_clk_dummy

* wire estimates
cwm  mid  vss 2f
cwmn midn vss 2f
.ends clock_cell

* ------------------------------------------------------------------------------
* Clock tap cell
* ------------------------------------------------------------------------------
* Both halves are tap cells, so their ramps carry the same replica load as a
* data cell. mid is the tap of the first half and drives nothing in the
* window, so it is left with its wire alone. The second half is crossed: its
* outn drives outp and its tn is the true p tap.
.subckt clock_tap_cell inp inn mid outp outn tp tn vbn vbp vdd vss
xfirst  inp  inn  midp midn mid  midt vbn vbp vdd vss tap_cell
xsecond midn midp outn outp tn   tp   vbn vbp vdd vss tap_cell
.ends clock_tap_cell
