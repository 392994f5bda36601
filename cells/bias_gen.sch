v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
bias_gen.sch      reference mirrors and tail bias
==============================================================================} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -200 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 -160 0 0 {name=p3 lab=idac}
C {opin.sym} -400 -120 0 0 {name=p4 lab=idll}
C {opin.sym} -400 -80 0 0 {name=p5 lab=icp}
C {iopin.sym} -400 -40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MR l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -160 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode for 20 uA from iref,
long L for 0.6 % sigma} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -160 0 0 {name=MC l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -190 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 230 -160 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 270 -130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -160 0 0 {name=l8 sig_type=std_logic lab=vss}
T {copy of the reference into MP0} 190 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=MP0 l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 -160 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 -190 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -160 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS diode, 20 uA, 0.69 V at ss} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -160 0 0 {name=MP1 l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -130 0 0 {name=l13 sig_type=std_logic lab=idac}
C {lab_pin.sym} 730 -160 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 770 -190 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 -160 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {20 uA to phase_dac} 690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=MP2 l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 sig_type=std_logic lab=idll}
C {lab_pin.sym} -20 40 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 10 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 40 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {20 uA to dll_bias} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 40 0 0 {name=MP3 l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l21 sig_type=std_logic lab=icp}
C {lab_pin.sym} 230 40 0 0 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 270 10 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 40 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {20 uA to dll_cp} 190 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 40 0 0 {name=MP4 l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 40 0 0 {name=l26 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 10 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 40 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {20 uA into the vbn replica} 440 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 40 0 0 {name=MU l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 10 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 730 40 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 770 70 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 40 0 0 {name=l32 sig_type=std_logic lab=vss}
T {bias unit: 20 uA at vbn, apart from
the reference; tails are multiples of it} 690 90 0 0 0.2 0.2 {}
