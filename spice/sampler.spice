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

* ------------------------------------------------------------------------------
* Wire and supply estimates
* ------------------------------------------------------------------------------
* The extraction of the drawn window adds capacitance only, so these
* resistances stay hand estimates after drawing. Sheet resistances are those of
* the SG13G2 technology LEF: Metal2 to Metal5 103 mohm/sq, TopMetal2 14.5 mohm/sq.

* Chain supply: windows and chain ends on a ring of their own. The straps are
* wide because the lock search times the first edge through a chain at rest:
* at 2 ohm a rail the switching chain ran about 130 ps slower than that edge,
* and step 16 fell below 150 ps at tt.
rvdd_ring vdd      vdd_ring 0.4   $ TopMetal2 strap 10 um by 280 um from the pad ring
rvss_ring vss_ring vss      0.4   $ the same strap on the ground side
xdecap    vdd_ring vss_ring cap_cmim w=25u l=25u m=10   $ 9.4 pF of MIM over the windows

* The sense line returns the source of the dll_bias replica to the ring, so it
* carries the replica current (0.20 mA at tt) and its drop is a fixed
* offset of vbn. It is drawn wide to keep that offset near 0.3 mV.
rvss_sense vss_ring vss_sense 1.5   $ Metal3 4 um by 60 um from the ring at window 1 to dll_bias

* vbn on Metal2 0.5 um wide, bias at window 1, about 100 um a window
rvbn1 vbn      vbn_win1 10   $ 50 um from the bias to window 1
rvbn2 vbn_win1 vbn_win2 21   $ one window
rvbn3 vbn_win2 vbn_win3 21
rvbn4 vbn_win3 vbn_win4 21
rvbn5 vbn_win4 vbn_end  10   $ half a window to the chain ends

* hops between windows: 10 um of Metal2 at 0.2 um, the same on every chain
* and side so that the stage increments see none of it
rhop4dp  d4p  d4p_next  5
rhop4dn  d4n  d4n_next  5
rhop4cp  c4p  c4p_next  5
rhop4cn  c4n  c4n_next  5
rhop8dp  d8p  d8p_next  5
rhop8dn  d8n  d8n_next  5
rhop8cp  c8p  c8p_next  5
rhop8cn  c8n  c8n_next  5
rhop12dp d12p d12p_next 5
rhop12dn d12n d12n_next 5
rhop12cp c12p c12p_next 5
rhop12cn c12n c12n_next 5

* ------------------------------------------------------------------------------
* Windows and DLL
* ------------------------------------------------------------------------------
xwin1 din_p     din_n     d4p  d4n  cin_p     cin_n     c4p  c4n  cmid1 s1  s2  s3  s4  vbn_win1 vbp vdd_ring vss_ring window
xwin2 d4p_next  d4n_next  d8p  d8n  c4p_next  c4n_next  c8p  c8n  cmid2 s5  s6  s7  s8  vbn_win2 vbp vdd_ring vss_ring window
xwin3 d8p_next  d8n_next  d12p d12n c8p_next  c8n_next  c12p c12n cmid3 s9  s10 s11 s12 vbn_win3 vbp vdd_ring vss_ring window
xwin4 d12p_next d12n_next d16p d16n c12p_next c12n_next c16p c16n cmid4 s13 s14 s15 s16 vbn_win4 vbp vdd_ring vss_ring window

* chain ends see the load of a next cell, so the last steps match the others
xdend d16p d16n dendp dendn vbn_end vbp vdd_ring vss_ring delay_cell
xcend c16p c16n cendp cendn vbn_end vbp vdd_ring vss_ring delay_cell

* DLL: chain input c0 against output c16
xpfd  cin_p c16p dll_rst up dn vdd vss dll_pfd
xbias vctl ibias vbn vbp vdd vss vss_sense dll_bias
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

