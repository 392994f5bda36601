* ==============================================================================
* sampler.spice             matched delay sampler, DLL and retimer
* ==============================================================================

* ------------------------------------------------------------------------------
* Input copies of the DLL loads
* ------------------------------------------------------------------------------
* Copies of the first two inverters of a dll_lock input and of a dll_pfd
* input, so the mirrored taps carry the same Miller charge as the real ones.
.subckt lock_input_dummy a vdd vss
xp1 b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xn1 b a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp2 y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends lock_input_dummy

.subckt pfd_input_dummy a vdd vss
xp1 b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xn1 b a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends pfd_input_dummy

* ------------------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------------------
* vctl is a port so that a bench can force it through a switch and release it,
* with every device of the closed loop in place.
.subckt sampler din_p din_n cin_p cin_n ibias icp dll_rst vctl
+ word0 word1 word2 word3 word4 word5 word6 word7
+ word8 word9 word10 word11 word12 word13 word14 word15
+ clk_rt clk_word dll_lock vdd vss

* four windows of four stages
xwin1 din_p din_n d4p  d4n  cin_p cin_n c4p  c4n  cmid1 s1  s2  s3  s4  vbn vbp vdd vss window
xwin2 d4p   d4n   d8p  d8n  c4p   c4n   c8p  c8n  cmid2 s5  s6  s7  s8  vbn vbp vdd vss window
xwin3 d8p   d8n   d12p d12n c8p   c8n   c12p c12n cmid3 s9  s10 s11 s12 vbn vbp vdd vss window
xwin4 d12p  d12n  d16p d16n c12p  c12n  c16p c16n cmid4 s13 s14 s15 s16 vbn vbp vdd vss window

* chain ends see the load of a next cell, so the last steps match the others
xdend d16p d16n dendp dendn vbn vbp vdd vss delay_cell
xcend c16p c16n cendp cendn vbn vbp vdd vss delay_cell

* DLL: chain input c0 against output c16
xpfd  cin_p c16p dll_rst up dn vdd vss dll_pfd
xbias vctl ibias vbn vbp vdd vss dll_bias
xlock cin_p c4p c16p dll_lock vdd vss dll_lock
xcp   up dn vctl dll_rst icp vdd vss dll_cp

* mirrors: every load of a clock tap is copied on its n side and on the data
* cell of the same stage, so the stage increment does not see it
xl4n   c4n  vdd vss lock_input_dummy
xl4dp  d4p  vdd vss lock_input_dummy
xl4dn  d4n  vdd vss lock_input_dummy
xp16n  c16n vdd vss pfd_input_dummy
xl16n  c16n vdd vss lock_input_dummy
xp16dp d16p vdd vss pfd_input_dummy
xl16dp d16p vdd vss lock_input_dummy
xp16dn d16n vdd vss pfd_input_dummy
xl16dn d16n vdd vss lock_input_dummy
xrd1   cmid1 vdd vss rt_buf_dummy
xrd2   cmid2 vdd vss rt_buf_dummy
xrd4   cmid4 vdd vss rt_buf_dummy

* ------------------------------------------------------------------------------
* Retiming clock and word clock
* ------------------------------------------------------------------------------
xrtb cmid3 clk_rt vdd vss rt_buf
xdiv clk_rt clk_word vdd vss clk_div

* ------------------------------------------------------------------------------
* Retimer: bank A (stages 1-8), A2 one period later, bank B (stages 9-16)
* ------------------------------------------------------------------------------
xa1  s1  clk_rt a1  vdd vss tspc_flop
xa2  s2  clk_rt a2  vdd vss tspc_flop
xa3  s3  clk_rt a3  vdd vss tspc_flop
xa4  s4  clk_rt a4  vdd vss tspc_flop
xa5  s5  clk_rt a5  vdd vss tspc_flop
xa6  s6  clk_rt a6  vdd vss tspc_flop
xa7  s7  clk_rt a7  vdd vss tspc_flop
xa8  s8  clk_rt a8  vdd vss tspc_flop

xr1  a1  clk_rt word0  vdd vss tspc_flop
xr2  a2  clk_rt word1  vdd vss tspc_flop
xr3  a3  clk_rt word2  vdd vss tspc_flop
xr4  a4  clk_rt word3  vdd vss tspc_flop
xr5  a5  clk_rt word4  vdd vss tspc_flop
xr6  a6  clk_rt word5  vdd vss tspc_flop
xr7  a7  clk_rt word6  vdd vss tspc_flop
xr8  a8  clk_rt word7  vdd vss tspc_flop

xb9  s9  clk_rt word8  vdd vss tspc_flop
xb10 s10 clk_rt word9  vdd vss tspc_flop
xb11 s11 clk_rt word10 vdd vss tspc_flop
xb12 s12 clk_rt word11 vdd vss tspc_flop
xb13 s13 clk_rt word12 vdd vss tspc_flop
xb14 s14 clk_rt word13 vdd vss tspc_flop
xb15 s15 clk_rt word14 vdd vss tspc_flop
xb16 s16 clk_rt word15 vdd vss tspc_flop
.ends sampler
