v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
dll_pfd.sch     TSPC phase-frequency detector with start enable
========================================================================} -600 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -250 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -210 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 -170 0 0 {name=p3 lab=rst}
C {opin.sym} -600 -130 0 0 {name=p4 lab=up}
C {opin.sym} -600 -90 0 0 {name=p5 lab=dn}
C {iopin.sym} -600 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -10 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPREF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input buffer: one small gate on the chain tap} -50 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNREF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {n half of the inverter} 190 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPREF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives two side cells} 430 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNREF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {n half of the inverter} 670 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPFB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=fb}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {same buffer as ref so the edges stay matched} 910 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNFB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {n half of the inverter} 1150 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPFB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 1460 30 0 0 {name=l27 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {drives the up side cell} 1390 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNFB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {n half of the inverter} 1630 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MPAE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 20 310 0 0 {name=l35 sig_type=std_logic lab=E_xa}
C {lab_pin.sym} 20 280 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {enable: armed after rst falls, set by the next ref edge} -50 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 280 0 0 {name=MPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 250 0 0 {name=l37 sig_type=std_logic lab=E_xa}
C {lab_pin.sym} 220 280 0 0 {name=l38 sig_type=std_logic lab=rst}
C {lab_pin.sym} 260 310 0 0 {name=l39 sig_type=std_logic lab=E_arm}
C {lab_pin.sym} 260 280 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {arm only while reset is low} 190 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 280 0 0 {name=MNRE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l41 sig_type=std_logic lab=E_arm}
C {lab_pin.sym} 460 280 0 0 {name=l42 sig_type=std_logic lab=rst}
C {lab_pin.sym} 500 310 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=l44 sig_type=std_logic lab=vss}
T {disarm on reset} 430 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=MPFE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 280 0 0 {name=l46 sig_type=std_logic lab=E_arm}
C {lab_pin.sym} 740 310 0 0 {name=l47 sig_type=std_logic lab=E_fire}
C {lab_pin.sym} 740 280 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {holds the output low once disarmed} 670 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 280 0 0 {name=MNCE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l49 sig_type=std_logic lab=E_fire}
C {lab_pin.sym} 940 280 0 0 {name=l50 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 980 310 0 0 {name=l51 sig_type=std_logic lab=E_xf}
C {lab_pin.sym} 980 280 0 0 {name=l52 sig_type=std_logic lab=vss}
T {fire on the clock edge, stacked pair} 910 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 280 0 0 {name=MNAE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 0 {name=l53 sig_type=std_logic lab=E_xf}
C {lab_pin.sym} 1180 280 0 0 {name=l54 sig_type=std_logic lab=E_arm}
C {lab_pin.sym} 1220 310 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 280 0 0 {name=l56 sig_type=std_logic lab=vss}
T {fire only when armed} 1150 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 280 0 0 {name=MPOE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 280 0 0 {name=l58 sig_type=std_logic lab=E_fire}
C {lab_pin.sym} 1460 310 0 0 {name=l59 sig_type=std_logic lab=en}
C {lab_pin.sym} 1460 280 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {output: drives one pump switch inverter} 1390 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 280 0 0 {name=MNOE l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 250 0 0 {name=l61 sig_type=std_logic lab=en}
C {lab_pin.sym} 1660 280 0 0 {name=l62 sig_type=std_logic lab=E_fire}
C {lab_pin.sym} 1700 310 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 280 0 0 {name=l64 sig_type=std_logic lab=vss}
T {n half of the inverter} 1630 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPAU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l66 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 20 590 0 0 {name=l67 sig_type=std_logic lab=U_xa}
C {lab_pin.sym} 20 560 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {up side: set by fb, cleared with dn} -50 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 560 0 0 {name=MPRU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 530 0 0 {name=l69 sig_type=std_logic lab=U_xa}
C {lab_pin.sym} 220 560 0 0 {name=l70 sig_type=std_logic lab=clr}
C {lab_pin.sym} 260 590 0 0 {name=l71 sig_type=std_logic lab=U_arm}
C {lab_pin.sym} 260 560 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {arm only while reset is low} 190 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 560 0 0 {name=MNRU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 530 0 0 {name=l73 sig_type=std_logic lab=U_arm}
C {lab_pin.sym} 460 560 0 0 {name=l74 sig_type=std_logic lab=clr}
C {lab_pin.sym} 500 590 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 560 0 0 {name=l76 sig_type=std_logic lab=vss}
T {disarm on reset} 430 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 560 0 0 {name=MPFU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 530 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 560 0 0 {name=l78 sig_type=std_logic lab=U_arm}
C {lab_pin.sym} 740 590 0 0 {name=l79 sig_type=std_logic lab=U_fire}
C {lab_pin.sym} 740 560 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {holds the output low once disarmed} 670 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 560 0 0 {name=MNCU l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 0 {name=l81 sig_type=std_logic lab=U_fire}
C {lab_pin.sym} 940 560 0 0 {name=l82 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 980 590 0 0 {name=l83 sig_type=std_logic lab=U_xf}
C {lab_pin.sym} 980 560 0 0 {name=l84 sig_type=std_logic lab=vss}
T {fire on the clock edge, stacked pair} 910 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MNAU l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l85 sig_type=std_logic lab=U_xf}
C {lab_pin.sym} 1180 560 0 0 {name=l86 sig_type=std_logic lab=U_arm}
C {lab_pin.sym} 1220 590 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 560 0 0 {name=l88 sig_type=std_logic lab=vss}
T {fire only when armed} 1150 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 560 0 0 {name=MPOU l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 530 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 560 0 0 {name=l90 sig_type=std_logic lab=U_fire}
C {lab_pin.sym} 1460 590 0 0 {name=l91 sig_type=std_logic lab=up}
C {lab_pin.sym} 1460 560 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {output: drives one pump switch inverter} 1390 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 560 0 0 {name=MNOU l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 530 0 0 {name=l93 sig_type=std_logic lab=up}
C {lab_pin.sym} 1660 560 0 0 {name=l94 sig_type=std_logic lab=U_fire}
C {lab_pin.sym} 1700 590 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 560 0 0 {name=l96 sig_type=std_logic lab=vss}
T {n half of the inverter} 1630 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPAD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l98 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 20 870 0 0 {name=l99 sig_type=std_logic lab=D_xa}
C {lab_pin.sym} 20 840 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {dn side: set by ref, cleared with up} -50 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 840 0 0 {name=MPRD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 810 0 0 {name=l101 sig_type=std_logic lab=D_xa}
C {lab_pin.sym} 220 840 0 0 {name=l102 sig_type=std_logic lab=clr}
C {lab_pin.sym} 260 870 0 0 {name=l103 sig_type=std_logic lab=D_arm}
C {lab_pin.sym} 260 840 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {arm only while reset is low} 190 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 840 0 0 {name=MNRD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 810 0 0 {name=l105 sig_type=std_logic lab=D_arm}
C {lab_pin.sym} 460 840 0 0 {name=l106 sig_type=std_logic lab=clr}
C {lab_pin.sym} 500 870 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 840 0 0 {name=l108 sig_type=std_logic lab=vss}
T {disarm on reset} 430 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 840 0 0 {name=MPFD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 840 0 0 {name=l110 sig_type=std_logic lab=D_arm}
C {lab_pin.sym} 740 870 0 0 {name=l111 sig_type=std_logic lab=D_fire}
C {lab_pin.sym} 740 840 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {holds the output low once disarmed} 670 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 840 0 0 {name=MNCD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l113 sig_type=std_logic lab=D_fire}
C {lab_pin.sym} 940 840 0 0 {name=l114 sig_type=std_logic lab=ref_i}
C {lab_pin.sym} 980 870 0 0 {name=l115 sig_type=std_logic lab=D_xf}
C {lab_pin.sym} 980 840 0 0 {name=l116 sig_type=std_logic lab=vss}
T {fire on the clock edge, stacked pair} 910 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MNAD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l117 sig_type=std_logic lab=D_xf}
C {lab_pin.sym} 1180 840 0 0 {name=l118 sig_type=std_logic lab=D_arm}
C {lab_pin.sym} 1220 870 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 840 0 0 {name=l120 sig_type=std_logic lab=vss}
T {fire only when armed} 1150 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 840 0 0 {name=MPOD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 840 0 0 {name=l122 sig_type=std_logic lab=D_fire}
C {lab_pin.sym} 1460 870 0 0 {name=l123 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1460 840 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {output: drives one pump switch inverter} 1390 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 840 0 0 {name=MNOD l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l125 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1660 840 0 0 {name=l126 sig_type=std_logic lab=D_fire}
C {lab_pin.sym} 1700 870 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 840 0 0 {name=l128 sig_type=std_logic lab=vss}
T {n half of the inverter} 1630 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l130 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 1150 0 0 {name=l131 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 20 1120 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {both set: nand of up and dn} -50 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1120 0 0 {name=MPB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1090 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1120 0 0 {name=l134 sig_type=std_logic lab=dn}
C {lab_pin.sym} 260 1150 0 0 {name=l135 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 260 1120 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {nand pull-up} 190 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1120 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1090 0 0 {name=l137 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 460 1120 0 0 {name=l138 sig_type=std_logic lab=up}
C {lab_pin.sym} 500 1150 0 0 {name=l139 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 500 1120 0 0 {name=l140 sig_type=std_logic lab=vss}
T {nand stack} 430 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 0 {name=l141 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 700 1120 0 0 {name=l142 sig_type=std_logic lab=dn}
C {lab_pin.sym} 740 1150 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1120 0 0 {name=l144 sig_type=std_logic lab=vss}
T {nand stack} 670 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1120 0 0 {name=MPC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1090 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1120 0 0 {name=l146 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 980 1150 0 0 {name=l147 sig_type=std_logic lab=clr}
C {lab_pin.sym} 980 1120 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {clear while both are set or en is low} 910 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1120 0 0 {name=MPC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1120 0 0 {name=l150 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1150 0 0 {name=l151 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1220 1120 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {nand pull-up; the two nands set the reset pulse, about 200 ps} 1150 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1120 0 0 {name=MNC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1090 0 0 {name=l153 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1420 1120 0 0 {name=l154 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1460 1150 0 0 {name=l155 sig_type=std_logic lab=xc1}
C {lab_pin.sym} 1460 1120 0 0 {name=l156 sig_type=std_logic lab=vss}
T {nand stack} 1390 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1120 0 0 {name=MNC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 0 {name=l157 sig_type=std_logic lab=xc1}
C {lab_pin.sym} 1660 1120 0 0 {name=l158 sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 1150 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1120 0 0 {name=l160 sig_type=std_logic lab=vss}
T {nand stack} 1630 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MPFBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1360 0 0 {name=l162 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 20 1390 0 0 {name=l163 sig_type=std_logic lab=fb_dum}
C {lab_pin.sym} 20 1360 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {copy of the enable cell's ref_i gates, so fb_i carries the load of ref_i} -50 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1360 0 0 {name=MNFBD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1330 0 0 {name=l165 sig_type=std_logic lab=fb_dum}
C {lab_pin.sym} 220 1360 0 0 {name=l166 sig_type=std_logic lab=fb_i}
C {lab_pin.sym} 260 1390 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1360 0 0 {name=l168 sig_type=std_logic lab=vss}
T {n half of the copy} 190 1420 0 0 0.15 0.15 {}
