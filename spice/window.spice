* ==============================================================================
* window.spice              four sampling stages, schematic view
* ==============================================================================

* Every cell output carries one D input and one clock input of tspc_flop,
* real or dummy, so data cells and clock half cells see equal loads. A dummy
* is one pmos and one nmos gate whose widths add up those of the flop input
* (D: pmos 1.2u, nmos 0.3u; clock: pmos 1.8u, nmos 1.6u).

.subckt window din_p din_n dout_p dout_n cin_p cin_n cout_p cout_n cmid
+ q0 q1 q2 q3 vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Stage 0
* ------------------------------------------------------------------------------
xd0 din_p din_n d0p d0n vbn vbp vdd vss delay_cell
xc0 cin_p cin_n cmid c0p c0n vbn vbp vdd vss clock_cell
xf0 d0p c0p q0 vdd vss tspc_flop

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
xd1 d0p d0n d1p d1n vbn vbp vdd vss delay_cell
xc1 c0p c0n m1 c1p c1n vbn vbp vdd vss clock_cell
xf1 d1p c1p q1 vdd vss tspc_flop

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
xd2 d1p d1n d2p d2n vbn vbp vdd vss delay_cell
xc2 c1p c1n m2 c2p c2n vbn vbp vdd vss clock_cell
xf2 d2p c2p q2 vdd vss tspc_flop

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------
xd3 d2p d2n dout_p dout_n vbn vbp vdd vss delay_cell
xc3 c2p c2n m3 cout_p cout_n vbn vbp vdd vss clock_cell
xf3 dout_p cout_p q3 vdd vss tspc_flop

* ------------------------------------------------------------------------------
* Dummy flop inputs
* ------------------------------------------------------------------------------
* data p: clock input
xkp0 vdd d0p vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
xkn0 vss d0p vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
xkp1 vdd d1p vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
xkn1 vss d1p vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
xkp2 vdd d2p vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
xkn2 vss d2p vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
xkp3 vdd dout_p vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
xkn3 vss dout_p vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1

* data n: D and clock inputs
xbp0 vdd d0n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xbn0 vss d0n vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 m=1
xbp1 vdd d1n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xbn1 vss d1n vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 m=1
xbp2 vdd d2n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xbn2 vss d2n vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 m=1
xbp3 vdd dout_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xbn3 vss dout_n vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 m=1

* clock p: D input
xep0 vdd c0p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xen0 vss c0p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xep1 vdd c1p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xen1 vss c1p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xep2 vdd c2p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xen2 vss c2p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xep3 vdd cout_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xen3 vss cout_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* clock n: D and clock inputs
xgp0 vdd c0n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xgn0 vss c0n vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 m=1
xgp1 vdd c1n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xgn1 vss c1n vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 m=1
xgp2 vdd c2n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xgn2 vss c2n vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 m=1
xgp3 vdd cout_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xgn3 vss cout_n vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 m=1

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
