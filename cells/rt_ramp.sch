v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
rt_ramp.sch       clk_rt ramp stage under vbn
==============================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPW l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {precharge, unstarved and the size of a cell's, so the c8 taps see a cell input} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {switch, as in the delay cell} 180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNS l=0.5u w=2u ng=1 m=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {starving nmos, two replica units: the ramp follows the chain over the corners} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPO l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {timed rising edge; its gate is most of the ramp load} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {resets the output while the clock is low} 900 50 0 0 0.2 0.2 {}
