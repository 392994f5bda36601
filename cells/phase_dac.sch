v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================} -400 -360 0 0 0.30 0.30 {}
T {phase_dac.sch   6-bit binary steering current DAC, offset plus code} -400 -330 0 0 0.30 0.30 {}
T {======================================================================} -400 -300 0 0 0.30 0.30 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=d2}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=d3}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=d4}
C {ipin.sym} -400 0 0 0 {name=p6 lab=d5}
C {ipin.sym} -400 40 0 0 {name=p7 lab=ibias}
C {opin.sym} -400 100 0 0 {name=p8 lab=iout}
C {iopin.sym} -400 140 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M0 l=4u w=0.5u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode: 15 units of 1.33 uA, l=4u against DIBL in weak inversion} 50 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M1 l=4u w=0.5u ng=1 m=118 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l5 sig_type=std_logic lab=xoff}
C {lab_pin.sym} 380 300 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {offset: 118 units, sets the smallest current and so the range} 450 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=118 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l9 sig_type=std_logic lab=iout}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 130 0 0 {name=l11 sig_type=std_logic lab=xoff}
C {lab_pin.sym} 420 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {always-on switch: same drop as the bit switches} 450 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l13 sig_type=std_logic lab=x0}
C {lab_pin.sym} 780 300 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {bit 0: 1 unit} 850 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l17 sig_type=std_logic lab=iout}
C {lab_pin.sym} 780 100 0 0 {name=l18 sig_type=std_logic lab=d0}
C {lab_pin.sym} 820 130 0 0 {name=l19 sig_type=std_logic lab=x0}
C {lab_pin.sym} 820 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {switch d0: 1 unit, equal current density} 850 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l22 sig_type=std_logic lab=db0}
C {lab_pin.sym} 1020 130 0 0 {name=l23 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1020 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {dump d0: steers the bit to vdd, holds x0 up} 1050 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l26 sig_type=std_logic lab=d0}
C {lab_pin.sym} 820 -170 0 0 {name=l27 sig_type=std_logic lab=db0}
C {lab_pin.sym} 820 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {bit inverter: dump gate} 850 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l29 sig_type=std_logic lab=db0}
C {lab_pin.sym} 780 -100 0 0 {name=l30 sig_type=std_logic lab=d0}
C {lab_pin.sym} 820 -70 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {bit inverter: dump gate} 850 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M5 l=4u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {bit 1: 2 units} 1250 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l37 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1180 100 0 0 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 130 0 0 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {switch d1: 2 units, equal current density} 1250 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l42 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1420 130 0 0 {name=l43 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1420 100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {dump d1: steers the bit to vdd, holds x1 up} 1450 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l46 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 -170 0 0 {name=l47 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1220 -200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {bit inverter: dump gate} 1250 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l49 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 -70 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {bit inverter: dump gate} 1250 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M7 l=4u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l53 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1580 300 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 330 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l56 sig_type=std_logic lab=vss}
T {bit 2: 4 units} 1650 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l57 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1580 100 0 0 {name=l58 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 130 0 0 {name=l59 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1620 100 0 0 {name=l60 sig_type=std_logic lab=vss}
T {switch d2: 4 units, equal current density} 1650 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l62 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1820 130 0 0 {name=l63 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1820 100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {dump d2: steers the bit to vdd, holds x2 up} 1850 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l66 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 -170 0 0 {name=l67 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1620 -200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {bit inverter: dump gate} 1650 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l69 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1580 -100 0 0 {name=l70 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 -70 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l72 sig_type=std_logic lab=vss}
T {bit inverter: dump gate} 1650 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M9 l=4u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l73 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1980 300 0 0 {name=l74 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 330 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l76 sig_type=std_logic lab=vss}
T {bit 3: 8 units} 2050 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l77 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1980 100 0 0 {name=l78 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2020 130 0 0 {name=l79 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2020 100 0 0 {name=l80 sig_type=std_logic lab=vss}
T {switch d3: 8 units, equal current density} 2050 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 100 0 0 {name=l82 sig_type=std_logic lab=db3}
C {lab_pin.sym} 2220 130 0 0 {name=l83 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2220 100 0 0 {name=l84 sig_type=std_logic lab=vss}
T {dump d3: steers the bit to vdd, holds x3 up} 2250 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l86 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2020 -170 0 0 {name=l87 sig_type=std_logic lab=db3}
C {lab_pin.sym} 2020 -200 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {bit inverter: dump gate} 2050 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l89 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1980 -100 0 0 {name=l90 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2020 -70 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l92 sig_type=std_logic lab=vss}
T {bit inverter: dump gate} 2050 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M11 l=4u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l93 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2380 300 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 330 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l96 sig_type=std_logic lab=vss}
T {bit 4: 16 units} 2450 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l97 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2380 100 0 0 {name=l98 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2420 130 0 0 {name=l99 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2420 100 0 0 {name=l100 sig_type=std_logic lab=vss}
T {switch d4: 16 units, equal current density} 2450 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 100 0 0 {name=l102 sig_type=std_logic lab=db4}
C {lab_pin.sym} 2620 130 0 0 {name=l103 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2620 100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {dump d4: steers the bit to vdd, holds x4 up} 2650 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l106 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2420 -170 0 0 {name=l107 sig_type=std_logic lab=db4}
C {lab_pin.sym} 2420 -200 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {bit inverter: dump gate} 2450 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l109 sig_type=std_logic lab=db4}
C {lab_pin.sym} 2380 -100 0 0 {name=l110 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2420 -70 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -100 0 0 {name=l112 sig_type=std_logic lab=vss}
T {bit inverter: dump gate} 2450 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M13 l=4u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l113 sig_type=std_logic lab=x5}
C {lab_pin.sym} 2780 300 0 0 {name=l114 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2820 330 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l116 sig_type=std_logic lab=vss}
T {bit 5: 32 units} 2850 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l117 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2780 100 0 0 {name=l118 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2820 130 0 0 {name=l119 sig_type=std_logic lab=x5}
C {lab_pin.sym} 2820 100 0 0 {name=l120 sig_type=std_logic lab=vss}
T {switch d5: 32 units, equal current density} 2850 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 100 0 0 {name=l122 sig_type=std_logic lab=db5}
C {lab_pin.sym} 3020 130 0 0 {name=l123 sig_type=std_logic lab=x5}
C {lab_pin.sym} 3020 100 0 0 {name=l124 sig_type=std_logic lab=vss}
T {dump d5: steers the bit to vdd, holds x5 up} 3050 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -200 0 0 {name=l126 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2820 -170 0 0 {name=l127 sig_type=std_logic lab=db5}
C {lab_pin.sym} 2820 -200 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {bit inverter: dump gate} 2850 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l129 sig_type=std_logic lab=db5}
C {lab_pin.sym} 2780 -100 0 0 {name=l130 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2820 -70 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -100 0 0 {name=l132 sig_type=std_logic lab=vss}
T {bit inverter: dump gate} 2850 -110 0 0 0.15 0.15 {}
