v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================} -400 -360 0 0 0.30 0.30 {}
T {phase_delay.sch   current-starved variable clock delay} -400 -330 0 0 0.30 0.30 {}
T {======================================================================} -400 -300 0 0 0.30 0.30 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=ictl}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
T {Bias} 0 80 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=0.5u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {ictl diode: 8 starve units, each unit gets 1/8 of the DAC} 50 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M2 l=0.5u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l6 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 420 230 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {vbn feed: 8 units, as strong as the ictl diode} 450 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M3 l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 400 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {vbn diode: 8 starve units, low impedance against edge kicks} 450 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C4 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 230 0 0 {name=l14 sig_type=std_logic lab=ictl}
T {ictl decoupling: 2 pF, holds the starve gates through the edges} 850 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C5 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 430 0 0 {name=l16 sig_type=std_logic lab=vss}
T {vbn decoupling: 2 pF, holds the starve gates through the edges} 850 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {inn dummy: the gate load that inp sees} 1250 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {inn dummy: the gate load that inp sees} 1250 390 0 0 0.15 0.15 {}
T {Ramp units} 0 680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M8 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l26 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 20 830 0 0 {name=l27 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 800 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {starve: 1/8 of the DAC current} 50 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l30 sig_type=std_logic lab=r1}
C {lab_pin.sym} 420 830 0 0 {name=l31 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 800 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {bypass: finishes the ramp once the restore flips} 450 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l33 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 900 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 930 0 0 {name=l35 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 900 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {switch: small, keeps the ramp node light} 50 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l37 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 1000 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 1030 0 0 {name=l39 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1000 0 0 {name=l40 sig_type=std_logic lab=vss}
T {switch: small, keeps the ramp node light} 50 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l41 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 1100 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1130 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {starve: copy of the vbn diode} 50 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l45 sig_type=std_logic lab=b1}
C {lab_pin.sym} 380 1100 0 0 {name=l46 sig_type=std_logic lab=r1}
C {lab_pin.sym} 420 1130 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {bypass: finishes the ramp once the restore flips} 450 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l52 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 930 0 0 {name=l53 sig_type=std_logic lab=r1}
C {lab_pin.sym} 820 900 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {restore: sharp edge from the ramp} 850 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l55 sig_type=std_logic lab=r1}
C {lab_pin.sym} 780 1000 0 0 {name=l56 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 1030 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l58 sig_type=std_logic lab=vss}
T {restore: sharp edge from the ramp} 850 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l60 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1220 930 0 0 {name=l61 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1220 900 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {second inversion: next ramp starts on the other edge} 1250 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l63 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1180 1000 0 0 {name=l64 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1220 1030 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l66 sig_type=std_logic lab=vss}
T {second inversion: next ramp starts on the other edge} 1250 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M19 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l68 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 1620 830 0 0 {name=l69 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1620 800 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {starve: 1/8 of the DAC current} 1650 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l72 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2020 830 0 0 {name=l73 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2020 800 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {bypass: finishes the ramp once the restore flips} 2050 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l75 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1580 900 0 0 {name=l76 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1620 930 0 0 {name=l77 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1620 900 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {switch: small, keeps the ramp node light} 1650 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l79 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 1000 0 0 {name=l80 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1620 1030 0 0 {name=l81 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1620 1000 0 0 {name=l82 sig_type=std_logic lab=vss}
T {switch: small, keeps the ramp node light} 1650 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=M23 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l83 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1580 1100 0 0 {name=l84 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 1130 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l86 sig_type=std_logic lab=vss}
T {starve: copy of the vbn diode} 1650 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l87 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1980 1100 0 0 {name=l88 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2020 1130 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1100 0 0 {name=l90 sig_type=std_logic lab=vss}
T {bypass: finishes the ramp once the restore flips} 2050 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 900 0 0 {name=l94 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2420 930 0 0 {name=l95 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2420 900 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {restore: sharp edge from the ramp} 2450 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l97 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2380 1000 0 0 {name=l98 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2420 1030 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1000 0 0 {name=l100 sig_type=std_logic lab=vss}
T {restore: sharp edge from the ramp} 2450 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 900 0 0 {name=l102 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2820 930 0 0 {name=l103 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2820 900 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {second inversion: next ramp starts on the other edge} 2850 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l105 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2780 1000 0 0 {name=l106 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2820 1030 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1000 0 0 {name=l108 sig_type=std_logic lab=vss}
T {second inversion: next ramp starts on the other edge} 2850 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=M30 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 800 0 0 {name=l110 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 3220 830 0 0 {name=l111 sig_type=std_logic lab=t3}
C {lab_pin.sym} 3220 800 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {starve: 1/8 of the DAC current} 3250 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 800 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 800 0 0 {name=l114 sig_type=std_logic lab=r3}
C {lab_pin.sym} 3620 830 0 0 {name=l115 sig_type=std_logic lab=t3}
C {lab_pin.sym} 3620 800 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {bypass: finishes the ramp once the restore flips} 3650 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 900 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 0 {name=l117 sig_type=std_logic lab=t3}
C {lab_pin.sym} 3180 900 0 0 {name=l118 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3220 930 0 0 {name=l119 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3220 900 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {switch: small, keeps the ramp node light} 3250 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 0 {name=l121 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3180 1000 0 0 {name=l122 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3220 1030 0 0 {name=l123 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3220 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {switch: small, keeps the ramp node light} 3250 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1100 0 0 {name=M34 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 0 {name=l125 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3180 1100 0 0 {name=l126 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3220 1130 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1100 0 0 {name=l128 sig_type=std_logic lab=vss}
T {starve: copy of the vbn diode} 3250 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1100 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1070 0 0 {name=l129 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3580 1100 0 0 {name=l130 sig_type=std_logic lab=r3}
C {lab_pin.sym} 3620 1130 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1100 0 0 {name=l132 sig_type=std_logic lab=vss}
T {bypass: finishes the ramp once the restore flips} 3650 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 900 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 870 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 900 0 0 {name=l136 sig_type=std_logic lab=s3}
C {lab_pin.sym} 4020 930 0 0 {name=l137 sig_type=std_logic lab=r3}
C {lab_pin.sym} 4020 900 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {restore: sharp edge from the ramp} 4050 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 970 0 0 {name=l139 sig_type=std_logic lab=r3}
C {lab_pin.sym} 3980 1000 0 0 {name=l140 sig_type=std_logic lab=s3}
C {lab_pin.sym} 4020 1030 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 1000 0 0 {name=l142 sig_type=std_logic lab=vss}
T {restore: sharp edge from the ramp} 4050 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 900 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 870 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 900 0 0 {name=l144 sig_type=std_logic lab=r3}
C {lab_pin.sym} 4420 930 0 0 {name=l145 sig_type=std_logic lab=a3}
C {lab_pin.sym} 4420 900 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {second inversion: next ramp starts on the other edge} 4450 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1000 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 970 0 0 {name=l147 sig_type=std_logic lab=a3}
C {lab_pin.sym} 4380 1000 0 0 {name=l148 sig_type=std_logic lab=r3}
C {lab_pin.sym} 4420 1030 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 1000 0 0 {name=l150 sig_type=std_logic lab=vss}
T {second inversion: next ramp starts on the other edge} 4450 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 800 0 0 {name=M41 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 770 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 800 0 0 {name=l152 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 4820 830 0 0 {name=l153 sig_type=std_logic lab=t4}
C {lab_pin.sym} 4820 800 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {starve: 1/8 of the DAC current} 4850 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 800 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 770 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5180 800 0 0 {name=l156 sig_type=std_logic lab=r4}
C {lab_pin.sym} 5220 830 0 0 {name=l157 sig_type=std_logic lab=t4}
C {lab_pin.sym} 5220 800 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {bypass: finishes the ramp once the restore flips} 5250 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 900 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 870 0 0 {name=l159 sig_type=std_logic lab=t4}
C {lab_pin.sym} 4780 900 0 0 {name=l160 sig_type=std_logic lab=a3}
C {lab_pin.sym} 4820 930 0 0 {name=l161 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4820 900 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {switch: small, keeps the ramp node light} 4850 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1000 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 970 0 0 {name=l163 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4780 1000 0 0 {name=l164 sig_type=std_logic lab=a3}
C {lab_pin.sym} 4820 1030 0 0 {name=l165 sig_type=std_logic lab=b4}
C {lab_pin.sym} 4820 1000 0 0 {name=l166 sig_type=std_logic lab=vss}
T {switch: small, keeps the ramp node light} 4850 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1100 0 0 {name=M45 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1070 0 0 {name=l167 sig_type=std_logic lab=b4}
C {lab_pin.sym} 4780 1100 0 0 {name=l168 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4820 1130 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 1100 0 0 {name=l170 sig_type=std_logic lab=vss}
T {starve: copy of the vbn diode} 4850 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1100 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1070 0 0 {name=l171 sig_type=std_logic lab=b4}
C {lab_pin.sym} 5180 1100 0 0 {name=l172 sig_type=std_logic lab=r4}
C {lab_pin.sym} 5220 1130 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 1100 0 0 {name=l174 sig_type=std_logic lab=vss}
T {bypass: finishes the ramp once the restore flips} 5250 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 900 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 870 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5580 900 0 0 {name=l178 sig_type=std_logic lab=s4}
C {lab_pin.sym} 5620 930 0 0 {name=l179 sig_type=std_logic lab=r4}
C {lab_pin.sym} 5620 900 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {restore: sharp edge from the ramp} 5650 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1000 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 970 0 0 {name=l181 sig_type=std_logic lab=r4}
C {lab_pin.sym} 5580 1000 0 0 {name=l182 sig_type=std_logic lab=s4}
C {lab_pin.sym} 5620 1030 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 1000 0 0 {name=l184 sig_type=std_logic lab=vss}
T {restore: sharp edge from the ramp} 5650 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 900 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 870 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 900 0 0 {name=l186 sig_type=std_logic lab=r4}
C {lab_pin.sym} 6020 930 0 0 {name=l187 sig_type=std_logic lab=a4}
C {lab_pin.sym} 6020 900 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {second inversion: next ramp starts on the other edge} 6050 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1000 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 970 0 0 {name=l189 sig_type=std_logic lab=a4}
C {lab_pin.sym} 5980 1000 0 0 {name=l190 sig_type=std_logic lab=r4}
C {lab_pin.sym} 6020 1030 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6020 1000 0 0 {name=l192 sig_type=std_logic lab=vss}
T {second inversion: next ramp starts on the other edge} 6050 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 800 0 0 {name=M52 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 770 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6380 800 0 0 {name=l194 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 6420 830 0 0 {name=l195 sig_type=std_logic lab=t5}
C {lab_pin.sym} 6420 800 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {starve: 1/8 of the DAC current} 6450 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 800 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 770 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6780 800 0 0 {name=l198 sig_type=std_logic lab=r5}
C {lab_pin.sym} 6820 830 0 0 {name=l199 sig_type=std_logic lab=t5}
C {lab_pin.sym} 6820 800 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {bypass: finishes the ramp once the restore flips} 6850 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 900 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 870 0 0 {name=l201 sig_type=std_logic lab=t5}
C {lab_pin.sym} 6380 900 0 0 {name=l202 sig_type=std_logic lab=a4}
C {lab_pin.sym} 6420 930 0 0 {name=l203 sig_type=std_logic lab=s5}
C {lab_pin.sym} 6420 900 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {switch: small, keeps the ramp node light} 6450 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 1000 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 970 0 0 {name=l205 sig_type=std_logic lab=s5}
C {lab_pin.sym} 6380 1000 0 0 {name=l206 sig_type=std_logic lab=a4}
C {lab_pin.sym} 6420 1030 0 0 {name=l207 sig_type=std_logic lab=b5}
C {lab_pin.sym} 6420 1000 0 0 {name=l208 sig_type=std_logic lab=vss}
T {switch: small, keeps the ramp node light} 6450 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 1100 0 0 {name=M56 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 1070 0 0 {name=l209 sig_type=std_logic lab=b5}
C {lab_pin.sym} 6380 1100 0 0 {name=l210 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 6420 1130 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 1100 0 0 {name=l212 sig_type=std_logic lab=vss}
T {starve: copy of the vbn diode} 6450 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 1100 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 1070 0 0 {name=l213 sig_type=std_logic lab=b5}
C {lab_pin.sym} 6780 1100 0 0 {name=l214 sig_type=std_logic lab=r5}
C {lab_pin.sym} 6820 1130 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6820 1100 0 0 {name=l216 sig_type=std_logic lab=vss}
T {bypass: finishes the ramp once the restore flips} 6850 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 900 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 870 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7180 900 0 0 {name=l220 sig_type=std_logic lab=s5}
C {lab_pin.sym} 7220 930 0 0 {name=l221 sig_type=std_logic lab=r5}
C {lab_pin.sym} 7220 900 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {restore: sharp edge from the ramp} 7250 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1000 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 970 0 0 {name=l223 sig_type=std_logic lab=r5}
C {lab_pin.sym} 7180 1000 0 0 {name=l224 sig_type=std_logic lab=s5}
C {lab_pin.sym} 7220 1030 0 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 1000 0 0 {name=l226 sig_type=std_logic lab=vss}
T {restore: sharp edge from the ramp} 7250 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 900 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 870 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7580 900 0 0 {name=l228 sig_type=std_logic lab=r5}
C {lab_pin.sym} 7620 930 0 0 {name=l229 sig_type=std_logic lab=a5}
C {lab_pin.sym} 7620 900 0 0 {name=l230 sig_type=std_logic lab=vdd}
T {second inversion: next ramp starts on the other edge} 7650 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 1000 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 970 0 0 {name=l231 sig_type=std_logic lab=a5}
C {lab_pin.sym} 7580 1000 0 0 {name=l232 sig_type=std_logic lab=r5}
C {lab_pin.sym} 7620 1030 0 0 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7620 1000 0 0 {name=l234 sig_type=std_logic lab=vss}
T {second inversion: next ramp starts on the other edge} 7650 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 800 0 0 {name=M63 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 770 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7980 800 0 0 {name=l236 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 8020 830 0 0 {name=l237 sig_type=std_logic lab=t6}
C {lab_pin.sym} 8020 800 0 0 {name=l238 sig_type=std_logic lab=vdd}
T {starve: 1/8 of the DAC current} 8050 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 800 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 770 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8380 800 0 0 {name=l240 sig_type=std_logic lab=r6}
C {lab_pin.sym} 8420 830 0 0 {name=l241 sig_type=std_logic lab=t6}
C {lab_pin.sym} 8420 800 0 0 {name=l242 sig_type=std_logic lab=vdd}
T {bypass: finishes the ramp once the restore flips} 8450 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 900 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 870 0 0 {name=l243 sig_type=std_logic lab=t6}
C {lab_pin.sym} 7980 900 0 0 {name=l244 sig_type=std_logic lab=a5}
C {lab_pin.sym} 8020 930 0 0 {name=l245 sig_type=std_logic lab=s6}
C {lab_pin.sym} 8020 900 0 0 {name=l246 sig_type=std_logic lab=vdd}
T {switch: small, keeps the ramp node light} 8050 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 1000 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 970 0 0 {name=l247 sig_type=std_logic lab=s6}
C {lab_pin.sym} 7980 1000 0 0 {name=l248 sig_type=std_logic lab=a5}
C {lab_pin.sym} 8020 1030 0 0 {name=l249 sig_type=std_logic lab=b6}
C {lab_pin.sym} 8020 1000 0 0 {name=l250 sig_type=std_logic lab=vss}
T {switch: small, keeps the ramp node light} 8050 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 1100 0 0 {name=M67 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 1070 0 0 {name=l251 sig_type=std_logic lab=b6}
C {lab_pin.sym} 7980 1100 0 0 {name=l252 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 8020 1130 0 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8020 1100 0 0 {name=l254 sig_type=std_logic lab=vss}
T {starve: copy of the vbn diode} 8050 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1100 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 1070 0 0 {name=l255 sig_type=std_logic lab=b6}
C {lab_pin.sym} 8380 1100 0 0 {name=l256 sig_type=std_logic lab=r6}
C {lab_pin.sym} 8420 1130 0 0 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8420 1100 0 0 {name=l258 sig_type=std_logic lab=vss}
T {bypass: finishes the ramp once the restore flips} 8450 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8800 900 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8820 870 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8780 900 0 0 {name=l262 sig_type=std_logic lab=s6}
C {lab_pin.sym} 8820 930 0 0 {name=l263 sig_type=std_logic lab=r6}
C {lab_pin.sym} 8820 900 0 0 {name=l264 sig_type=std_logic lab=vdd}
T {restore: sharp edge from the ramp} 8850 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 1000 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8820 970 0 0 {name=l265 sig_type=std_logic lab=r6}
C {lab_pin.sym} 8780 1000 0 0 {name=l266 sig_type=std_logic lab=s6}
C {lab_pin.sym} 8820 1030 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8820 1000 0 0 {name=l268 sig_type=std_logic lab=vss}
T {restore: sharp edge from the ramp} 8850 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9200 900 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9220 870 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9180 900 0 0 {name=l270 sig_type=std_logic lab=r6}
C {lab_pin.sym} 9220 930 0 0 {name=l271 sig_type=std_logic lab=a6}
C {lab_pin.sym} 9220 900 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {second inversion: next ramp starts on the other edge} 9250 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9200 1000 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9220 970 0 0 {name=l273 sig_type=std_logic lab=a6}
C {lab_pin.sym} 9180 1000 0 0 {name=l274 sig_type=std_logic lab=r6}
C {lab_pin.sym} 9220 1030 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9220 1000 0 0 {name=l276 sig_type=std_logic lab=vss}
T {second inversion: next ramp starts on the other edge} 9250 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 800 0 0 {name=M74 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 770 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9580 800 0 0 {name=l278 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 9620 830 0 0 {name=l279 sig_type=std_logic lab=t7}
C {lab_pin.sym} 9620 800 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {starve: 1/8 of the DAC current} 9650 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10000 800 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 770 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9980 800 0 0 {name=l282 sig_type=std_logic lab=r7}
C {lab_pin.sym} 10020 830 0 0 {name=l283 sig_type=std_logic lab=t7}
C {lab_pin.sym} 10020 800 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {bypass: finishes the ramp once the restore flips} 10050 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 900 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9620 870 0 0 {name=l285 sig_type=std_logic lab=t7}
C {lab_pin.sym} 9580 900 0 0 {name=l286 sig_type=std_logic lab=a6}
C {lab_pin.sym} 9620 930 0 0 {name=l287 sig_type=std_logic lab=s7}
C {lab_pin.sym} 9620 900 0 0 {name=l288 sig_type=std_logic lab=vdd}
T {switch: small, keeps the ramp node light} 9650 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 1000 0 0 {name=M77 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 970 0 0 {name=l289 sig_type=std_logic lab=s7}
C {lab_pin.sym} 9580 1000 0 0 {name=l290 sig_type=std_logic lab=a6}
C {lab_pin.sym} 9620 1030 0 0 {name=l291 sig_type=std_logic lab=b7}
C {lab_pin.sym} 9620 1000 0 0 {name=l292 sig_type=std_logic lab=vss}
T {switch: small, keeps the ramp node light} 9650 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 1100 0 0 {name=M78 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9620 1070 0 0 {name=l293 sig_type=std_logic lab=b7}
C {lab_pin.sym} 9580 1100 0 0 {name=l294 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 9620 1130 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9620 1100 0 0 {name=l296 sig_type=std_logic lab=vss}
T {starve: copy of the vbn diode} 9650 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 1100 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 1070 0 0 {name=l297 sig_type=std_logic lab=b7}
C {lab_pin.sym} 9980 1100 0 0 {name=l298 sig_type=std_logic lab=r7}
C {lab_pin.sym} 10020 1130 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10020 1100 0 0 {name=l300 sig_type=std_logic lab=vss}
T {bypass: finishes the ramp once the restore flips} 10050 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10400 900 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10420 870 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10380 900 0 0 {name=l304 sig_type=std_logic lab=s7}
C {lab_pin.sym} 10420 930 0 0 {name=l305 sig_type=std_logic lab=r7}
C {lab_pin.sym} 10420 900 0 0 {name=l306 sig_type=std_logic lab=vdd}
T {restore: drives the splitter} 10450 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 1000 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10420 970 0 0 {name=l307 sig_type=std_logic lab=r7}
C {lab_pin.sym} 10380 1000 0 0 {name=l308 sig_type=std_logic lab=s7}
C {lab_pin.sym} 10420 1030 0 0 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10420 1000 0 0 {name=l310 sig_type=std_logic lab=vss}
T {restore: drives the splitter} 10450 990 0 0 0.15 0.15 {}
T {Complementary splitter} 0 1680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M83 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l312 sig_type=std_logic lab=r7}
C {lab_pin.sym} 20 1830 0 0 {name=l313 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 20 1800 0 0 {name=l314 sig_type=std_logic lab=vdd}
T {split inverter: tap_p follows the chain} 50 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=M84 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l315 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} -20 1900 0 0 {name=l316 sig_type=std_logic lab=r7}
C {lab_pin.sym} 20 1930 0 0 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l318 sig_type=std_logic lab=vss}
T {split inverter: tap_p follows the chain} 50 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=M85 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l319 sig_type=std_logic lab=r7}
C {lab_pin.sym} 380 1800 0 0 {name=l320 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1830 0 0 {name=l321 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 420 1800 0 0 {name=l322 sig_type=std_logic lab=vdd}
T {pass gate: delay of the split inverter} 450 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=M86 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l323 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 380 1900 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1930 0 0 {name=l325 sig_type=std_logic lab=r7}
C {lab_pin.sym} 420 1900 0 0 {name=l326 sig_type=std_logic lab=vss}
T {pass gate: delay of the split inverter} 450 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l328 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 820 1830 0 0 {name=l329 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 820 1800 0 0 {name=l330 sig_type=std_logic lab=vdd}
T {cross pair: aligns the taps, weak} 850 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 0 {name=l331 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 780 1900 0 0 {name=l332 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 820 1930 0 0 {name=l333 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1900 0 0 {name=l334 sig_type=std_logic lab=vss}
T {cross pair: aligns the taps, weak} 850 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l336 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1220 1830 0 0 {name=l337 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1220 1800 0 0 {name=l338 sig_type=std_logic lab=vdd}
T {cross pair: aligns the taps, weak} 1250 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l339 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1180 1900 0 0 {name=l340 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1220 1930 0 0 {name=l341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1900 0 0 {name=l342 sig_type=std_logic lab=vss}
T {cross pair: aligns the taps, weak} 1250 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=M91 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l344 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1620 1830 0 0 {name=l345 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 1800 0 0 {name=l346 sig_type=std_logic lab=vdd}
T {output driver: clock cell, PFD and lock loads} 1650 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=M92 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 0 {name=l347 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 1900 0 0 {name=l348 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1620 1930 0 0 {name=l349 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1900 0 0 {name=l350 sig_type=std_logic lab=vss}
T {output driver: clock cell, PFD and lock loads} 1650 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=M93 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l352 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 2020 1830 0 0 {name=l353 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 1800 0 0 {name=l354 sig_type=std_logic lab=vdd}
T {output driver: clock cell, PFD and lock loads} 2050 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1900 0 0 {name=M94 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 0 {name=l355 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 1900 0 0 {name=l356 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 2020 1930 0 0 {name=l357 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1900 0 0 {name=l358 sig_type=std_logic lab=vss}
T {output driver: clock cell, PFD and lock loads} 2050 1890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 2100 0 0 {name=C90 value=5f m=1}
C {lab_pin.sym} 2400 2070 0 0 {name=l359 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2400 2130 0 0 {name=l360 sig_type=std_logic lab=vss}
T {wire estimate: c0 route to the first clock cell, PFD and lock detector} 2450 2090 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 2100 0 0 {name=C91 value=5f m=1}
C {lab_pin.sym} 2800 2070 0 0 {name=l361 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2800 2130 0 0 {name=l362 sig_type=std_logic lab=vss}
T {wire estimate: c0 route to the first clock cell, PFD and lock detector} 2850 2090 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1500 0 0 {name=CW1 value=1.5f m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l363 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 1530 0 0 {name=l364 sig_type=std_logic lab=vss}
T {wire estimate: ramp node, switches to restore inverter} 450 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1500 0 0 {name=CW2 value=1.5f m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l365 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2000 1530 0 0 {name=l366 sig_type=std_logic lab=vss}
T {wire estimate: ramp node, switches to restore inverter} 2050 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 3600 1500 0 0 {name=CW3 value=1.5f m=1}
C {lab_pin.sym} 3600 1470 0 0 {name=l367 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3600 1530 0 0 {name=l368 sig_type=std_logic lab=vss}
T {wire estimate: ramp node, switches to restore inverter} 3650 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 5200 1500 0 0 {name=CW4 value=1.5f m=1}
C {lab_pin.sym} 5200 1470 0 0 {name=l369 sig_type=std_logic lab=s4}
C {lab_pin.sym} 5200 1530 0 0 {name=l370 sig_type=std_logic lab=vss}
T {wire estimate: ramp node, switches to restore inverter} 5250 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 6800 1500 0 0 {name=CW5 value=1.5f m=1}
C {lab_pin.sym} 6800 1470 0 0 {name=l371 sig_type=std_logic lab=s5}
C {lab_pin.sym} 6800 1530 0 0 {name=l372 sig_type=std_logic lab=vss}
T {wire estimate: ramp node, switches to restore inverter} 6850 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 8400 1500 0 0 {name=CW6 value=1.5f m=1}
C {lab_pin.sym} 8400 1470 0 0 {name=l373 sig_type=std_logic lab=s6}
C {lab_pin.sym} 8400 1530 0 0 {name=l374 sig_type=std_logic lab=vss}
T {wire estimate: ramp node, switches to restore inverter} 8450 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 10000 1500 0 0 {name=CW7 value=1.5f m=1}
C {lab_pin.sym} 10000 1470 0 0 {name=l375 sig_type=std_logic lab=s7}
C {lab_pin.sym} 10000 1530 0 0 {name=l376 sig_type=std_logic lab=vss}
T {wire estimate: ramp node, switches to restore inverter} 10050 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MC1N l=0.86u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l377 sig_type=std_logic lab=s1}
C {lab_pin.sym} 180 1300 0 0 {name=l378 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1330 0 0 {name=l379 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 1300 0 0 {name=l380 sig_type=std_logic lab=vss}
T {ramp load, low half: gate capacitance tracks the starving devices over corners} 250 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MC1P l=0.86u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l381 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 1300 0 0 {name=l382 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1330 0 0 {name=l383 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 1300 0 0 {name=l384 sig_type=std_logic lab=vdd}
T {ramp load, high half: same gate area, so rising and falling ramps match} 450 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MC2N l=0.86u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l385 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1780 1300 0 0 {name=l386 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1330 0 0 {name=l387 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 1300 0 0 {name=l388 sig_type=std_logic lab=vss}
T {ramp load, low half: gate capacitance tracks the starving devices over corners} 1850 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=MC2P l=0.86u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l389 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1980 1300 0 0 {name=l390 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1330 0 0 {name=l391 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2020 1300 0 0 {name=l392 sig_type=std_logic lab=vdd}
T {ramp load, high half: same gate area, so rising and falling ramps match} 2050 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1300 0 0 {name=MC3N l=0.86u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1270 0 0 {name=l393 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3380 1300 0 0 {name=l394 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 1330 0 0 {name=l395 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3420 1300 0 0 {name=l396 sig_type=std_logic lab=vss}
T {ramp load, low half: gate capacitance tracks the starving devices over corners} 3450 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1300 0 0 {name=MC3P l=0.86u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1270 0 0 {name=l397 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3580 1300 0 0 {name=l398 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1330 0 0 {name=l399 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3620 1300 0 0 {name=l400 sig_type=std_logic lab=vdd}
T {ramp load, high half: same gate area, so rising and falling ramps match} 3650 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1300 0 0 {name=MC4N l=0.86u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 1270 0 0 {name=l401 sig_type=std_logic lab=s4}
C {lab_pin.sym} 4980 1300 0 0 {name=l402 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 1330 0 0 {name=l403 sig_type=std_logic lab=s4}
C {lab_pin.sym} 5020 1300 0 0 {name=l404 sig_type=std_logic lab=vss}
T {ramp load, low half: gate capacitance tracks the starving devices over corners} 5050 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1300 0 0 {name=MC4P l=0.86u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 1270 0 0 {name=l405 sig_type=std_logic lab=s4}
C {lab_pin.sym} 5180 1300 0 0 {name=l406 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 1330 0 0 {name=l407 sig_type=std_logic lab=s4}
C {lab_pin.sym} 5220 1300 0 0 {name=l408 sig_type=std_logic lab=vdd}
T {ramp load, high half: same gate area, so rising and falling ramps match} 5250 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 1300 0 0 {name=MC5N l=0.86u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 1270 0 0 {name=l409 sig_type=std_logic lab=s5}
C {lab_pin.sym} 6580 1300 0 0 {name=l410 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6620 1330 0 0 {name=l411 sig_type=std_logic lab=s5}
C {lab_pin.sym} 6620 1300 0 0 {name=l412 sig_type=std_logic lab=vss}
T {ramp load, low half: gate capacitance tracks the starving devices over corners} 6650 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 1300 0 0 {name=MC5P l=0.86u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 1270 0 0 {name=l413 sig_type=std_logic lab=s5}
C {lab_pin.sym} 6780 1300 0 0 {name=l414 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6820 1330 0 0 {name=l415 sig_type=std_logic lab=s5}
C {lab_pin.sym} 6820 1300 0 0 {name=l416 sig_type=std_logic lab=vdd}
T {ramp load, high half: same gate area, so rising and falling ramps match} 6850 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 1300 0 0 {name=MC6N l=0.86u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 1270 0 0 {name=l417 sig_type=std_logic lab=s6}
C {lab_pin.sym} 8180 1300 0 0 {name=l418 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8220 1330 0 0 {name=l419 sig_type=std_logic lab=s6}
C {lab_pin.sym} 8220 1300 0 0 {name=l420 sig_type=std_logic lab=vss}
T {ramp load, low half: gate capacitance tracks the starving devices over corners} 8250 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 1300 0 0 {name=MC6P l=0.86u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 1270 0 0 {name=l421 sig_type=std_logic lab=s6}
C {lab_pin.sym} 8380 1300 0 0 {name=l422 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8420 1330 0 0 {name=l423 sig_type=std_logic lab=s6}
C {lab_pin.sym} 8420 1300 0 0 {name=l424 sig_type=std_logic lab=vdd}
T {ramp load, high half: same gate area, so rising and falling ramps match} 8450 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9800 1300 0 0 {name=MC7N l=0.86u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 1270 0 0 {name=l425 sig_type=std_logic lab=s7}
C {lab_pin.sym} 9780 1300 0 0 {name=l426 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9820 1330 0 0 {name=l427 sig_type=std_logic lab=s7}
C {lab_pin.sym} 9820 1300 0 0 {name=l428 sig_type=std_logic lab=vss}
T {ramp load, low half: gate capacitance tracks the starving devices over corners} 9850 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10000 1300 0 0 {name=MC7P l=0.86u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 1270 0 0 {name=l429 sig_type=std_logic lab=s7}
C {lab_pin.sym} 9980 1300 0 0 {name=l430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10020 1330 0 0 {name=l431 sig_type=std_logic lab=s7}
C {lab_pin.sym} 10020 1300 0 0 {name=l432 sig_type=std_logic lab=vdd}
T {ramp load, high half: same gate area, so rising and falling ramps match} 10050 1290 0 0 0.15 0.15 {}
