v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
dll_bias.sch      replica bias of the delay cells
==============================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vctl}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=ibias}
C {opin.sym} -400 -120 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 -80 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p7 lab=vss_sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN0 l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ibias diode, four units of 5 uA in strong inversion} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN1 l=4u w=2u ng=1 m=39 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 -100 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 -70 0 0 {name=l7 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {start current, 39 units less the drop on R1, which puts four extracted windows at 1.44 T at tt} 140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP1 l=2u w=2u ng=1 m=30 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 -70 0 0 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pmos diode of the start current} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP2 l=2u w=2u ng=1 m=120 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -70 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {start current into the vbn replica, four times the start mirror for the four-unit replica} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNX l=0.5u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 -100 0 0 {name=l18 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 820 -70 0 0 {name=l19 sig_type=std_logic lab=sr}
C {lab_pin.sym} 820 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {vctl steers the subtraction through RX, four units to keep the replica ratio} 740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNL l=4u w=2u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l21 sig_type=std_logic lab=sx}
C {lab_pin.sym} 980 -100 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 -70 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {subtraction cap, 12 units for each replica unit, sets the slow end} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNBW l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=vss}
T {copy of the cell switch, always on, one for each replica unit} -60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNB l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l29 sig_type=std_logic lab=rb}
C {lab_pin.sym} 180 160 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 190 0 0 {name=l31 sig_type=std_logic lab=vss_sense}
C {lab_pin.sym} 220 160 0 0 {name=l32 sig_type=std_logic lab=vss}
T {replica: four units of the starving nmos, so vbn sits near 760 ohm at tt and data activity moves it a quarter as far as with one. Eight units gave only 4.5 ps less wander for 320 uA more. Its source is vss_sense, the chain ground, so vbn is held against the source of every starving device} 140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 160 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l36 sig_type=std_logic lab=vss}
T {copies one unit of the replica current to vbp} 340 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MPB l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 160 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 190 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 160 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {pmos diode of vbp, for the levels that still route it} 540 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R1
w=2u
l=6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 470 0 0 {name=l41 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 530 0 0 {name=l42 sig_type=std_logic lab=vss}
T {about 0.8 kohm under MN1: the start current rises with temperature and offsets the slower cells at ss} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RX
w=0.5u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=4}
C {lab_pin.sym} 200 470 0 0 {name=l43 sig_type=std_logic lab=sr}
C {lab_pin.sym} 200 530 0 0 {name=l44 sig_type=std_logic lab=sx}
T {about 5 kohm a unit, four in parallel: the subtraction follows vctl nearly linearly and the lock vctl stays near mid-supply} 140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 530 0 0 {name=l46 sig_type=std_logic lab=vss_sense}
T {0.6 pF on vbn beside about 2.5 pF of cell gates takes the fast kicks. 2.4 pF gave more wander, because the activity step then settles over more periods. Returned to vss_sense like the window capacitors} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 530 0 0 {name=l48 sig_type=std_logic lab=vbp}
T {0.15 pF on vbp} 540 550 0 0 0.2 0.2 {}
