* ==============================================================================
* ormatch_rx.spice          pad-to-word receiver
* ==============================================================================

.subckt ormatch_rx padp padn clk_ref iref
+ ctle_code0 ctle_code1 ctle_code2
+ phase_code0 phase_code1 phase_code2 phase_code3 phase_code4 phase_code5
+ dll_rst
+ word0 word1 word2 word3 word4 word5 word6 word7
+ word8 word9 word10 word11 word12 word13 word14 word15
+ clk_rt clk_word dll_lock vdd vss

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xpadp padp inp vdd vss rx_pad
xpadn padn inn vdd vss rx_pad
xterm inp inn vcm vdd vss rx_term
xctle inp inn ctle_p ctle_n ctle_code0 ctle_code1 ctle_code2 vbn vdd vss ctle
xlim  ctle_p ctle_n data_p data_n vbn vdd vss limiter

* ------------------------------------------------------------------------------
* Bias and clock path
* ------------------------------------------------------------------------------
xbias iref vbn idac idll icp vdd vss bias_gen
xclk  clk_ref clk_p clk_n vdd vss clkbuf
xdac  phase_code0 phase_code1 phase_code2 phase_code3 phase_code4 phase_code5
+     idac ictl vdd vss phase_dac
xvdl  clk_p clk_n c0_p c0_n ictl vdd vss phase_delay

* ------------------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------------------
xsmp data_p data_n c0_p c0_n idll icp dll_rst vctl
+    word0 word1 word2 word3 word4 word5 word6 word7
+    word8 word9 word10 word11 word12 word13 word14 word15
+    clk_rt clk_word dll_lock vdd vss sampler
.ends ormatch_rx
