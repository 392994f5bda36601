v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
dll_lock.sch    DLL lock and harmonic detector
========================================================================} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -250 0 0 {name=p1 lab=c0}
C {ipin.sym} -600 -210 0 0 {name=p2 lab=c4}
C {ipin.sym} -600 -170 0 0 {name=p3 lab=c16}
C {opin.sym} -600 -130 0 0 {name=p4 lab=lock}
C {iopin.sym} -600 -90 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPBA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=BA_1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input buffer: one small gate on the tap} -50 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNBA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=BA_1}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=c0}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {n half of the inverter} 190 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPBA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=BA_1}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=c0_i}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {inverter of a chain, sized with the first} 430 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNBA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=c0_i}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=BA_1}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {n half of the inverter} 670 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPBB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=c16}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=BB_1}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {input buffer: one small gate on the tap} 910 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNBB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=BB_1}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=c16}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {n half of the inverter} 1150 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPBB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=BB_1}
C {lab_pin.sym} 1460 30 0 0 {name=l27 sig_type=std_logic lab=c16_i}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {inverter of a chain, sized with the first} 1390 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNBB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=c16_i}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=BB_1}
C {lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {n half of the inverter} 1630 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MPBC1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 310 0 0 {name=l35 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 20 280 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {c0 inverted: rises half a period after c0} -50 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 280 0 0 {name=MNBC1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 0 {name=l37 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 220 280 0 0 {name=l38 sig_type=std_logic lab=c0}
C {lab_pin.sym} 260 310 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 280 0 0 {name=l40 sig_type=std_logic lab=vss}
T {n half of the inverter} 190 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 280 0 0 {name=MPBD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 280 0 0 {name=l42 sig_type=std_logic lab=c4}
C {lab_pin.sym} 500 310 0 0 {name=l43 sig_type=std_logic lab=BD_1}
C {lab_pin.sym} 500 280 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {input buffer: one small gate on the tap} 430 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 280 0 0 {name=MNBD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=l45 sig_type=std_logic lab=BD_1}
C {lab_pin.sym} 700 280 0 0 {name=l46 sig_type=std_logic lab=c4}
C {lab_pin.sym} 740 310 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 280 0 0 {name=l48 sig_type=std_logic lab=vss}
T {n half of the inverter} 670 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 280 0 0 {name=MPBD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 280 0 0 {name=l50 sig_type=std_logic lab=BD_1}
C {lab_pin.sym} 980 310 0 0 {name=l51 sig_type=std_logic lab=c4_i}
C {lab_pin.sym} 980 280 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {inverter of a chain, sized with the first} 910 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 280 0 0 {name=MNBD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 0 {name=l53 sig_type=std_logic lab=c4_i}
C {lab_pin.sym} 1180 280 0 0 {name=l54 sig_type=std_logic lab=BD_1}
C {lab_pin.sym} 1220 310 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 280 0 0 {name=l56 sig_type=std_logic lab=vss}
T {n half of the inverter} 1150 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 280 0 0 {name=MPBE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 280 0 0 {name=l58 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1460 310 0 0 {name=l59 sig_type=std_logic lab=BE_1}
C {lab_pin.sym} 1460 280 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {clock of the output register} 1390 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 280 0 0 {name=MNBE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 250 0 0 {name=l61 sig_type=std_logic lab=BE_1}
C {lab_pin.sym} 1660 280 0 0 {name=l62 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1700 310 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 280 0 0 {name=l64 sig_type=std_logic lab=vss}
T {n half of the inverter} 1630 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPBE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l66 sig_type=std_logic lab=BE_1}
C {lab_pin.sym} 20 590 0 0 {name=l67 sig_type=std_logic lab=c0_r}
C {lab_pin.sym} 20 560 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {inverter of a chain, sized with the first} -50 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 560 0 0 {name=MNBE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 530 0 0 {name=l69 sig_type=std_logic lab=c0_r}
C {lab_pin.sym} 220 560 0 0 {name=l70 sig_type=std_logic lab=BE_1}
C {lab_pin.sym} 260 590 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 560 0 0 {name=l72 sig_type=std_logic lab=vss}
T {n half of the inverter} 190 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 560 0 0 {name=MPDDC01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 530 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 560 0 0 {name=l74 sig_type=std_logic lab=c0_i}
C {lab_pin.sym} 500 590 0 0 {name=l75 sig_type=std_logic lab=DDC0_1}
C {lab_pin.sym} 500 560 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {d path, c0} 430 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 0 {name=MNDDC01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 530 0 0 {name=l77 sig_type=std_logic lab=DDC0_1}
C {lab_pin.sym} 700 560 0 0 {name=l78 sig_type=std_logic lab=c0_i}
C {lab_pin.sym} 740 590 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 560 0 0 {name=l80 sig_type=std_logic lab=vss}
T {n half of the inverter} 670 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 560 0 0 {name=MPDDC02 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 560 0 0 {name=l82 sig_type=std_logic lab=DDC0_1}
C {lab_pin.sym} 980 590 0 0 {name=l83 sig_type=std_logic lab=c0_d}
C {lab_pin.sym} 980 560 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {inverter of a chain, sized with the first} 910 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MNDDC02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l85 sig_type=std_logic lab=c0_d}
C {lab_pin.sym} 1180 560 0 0 {name=l86 sig_type=std_logic lab=DDC0_1}
C {lab_pin.sym} 1220 590 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 560 0 0 {name=l88 sig_type=std_logic lab=vss}
T {n half of the inverter} 1150 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 560 0 0 {name=MPDCC01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 530 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 560 0 0 {name=l90 sig_type=std_logic lab=c0_i}
C {lab_pin.sym} 1460 590 0 0 {name=l91 sig_type=std_logic lab=DCC0_1}
C {lab_pin.sym} 1460 560 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {clock path, c0} 1390 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 560 0 0 {name=MNDCC01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 530 0 0 {name=l93 sig_type=std_logic lab=DCC0_1}
C {lab_pin.sym} 1660 560 0 0 {name=l94 sig_type=std_logic lab=c0_i}
C {lab_pin.sym} 1700 590 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 560 0 0 {name=l96 sig_type=std_logic lab=vss}
T {n half of the inverter} 1630 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPDCC02 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l98 sig_type=std_logic lab=DCC0_1}
C {lab_pin.sym} 20 870 0 0 {name=l99 sig_type=std_logic lab=c0_c}
C {lab_pin.sym} 20 840 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {inverter of a chain, sized with the first} -50 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 840 0 0 {name=MNDCC02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 810 0 0 {name=l101 sig_type=std_logic lab=c0_c}
C {lab_pin.sym} 220 840 0 0 {name=l102 sig_type=std_logic lab=DCC0_1}
C {lab_pin.sym} 260 870 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 840 0 0 {name=l104 sig_type=std_logic lab=vss}
T {n half of the inverter} 190 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 840 0 0 {name=MPDDC161 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 810 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 840 0 0 {name=l106 sig_type=std_logic lab=c16_i}
C {lab_pin.sym} 500 870 0 0 {name=l107 sig_type=std_logic lab=DDC16_1}
C {lab_pin.sym} 500 840 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {d path, c16} 430 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 840 0 0 {name=MNDDC161 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l109 sig_type=std_logic lab=DDC16_1}
C {lab_pin.sym} 700 840 0 0 {name=l110 sig_type=std_logic lab=c16_i}
C {lab_pin.sym} 740 870 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 840 0 0 {name=l112 sig_type=std_logic lab=vss}
T {n half of the inverter} 670 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 840 0 0 {name=MPDDC162 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 840 0 0 {name=l114 sig_type=std_logic lab=DDC16_1}
C {lab_pin.sym} 980 870 0 0 {name=l115 sig_type=std_logic lab=c16_d}
C {lab_pin.sym} 980 840 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {inverter of a chain, sized with the first} 910 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MNDDC162 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l117 sig_type=std_logic lab=c16_d}
C {lab_pin.sym} 1180 840 0 0 {name=l118 sig_type=std_logic lab=DDC16_1}
C {lab_pin.sym} 1220 870 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 840 0 0 {name=l120 sig_type=std_logic lab=vss}
T {n half of the inverter} 1150 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 840 0 0 {name=MPDCC161 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 840 0 0 {name=l122 sig_type=std_logic lab=c16_i}
C {lab_pin.sym} 1460 870 0 0 {name=l123 sig_type=std_logic lab=DCC16_1}
C {lab_pin.sym} 1460 840 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {clock path, c16} 1390 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 840 0 0 {name=MNDCC161 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l125 sig_type=std_logic lab=DCC16_1}
C {lab_pin.sym} 1660 840 0 0 {name=l126 sig_type=std_logic lab=c16_i}
C {lab_pin.sym} 1700 870 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 840 0 0 {name=l128 sig_type=std_logic lab=vss}
T {n half of the inverter} 1630 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPDCC162 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l130 sig_type=std_logic lab=DCC16_1}
C {lab_pin.sym} 20 1150 0 0 {name=l131 sig_type=std_logic lab=c16_c}
C {lab_pin.sym} 20 1120 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {inverter of a chain, sized with the first} -50 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1120 0 0 {name=MNDCC162 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1090 0 0 {name=l133 sig_type=std_logic lab=c16_c}
C {lab_pin.sym} 220 1120 0 0 {name=l134 sig_type=std_logic lab=DCC16_1}
C {lab_pin.sym} 260 1150 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1120 0 0 {name=l136 sig_type=std_logic lab=vss}
T {n half of the inverter} 190 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1120 0 0 {name=MPDH1 l=0.37u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1090 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1120 0 0 {name=l138 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 500 1150 0 0 {name=l139 sig_type=std_logic lab=DH_1}
C {lab_pin.sym} 500 1120 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {half-period window, c0 side} 430 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=MNDH1 l=0.37u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 0 {name=l141 sig_type=std_logic lab=DH_1}
C {lab_pin.sym} 700 1120 0 0 {name=l142 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 740 1150 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1120 0 0 {name=l144 sig_type=std_logic lab=vss}
T {n half of the inverter} 670 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1120 0 0 {name=MPDH2 l=0.37u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1090 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1120 0 0 {name=l146 sig_type=std_logic lab=DH_1}
C {lab_pin.sym} 980 1150 0 0 {name=l147 sig_type=std_logic lab=c0_bw}
C {lab_pin.sym} 980 1120 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {inverter of a chain, sized with the first} 910 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=MNDH2 l=0.37u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 0 {name=l149 sig_type=std_logic lab=c0_bw}
C {lab_pin.sym} 1180 1120 0 0 {name=l150 sig_type=std_logic lab=DH_1}
C {lab_pin.sym} 1220 1150 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1120 0 0 {name=l152 sig_type=std_logic lab=vss}
T {n half of the inverter} 1150 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1120 0 0 {name=MPDK1 l=0.22u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1090 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1120 0 0 {name=l154 sig_type=std_logic lab=c4_i}
C {lab_pin.sym} 1460 1150 0 0 {name=l155 sig_type=std_logic lab=DK_1}
C {lab_pin.sym} 1460 1120 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {half-period window, c4 side} 1390 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1120 0 0 {name=MNDK1 l=0.22u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 0 {name=l157 sig_type=std_logic lab=DK_1}
C {lab_pin.sym} 1660 1120 0 0 {name=l158 sig_type=std_logic lab=c4_i}
C {lab_pin.sym} 1700 1150 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1120 0 0 {name=l160 sig_type=std_logic lab=vss}
T {n half of the inverter} 1630 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPDK2 l=0.22u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l162 sig_type=std_logic lab=DK_1}
C {lab_pin.sym} 20 1430 0 0 {name=l163 sig_type=std_logic lab=c4_w}
C {lab_pin.sym} 20 1400 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {inverter of a chain, sized with the first} -50 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1400 0 0 {name=MNDK2 l=0.22u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=l165 sig_type=std_logic lab=c4_w}
C {lab_pin.sym} 220 1400 0 0 {name=l166 sig_type=std_logic lab=DK_1}
C {lab_pin.sym} 260 1430 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1400 0 0 {name=l168 sig_type=std_logic lab=vss}
T {n half of the inverter} 190 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1400 0 0 {name=MP1F1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1400 0 0 {name=l170 sig_type=std_logic lab=c16_d}
C {lab_pin.sym} 500 1430 0 0 {name=l171 sig_type=std_logic lab=F1_x1}
C {lab_pin.sym} 500 1400 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {c16 rose before c0 plus the window} 430 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MP2F1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l173 sig_type=std_logic lab=F1_x1}
C {lab_pin.sym} 700 1400 0 0 {name=l174 sig_type=std_logic lab=c0_c}
C {lab_pin.sym} 740 1430 0 0 {name=l175 sig_type=std_logic lab=F1_n1}
C {lab_pin.sym} 740 1400 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {p latch clock} 670 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MN1F1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l177 sig_type=std_logic lab=F1_n1}
C {lab_pin.sym} 940 1400 0 0 {name=l178 sig_type=std_logic lab=c16_d}
C {lab_pin.sym} 980 1430 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1400 0 0 {name=l180 sig_type=std_logic lab=vss}
T {p latch pull-down} 910 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MP3F1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l182 sig_type=std_logic lab=c0_c}
C {lab_pin.sym} 1220 1430 0 0 {name=l183 sig_type=std_logic lab=F1_n2}
C {lab_pin.sym} 1220 1400 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {precharge} 1150 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=MN2F1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l185 sig_type=std_logic lab=F1_n2}
C {lab_pin.sym} 1420 1400 0 0 {name=l186 sig_type=std_logic lab=F1_n1}
C {lab_pin.sym} 1460 1430 0 0 {name=l187 sig_type=std_logic lab=F1_x2}
C {lab_pin.sym} 1460 1400 0 0 {name=l188 sig_type=std_logic lab=vss}
T {evaluate, stacked pair} 1390 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1400 0 0 {name=MN3F1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l189 sig_type=std_logic lab=F1_x2}
C {lab_pin.sym} 1660 1400 0 0 {name=l190 sig_type=std_logic lab=c0_c}
C {lab_pin.sym} 1700 1430 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1400 0 0 {name=l192 sig_type=std_logic lab=vss}
T {evaluate clock} 1630 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MP4F1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=l194 sig_type=std_logic lab=F1_n2}
C {lab_pin.sym} 20 1710 0 0 {name=l195 sig_type=std_logic lab=F1_qb}
C {lab_pin.sym} 20 1680 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {n latch pull-up} -50 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1680 0 0 {name=MN4F1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1650 0 0 {name=l197 sig_type=std_logic lab=F1_qb}
C {lab_pin.sym} 220 1680 0 0 {name=l198 sig_type=std_logic lab=F1_n2}
C {lab_pin.sym} 260 1710 0 0 {name=l199 sig_type=std_logic lab=F1_x3}
C {lab_pin.sym} 260 1680 0 0 {name=l200 sig_type=std_logic lab=vss}
T {n latch, stacked pair} 190 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1680 0 0 {name=MN5F1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1650 0 0 {name=l201 sig_type=std_logic lab=F1_x3}
C {lab_pin.sym} 460 1680 0 0 {name=l202 sig_type=std_logic lab=c0_c}
C {lab_pin.sym} 500 1710 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1680 0 0 {name=l204 sig_type=std_logic lab=vss}
T {n latch clock} 430 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1680 0 0 {name=MPQF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1680 0 0 {name=l206 sig_type=std_logic lab=F1_qb}
C {lab_pin.sym} 740 1710 0 0 {name=l207 sig_type=std_logic lab=not_late}
C {lab_pin.sym} 740 1680 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {output inverter, same size as the flop} 670 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1680 0 0 {name=MNQF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 0 {name=l209 sig_type=std_logic lab=not_late}
C {lab_pin.sym} 940 1680 0 0 {name=l210 sig_type=std_logic lab=F1_qb}
C {lab_pin.sym} 980 1710 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1680 0 0 {name=l212 sig_type=std_logic lab=vss}
T {n half of the inverter} 910 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1680 0 0 {name=MP1F2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1680 0 0 {name=l214 sig_type=std_logic lab=c0_d}
C {lab_pin.sym} 1220 1710 0 0 {name=l215 sig_type=std_logic lab=F2_x1}
C {lab_pin.sym} 1220 1680 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {c0 rose before c16 plus the window} 1150 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1680 0 0 {name=MP2F2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1650 0 0 {name=l217 sig_type=std_logic lab=F2_x1}
C {lab_pin.sym} 1420 1680 0 0 {name=l218 sig_type=std_logic lab=c16_c}
C {lab_pin.sym} 1460 1710 0 0 {name=l219 sig_type=std_logic lab=F2_n1}
C {lab_pin.sym} 1460 1680 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {p latch clock} 1390 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1680 0 0 {name=MN1F2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1650 0 0 {name=l221 sig_type=std_logic lab=F2_n1}
C {lab_pin.sym} 1660 1680 0 0 {name=l222 sig_type=std_logic lab=c0_d}
C {lab_pin.sym} 1700 1710 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1680 0 0 {name=l224 sig_type=std_logic lab=vss}
T {p latch pull-down} 1630 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1960 0 0 {name=MP3F2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1960 0 0 {name=l226 sig_type=std_logic lab=c16_c}
C {lab_pin.sym} 20 1990 0 0 {name=l227 sig_type=std_logic lab=F2_n2}
C {lab_pin.sym} 20 1960 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {precharge} -50 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1960 0 0 {name=MN2F2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1930 0 0 {name=l229 sig_type=std_logic lab=F2_n2}
C {lab_pin.sym} 220 1960 0 0 {name=l230 sig_type=std_logic lab=F2_n1}
C {lab_pin.sym} 260 1990 0 0 {name=l231 sig_type=std_logic lab=F2_x2}
C {lab_pin.sym} 260 1960 0 0 {name=l232 sig_type=std_logic lab=vss}
T {evaluate, stacked pair} 190 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1960 0 0 {name=MN3F2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1930 0 0 {name=l233 sig_type=std_logic lab=F2_x2}
C {lab_pin.sym} 460 1960 0 0 {name=l234 sig_type=std_logic lab=c16_c}
C {lab_pin.sym} 500 1990 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1960 0 0 {name=l236 sig_type=std_logic lab=vss}
T {evaluate clock} 430 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1960 0 0 {name=MP4F2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1930 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1960 0 0 {name=l238 sig_type=std_logic lab=F2_n2}
C {lab_pin.sym} 740 1990 0 0 {name=l239 sig_type=std_logic lab=F2_qb}
C {lab_pin.sym} 740 1960 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {n latch pull-up} 670 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1960 0 0 {name=MN4F2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1930 0 0 {name=l241 sig_type=std_logic lab=F2_qb}
C {lab_pin.sym} 940 1960 0 0 {name=l242 sig_type=std_logic lab=F2_n2}
C {lab_pin.sym} 980 1990 0 0 {name=l243 sig_type=std_logic lab=F2_x3}
C {lab_pin.sym} 980 1960 0 0 {name=l244 sig_type=std_logic lab=vss}
T {n latch, stacked pair} 910 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1960 0 0 {name=MN5F2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1930 0 0 {name=l245 sig_type=std_logic lab=F2_x3}
C {lab_pin.sym} 1180 1960 0 0 {name=l246 sig_type=std_logic lab=c16_c}
C {lab_pin.sym} 1220 1990 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1960 0 0 {name=l248 sig_type=std_logic lab=vss}
T {n latch clock} 1150 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1960 0 0 {name=MPQF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1930 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1960 0 0 {name=l250 sig_type=std_logic lab=F2_qb}
C {lab_pin.sym} 1460 1990 0 0 {name=l251 sig_type=std_logic lab=not_early}
C {lab_pin.sym} 1460 1960 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {output inverter, same size as the flop} 1390 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1960 0 0 {name=MNQF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1930 0 0 {name=l253 sig_type=std_logic lab=not_early}
C {lab_pin.sym} 1660 1960 0 0 {name=l254 sig_type=std_logic lab=F2_qb}
C {lab_pin.sym} 1700 1990 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1960 0 0 {name=l256 sig_type=std_logic lab=vss}
T {n half of the inverter} 1630 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MP1F3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l258 sig_type=std_logic lab=c4_i}
C {lab_pin.sym} 20 2270 0 0 {name=l259 sig_type=std_logic lab=F3_x1}
C {lab_pin.sym} 20 2240 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {c4 rose before the c0 fall plus the window} -50 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2240 0 0 {name=MP2F3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2210 0 0 {name=l261 sig_type=std_logic lab=F3_x1}
C {lab_pin.sym} 220 2240 0 0 {name=l262 sig_type=std_logic lab=c0_bw}
C {lab_pin.sym} 260 2270 0 0 {name=l263 sig_type=std_logic lab=F3_n1}
C {lab_pin.sym} 260 2240 0 0 {name=l264 sig_type=std_logic lab=vdd}
T {p latch clock} 190 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2240 0 0 {name=MN1F3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2210 0 0 {name=l265 sig_type=std_logic lab=F3_n1}
C {lab_pin.sym} 460 2240 0 0 {name=l266 sig_type=std_logic lab=c4_i}
C {lab_pin.sym} 500 2270 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2240 0 0 {name=l268 sig_type=std_logic lab=vss}
T {p latch pull-down} 430 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2240 0 0 {name=MP3F3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2210 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 2240 0 0 {name=l270 sig_type=std_logic lab=c0_bw}
C {lab_pin.sym} 740 2270 0 0 {name=l271 sig_type=std_logic lab=F3_n2}
C {lab_pin.sym} 740 2240 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {precharge} 670 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2240 0 0 {name=MN2F3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2210 0 0 {name=l273 sig_type=std_logic lab=F3_n2}
C {lab_pin.sym} 940 2240 0 0 {name=l274 sig_type=std_logic lab=F3_n1}
C {lab_pin.sym} 980 2270 0 0 {name=l275 sig_type=std_logic lab=F3_x2}
C {lab_pin.sym} 980 2240 0 0 {name=l276 sig_type=std_logic lab=vss}
T {evaluate, stacked pair} 910 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2240 0 0 {name=MN3F3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2210 0 0 {name=l277 sig_type=std_logic lab=F3_x2}
C {lab_pin.sym} 1180 2240 0 0 {name=l278 sig_type=std_logic lab=c0_bw}
C {lab_pin.sym} 1220 2270 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2240 0 0 {name=l280 sig_type=std_logic lab=vss}
T {evaluate clock} 1150 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2240 0 0 {name=MP4F3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2210 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2240 0 0 {name=l282 sig_type=std_logic lab=F3_n2}
C {lab_pin.sym} 1460 2270 0 0 {name=l283 sig_type=std_logic lab=F3_qb}
C {lab_pin.sym} 1460 2240 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {n latch pull-up} 1390 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2240 0 0 {name=MN4F3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2210 0 0 {name=l285 sig_type=std_logic lab=F3_qb}
C {lab_pin.sym} 1660 2240 0 0 {name=l286 sig_type=std_logic lab=F3_n2}
C {lab_pin.sym} 1700 2270 0 0 {name=l287 sig_type=std_logic lab=F3_x3}
C {lab_pin.sym} 1700 2240 0 0 {name=l288 sig_type=std_logic lab=vss}
T {n latch, stacked pair} 1630 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=MN5F3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 0 {name=l289 sig_type=std_logic lab=F3_x3}
C {lab_pin.sym} -20 2520 0 0 {name=l290 sig_type=std_logic lab=c0_bw}
C {lab_pin.sym} 20 2550 0 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2520 0 0 {name=l292 sig_type=std_logic lab=vss}
T {n latch clock} -50 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2520 0 0 {name=MPQF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2490 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2520 0 0 {name=l294 sig_type=std_logic lab=F3_qb}
C {lab_pin.sym} 260 2550 0 0 {name=l295 sig_type=std_logic lab=c4_before}
C {lab_pin.sym} 260 2520 0 0 {name=l296 sig_type=std_logic lab=vdd}
T {output inverter, same size as the flop} 190 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2520 0 0 {name=MNQF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2490 0 0 {name=l297 sig_type=std_logic lab=c4_before}
C {lab_pin.sym} 460 2520 0 0 {name=l298 sig_type=std_logic lab=F3_qb}
C {lab_pin.sym} 500 2550 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2520 0 0 {name=l300 sig_type=std_logic lab=vss}
T {n half of the inverter} 430 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2520 0 0 {name=MP1F4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2490 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 2520 0 0 {name=l302 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 740 2550 0 0 {name=l303 sig_type=std_logic lab=F4_x1}
C {lab_pin.sym} 740 2520 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {c0 fell before c4 plus the window} 670 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2520 0 0 {name=MP2F4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2490 0 0 {name=l305 sig_type=std_logic lab=F4_x1}
C {lab_pin.sym} 940 2520 0 0 {name=l306 sig_type=std_logic lab=c4_w}
C {lab_pin.sym} 980 2550 0 0 {name=l307 sig_type=std_logic lab=F4_n1}
C {lab_pin.sym} 980 2520 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {p latch clock} 910 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2520 0 0 {name=MN1F4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2490 0 0 {name=l309 sig_type=std_logic lab=F4_n1}
C {lab_pin.sym} 1180 2520 0 0 {name=l310 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 1220 2550 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2520 0 0 {name=l312 sig_type=std_logic lab=vss}
T {p latch pull-down} 1150 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2520 0 0 {name=MP3F4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2490 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2520 0 0 {name=l314 sig_type=std_logic lab=c4_w}
C {lab_pin.sym} 1460 2550 0 0 {name=l315 sig_type=std_logic lab=F4_n2}
C {lab_pin.sym} 1460 2520 0 0 {name=l316 sig_type=std_logic lab=vdd}
T {precharge} 1390 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2520 0 0 {name=MN2F4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2490 0 0 {name=l317 sig_type=std_logic lab=F4_n2}
C {lab_pin.sym} 1660 2520 0 0 {name=l318 sig_type=std_logic lab=F4_n1}
C {lab_pin.sym} 1700 2550 0 0 {name=l319 sig_type=std_logic lab=F4_x2}
C {lab_pin.sym} 1700 2520 0 0 {name=l320 sig_type=std_logic lab=vss}
T {evaluate, stacked pair} 1630 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MN3F4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l321 sig_type=std_logic lab=F4_x2}
C {lab_pin.sym} -20 2800 0 0 {name=l322 sig_type=std_logic lab=c4_w}
C {lab_pin.sym} 20 2830 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l324 sig_type=std_logic lab=vss}
T {evaluate clock} -50 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2800 0 0 {name=MP4F4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2770 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2800 0 0 {name=l326 sig_type=std_logic lab=F4_n2}
C {lab_pin.sym} 260 2830 0 0 {name=l327 sig_type=std_logic lab=F4_qb}
C {lab_pin.sym} 260 2800 0 0 {name=l328 sig_type=std_logic lab=vdd}
T {n latch pull-up} 190 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2800 0 0 {name=MN4F4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2770 0 0 {name=l329 sig_type=std_logic lab=F4_qb}
C {lab_pin.sym} 460 2800 0 0 {name=l330 sig_type=std_logic lab=F4_n2}
C {lab_pin.sym} 500 2830 0 0 {name=l331 sig_type=std_logic lab=F4_x3}
C {lab_pin.sym} 500 2800 0 0 {name=l332 sig_type=std_logic lab=vss}
T {n latch, stacked pair} 430 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2800 0 0 {name=MN5F4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2770 0 0 {name=l333 sig_type=std_logic lab=F4_x3}
C {lab_pin.sym} 700 2800 0 0 {name=l334 sig_type=std_logic lab=c4_w}
C {lab_pin.sym} 740 2830 0 0 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2800 0 0 {name=l336 sig_type=std_logic lab=vss}
T {n latch clock} 670 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2800 0 0 {name=MPQF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2770 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2800 0 0 {name=l338 sig_type=std_logic lab=F4_qb}
C {lab_pin.sym} 980 2830 0 0 {name=l339 sig_type=std_logic lab=c4_after}
C {lab_pin.sym} 980 2800 0 0 {name=l340 sig_type=std_logic lab=vdd}
T {output inverter, same size as the flop} 910 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MNQF4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l341 sig_type=std_logic lab=c4_after}
C {lab_pin.sym} 1180 2800 0 0 {name=l342 sig_type=std_logic lab=F4_qb}
C {lab_pin.sym} 1220 2830 0 0 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2800 0 0 {name=l344 sig_type=std_logic lab=vss}
T {n half of the inverter} 1150 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2800 0 0 {name=MPG1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2770 0 0 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2800 0 0 {name=l346 sig_type=std_logic lab=not_late}
C {lab_pin.sym} 1460 2830 0 0 {name=l347 sig_type=std_logic lab=near_b}
C {lab_pin.sym} 1460 2800 0 0 {name=l348 sig_type=std_logic lab=vdd}
T {c16 within the window} 1390 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2800 0 0 {name=MPG1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2770 0 0 {name=l349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2800 0 0 {name=l350 sig_type=std_logic lab=not_early}
C {lab_pin.sym} 1700 2830 0 0 {name=l351 sig_type=std_logic lab=near_b}
C {lab_pin.sym} 1700 2800 0 0 {name=l352 sig_type=std_logic lab=vdd}
T {nand pull-up} 1630 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3080 0 0 {name=MNG1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3050 0 0 {name=l353 sig_type=std_logic lab=near_b}
C {lab_pin.sym} -20 3080 0 0 {name=l354 sig_type=std_logic lab=not_late}
C {lab_pin.sym} 20 3110 0 0 {name=l355 sig_type=std_logic lab=xg1}
C {lab_pin.sym} 20 3080 0 0 {name=l356 sig_type=std_logic lab=vss}
T {nand stack} -50 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3080 0 0 {name=MNG1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 3050 0 0 {name=l357 sig_type=std_logic lab=xg1}
C {lab_pin.sym} 220 3080 0 0 {name=l358 sig_type=std_logic lab=not_early}
C {lab_pin.sym} 260 3110 0 0 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 3080 0 0 {name=l360 sig_type=std_logic lab=vss}
T {nand stack} 190 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3080 0 0 {name=MPG2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3050 0 0 {name=l361 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 3080 0 0 {name=l362 sig_type=std_logic lab=c4_before}
C {lab_pin.sym} 500 3110 0 0 {name=l363 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 500 3080 0 0 {name=l364 sig_type=std_logic lab=vdd}
T {c4 half a period after c0} 430 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3080 0 0 {name=MPG2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3050 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 3080 0 0 {name=l366 sig_type=std_logic lab=c4_after}
C {lab_pin.sym} 740 3110 0 0 {name=l367 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 740 3080 0 0 {name=l368 sig_type=std_logic lab=vdd}
T {nand pull-up} 670 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3080 0 0 {name=MNG2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3050 0 0 {name=l369 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 940 3080 0 0 {name=l370 sig_type=std_logic lab=c4_before}
C {lab_pin.sym} 980 3110 0 0 {name=l371 sig_type=std_logic lab=xg2}
C {lab_pin.sym} 980 3080 0 0 {name=l372 sig_type=std_logic lab=vss}
T {nand stack} 910 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3080 0 0 {name=MNG2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3050 0 0 {name=l373 sig_type=std_logic lab=xg2}
C {lab_pin.sym} 1180 3080 0 0 {name=l374 sig_type=std_logic lab=c4_after}
C {lab_pin.sym} 1220 3110 0 0 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3080 0 0 {name=l376 sig_type=std_logic lab=vss}
T {nand stack} 1150 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3080 0 0 {name=MPG31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3050 0 0 {name=l377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3080 0 0 {name=l378 sig_type=std_logic lab=near_b}
C {lab_pin.sym} 1460 3110 0 0 {name=l379 sig_type=std_logic lab=xg3}
C {lab_pin.sym} 1460 3080 0 0 {name=l380 sig_type=std_logic lab=vdd}
T {both windows met} 1390 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3080 0 0 {name=MPG32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3050 0 0 {name=l381 sig_type=std_logic lab=xg3}
C {lab_pin.sym} 1660 3080 0 0 {name=l382 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1700 3110 0 0 {name=l383 sig_type=std_logic lab=raw}
C {lab_pin.sym} 1700 3080 0 0 {name=l384 sig_type=std_logic lab=vdd}
T {nor stack} 1630 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=MNG31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l385 sig_type=std_logic lab=raw}
C {lab_pin.sym} -20 3360 0 0 {name=l386 sig_type=std_logic lab=near_b}
C {lab_pin.sym} 20 3390 0 0 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3360 0 0 {name=l388 sig_type=std_logic lab=vss}
T {nor pull-down} -50 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3360 0 0 {name=MNG32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 3330 0 0 {name=l389 sig_type=std_logic lab=raw}
C {lab_pin.sym} 220 3360 0 0 {name=l390 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 260 3390 0 0 {name=l391 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 3360 0 0 {name=l392 sig_type=std_logic lab=vss}
T {nor pull-down} 190 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3360 0 0 {name=MP1F5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3330 0 0 {name=l393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 3360 0 0 {name=l394 sig_type=std_logic lab=raw}
C {lab_pin.sym} 500 3390 0 0 {name=l395 sig_type=std_logic lab=F5_x1}
C {lab_pin.sym} 500 3360 0 0 {name=l396 sig_type=std_logic lab=vdd}
T {registered on c0, after the c16 samples settle} 430 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3360 0 0 {name=MP2F5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3330 0 0 {name=l397 sig_type=std_logic lab=F5_x1}
C {lab_pin.sym} 700 3360 0 0 {name=l398 sig_type=std_logic lab=c0_r}
C {lab_pin.sym} 740 3390 0 0 {name=l399 sig_type=std_logic lab=F5_n1}
C {lab_pin.sym} 740 3360 0 0 {name=l400 sig_type=std_logic lab=vdd}
T {p latch clock} 670 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3360 0 0 {name=MN1F5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3330 0 0 {name=l401 sig_type=std_logic lab=F5_n1}
C {lab_pin.sym} 940 3360 0 0 {name=l402 sig_type=std_logic lab=raw}
C {lab_pin.sym} 980 3390 0 0 {name=l403 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 3360 0 0 {name=l404 sig_type=std_logic lab=vss}
T {p latch pull-down} 910 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3360 0 0 {name=MP3F5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3330 0 0 {name=l405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 3360 0 0 {name=l406 sig_type=std_logic lab=c0_r}
C {lab_pin.sym} 1220 3390 0 0 {name=l407 sig_type=std_logic lab=F5_n2}
C {lab_pin.sym} 1220 3360 0 0 {name=l408 sig_type=std_logic lab=vdd}
T {precharge} 1150 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3360 0 0 {name=MN2F5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3330 0 0 {name=l409 sig_type=std_logic lab=F5_n2}
C {lab_pin.sym} 1420 3360 0 0 {name=l410 sig_type=std_logic lab=F5_n1}
C {lab_pin.sym} 1460 3390 0 0 {name=l411 sig_type=std_logic lab=F5_x2}
C {lab_pin.sym} 1460 3360 0 0 {name=l412 sig_type=std_logic lab=vss}
T {evaluate, stacked pair} 1390 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3360 0 0 {name=MN3F5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3330 0 0 {name=l413 sig_type=std_logic lab=F5_x2}
C {lab_pin.sym} 1660 3360 0 0 {name=l414 sig_type=std_logic lab=c0_r}
C {lab_pin.sym} 1700 3390 0 0 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3360 0 0 {name=l416 sig_type=std_logic lab=vss}
T {evaluate clock} 1630 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=MP4F5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3640 0 0 {name=l418 sig_type=std_logic lab=F5_n2}
C {lab_pin.sym} 20 3670 0 0 {name=l419 sig_type=std_logic lab=F5_qb}
C {lab_pin.sym} 20 3640 0 0 {name=l420 sig_type=std_logic lab=vdd}
T {n latch pull-up} -50 3700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3640 0 0 {name=MN4F5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 3610 0 0 {name=l421 sig_type=std_logic lab=F5_qb}
C {lab_pin.sym} 220 3640 0 0 {name=l422 sig_type=std_logic lab=F5_n2}
C {lab_pin.sym} 260 3670 0 0 {name=l423 sig_type=std_logic lab=F5_x3}
C {lab_pin.sym} 260 3640 0 0 {name=l424 sig_type=std_logic lab=vss}
T {n latch, stacked pair} 190 3700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3640 0 0 {name=MN5F5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3610 0 0 {name=l425 sig_type=std_logic lab=F5_x3}
C {lab_pin.sym} 460 3640 0 0 {name=l426 sig_type=std_logic lab=c0_r}
C {lab_pin.sym} 500 3670 0 0 {name=l427 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 3640 0 0 {name=l428 sig_type=std_logic lab=vss}
T {n latch clock} 430 3700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3640 0 0 {name=MPQF5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3610 0 0 {name=l429 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 3640 0 0 {name=l430 sig_type=std_logic lab=F5_qb}
C {lab_pin.sym} 740 3670 0 0 {name=l431 sig_type=std_logic lab=lock}
C {lab_pin.sym} 740 3640 0 0 {name=l432 sig_type=std_logic lab=vdd}
T {output inverter, same size as the flop} 670 3700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3640 0 0 {name=MNQF5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3610 0 0 {name=l433 sig_type=std_logic lab=lock}
C {lab_pin.sym} 940 3640 0 0 {name=l434 sig_type=std_logic lab=F5_qb}
C {lab_pin.sym} 980 3670 0 0 {name=l435 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 3640 0 0 {name=l436 sig_type=std_logic lab=vss}
T {n half of the inverter} 910 3700 0 0 0.15 0.15 {}