* rt_buf copies on the other cmid taps, each behind the stub of rt_in
rrd1   cmid1 rd1_in 21
crd1   rd1_in vss   4f
xrd1   rd1_in vdd vss rt_buf_dummy
rrd2   cmid2 rd2_in 21
crd2   rd2_in vss   4f
xrd2   rd2_in vdd vss rt_buf_dummy
rrd4   cmid4 rd4_in 21
crd4   rd4_in vss   4f
xrd4   rd4_in vdd vss rt_buf_dummy

* ------------------------------------------------------------------------------
* Retiming clock and word clock
* ------------------------------------------------------------------------------
* cmid3 is the tap of the first half of the clock cell after c8, so clk_rt
* carries the tap latency of the stage flops and sits half a clock cell into
* the retimer window. rt_buf is sized so that its delay is close to the clock
* to q of a stage flop, which puts clk_rt in the middle of the window.
rrt_in cmid3 rt_in    21    $ 40 um of Metal2 at 0.2 um to rt_buf at the retimer
crt_in rt_in vss      4f
xrtb   rt_in clk_rt   vdd vss rt_buf
xdiv   clk_rt clk_word vdd vss clk_div

* clk_rt spine on Metal4 0.16 um wide with rt_buf in its middle: banks A and A2
* take one half, bank B the other, each lumped at its mean flop 50 um out
crt_root clk_rt   vss      25f   $ near halves of both spine halves and their stubs
rrt_a    clk_rt   clk_rt_a 32
crt_a    clk_rt_a vss      17f   $ far half of the A and A2 spine, 16 stubs
rrt_b    clk_rt   clk_rt_b 32
crt_b    clk_rt_b vss      9f    $ far half of the B spine, 8 stubs

* ------------------------------------------------------------------------------
* Retimer: bank A (stages 1-8), A2 one period later, bank B (stages 9-16)
* ------------------------------------------------------------------------------
xa1  s1  clk_rt_a a1  vdd vss tspc_flop
xa2  s2  clk_rt_a a2  vdd vss tspc_flop
xa3  s3  clk_rt_a a3  vdd vss tspc_flop
xa4  s4  clk_rt_a a4  vdd vss tspc_flop
xa5  s5  clk_rt_a a5  vdd vss tspc_flop
xa6  s6  clk_rt_a a6  vdd vss tspc_flop
xa7  s7  clk_rt_a a7  vdd vss tspc_flop
xa8  s8  clk_rt_a a8  vdd vss tspc_flop

* A2 shares the clock of bank A, so its hold is the clock to q of bank A
* and the delay ahead of it
xh1  a1  a1_late vdd vss rt_hold
xh2  a2  a2_late vdd vss rt_hold
xh3  a3  a3_late vdd vss rt_hold
xh4  a4  a4_late vdd vss rt_hold
xh5  a5  a5_late vdd vss rt_hold
xh6  a6  a6_late vdd vss rt_hold
xh7  a7  a7_late vdd vss rt_hold
xh8  a8  a8_late vdd vss rt_hold

xr1  a1_late clk_rt_a word0  vdd vss tspc_flop
xr2  a2_late clk_rt_a word1  vdd vss tspc_flop
xr3  a3_late clk_rt_a word2  vdd vss tspc_flop
xr4  a4_late clk_rt_a word3  vdd vss tspc_flop
xr5  a5_late clk_rt_a word4  vdd vss tspc_flop
xr6  a6_late clk_rt_a word5  vdd vss tspc_flop
xr7  a7_late clk_rt_a word6  vdd vss tspc_flop
xr8  a8_late clk_rt_a word7  vdd vss tspc_flop

xb9  s9  clk_rt_b word8  vdd vss tspc_flop
xb10 s10 clk_rt_b word9  vdd vss tspc_flop
xb11 s11 clk_rt_b word10 vdd vss tspc_flop
xb12 s12 clk_rt_b word11 vdd vss tspc_flop
xb13 s13 clk_rt_b word12 vdd vss tspc_flop
xb14 s14 clk_rt_b word13 vdd vss tspc_flop
xb15 s15 clk_rt_b word14 vdd vss tspc_flop
xb16 s16 clk_rt_b word15 vdd vss tspc_flop
.ends sampler
