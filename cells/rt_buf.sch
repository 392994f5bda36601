v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
rt_buf.sch        retiming clock buffer and clk_rt wire
==============================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {3 um of gate on the clock cell mid tap} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=m1}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=m1}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=m2}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {strong pull-up, the rising clk_rt edge} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=m2}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=m1}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=m2}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=m3}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {strong pull-down, the rising clk_rt edge} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP4 l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1460 30 0 0 {name=l27 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {24 flop clocks (about 0.4 pF), clk_div, wire} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN4 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 0 300 0 0 {name=CWN m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 270 0 0 {name=l1001 sig_type=std_logic lab=drive}
C {lab_pin.sym} 0 330 0 0 {name=l1002 sig_type=std_logic lab=vss}
T {clk_rt wire: 200 um Metal4 spine, 24 stubs, half} -60 350 0 0 0.2 0.2 {}
C {res.sym} 240 300 0 0 {name=RW value=32 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 240 270 0 0 {name=l2001 sig_type=std_logic lab=drive}
C {lab_pin.sym} 240 330 0 0 {name=l2002 sig_type=std_logic lab=out}
T {Metal4 from the middle to the mean flop, 50 um} 180 350 0 0 0.2 0.2 {}
C {capa.sym} 480 300 0 0 {name=CWF m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 270 0 0 {name=l1003 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 330 0 0 {name=l1004 sig_type=std_logic lab=vss}
T {clk_rt wire, the half at the flops} 420 350 0 0 0.2 0.2 {}
