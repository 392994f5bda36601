v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
rt_buf.sch      retiming clock buffer matched to the flop
========================================================================} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -250 0 0 {name=p1 lab=in}
C {opin.sym} -600 -210 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -170 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -130 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input: 1.5 um of gate on the clock cell mid tap} -50 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {n half of the inverter} 190 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives 24 flop clocks and clk_div, fanout about 6} 430 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {n half of the inverter} 670 60 0 0 0.15 0.15 {}
