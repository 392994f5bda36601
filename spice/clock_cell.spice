* ==============================================================================
* clock_cell.spice          two delay cells under one bias, mid tap
* ==============================================================================

* The n side of the mid tap is internal, so both sides of the mid tap carry
* their flop-input dummies and wire estimates here. Each half then sees the
* same load as a data cell (next cell, one D input, one clock input, wire).

.subckt clock_cell inp inn mid outp outn vbn vbp vdd vss
xfirst  inp inn mid midn  vbn vbp vdd vss delay_cell
xsecond mid midn outp outn vbn vbp vdd vss delay_cell

* ------------------------------------------------------------------------------
* Mid tap loads: one D input and one clock input of tspc_flop a side
* ------------------------------------------------------------------------------
xdpm vdd mid  vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xdnm vss mid  vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 m=1
xdpn vdd midn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xdnn vss midn vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 m=1

* wire estimates
cwm  mid  vss 2f
cwmn midn vss 2f
.ends clock_cell
