v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
tspc_flop.sch     TSPC D flip-flop, rising edge
==============================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -120 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input stack, wide so x rises as fast as it falls} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 -100 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -70 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 -100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {clock-low pass, as wide as MP1} 140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN3 l=0.6u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 420 -70 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {long pull-down: 0.24 um2 gives about 8 mV of threshold sigma, and W/L below 1 keeps x from falling early on a rising D} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 -70 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {precharge of y, small to keep y light} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 780 -100 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 -70 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {evaluate, sized against the x load} 740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN6 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 980 -100 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 -70 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wide foot so y commits early on a slow clock edge} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MP7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {output stage pull-up} -60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MN8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l29 sig_type=std_logic lab=z}
C {lab_pin.sym} 180 160 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 190 0 0 {name=l31 sig_type=std_logic lab=c}
C {lab_pin.sym} 220 160 0 0 {name=l32 sig_type=std_logic lab=vss}
T {output stage clocked} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MN9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=c}
C {lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=vss}
T {output stage pull-down} 340 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MP10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 160 0 0 {name=l38 sig_type=std_logic lab=z}
C {lab_pin.sym} 620 190 0 0 {name=l39 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 160 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {q buffer, retimer D and 5 fF} 540 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MN11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 160 0 0 {name=l42 sig_type=std_logic lab=z}
C {lab_pin.sym} 820 190 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l44 sig_type=std_logic lab=vss}
T {q buffer, wide for the falling q} 740 210 0 0 0.2 0.2 {}
