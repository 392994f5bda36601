v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
clk_div.sch     TSPC divide-by-two for the word clock
========================================================================} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -250 0 0 {name=p1 lab=clk}
C {opin.sym} -600 -210 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -170 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -130 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1T l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=T_x1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {toggle flop: stage node fed back as d} -50 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP2T l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=T_x1}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=T_n1}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {p latch clock} 190 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN1T l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=T_n1}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {p latch pull-down} 430 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP3T l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=T_n2}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {precharge} 670 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN2T l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=T_n2}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=T_n1}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=T_x2}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {evaluate, stacked pair} 910 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3T l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=T_x2}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {evaluate clock} 1150 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP4T l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=T_n2}
C {lab_pin.sym} 1460 30 0 0 {name=l27 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {n latch pull-up} 1390 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN4T l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=T_n2}
C {lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=T_x3}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {n latch, stacked pair} 1630 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MN5T l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l33 sig_type=std_logic lab=T_x3}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 310 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l36 sig_type=std_logic lab=vss}
T {n latch clock} -50 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 280 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 280 0 0 {name=l38 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 260 310 0 0 {name=l39 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 260 280 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {output buffer} 190 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 280 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l41 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 460 280 0 0 {name=l42 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 500 310 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=l44 sig_type=std_logic lab=vss}
T {n half of the inverter} 430 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 280 0 0 {name=l46 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 740 310 0 0 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 280 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {20 fF of clk_word} 670 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 280 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 940 280 0 0 {name=l50 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 980 310 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 280 0 0 {name=l52 sig_type=std_logic lab=vss}
T {n half of the inverter} 910 340 0 0 0.15 0.15 {}
